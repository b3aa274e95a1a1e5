* threshold and on-resistance, gate at vdd above the source, 1 mV across the channel
* esource lifts every source off its bulk by v(sweep)
vsweep sweep 0 0

* nfet, bulk at ground
esource_n_short triode_s_n_short 0 sweep 0 1
vchannel_n_short triode_d_n_short triode_s_n_short 1m
vgate_n_short triode_g_n_short triode_s_n_short {vdd}
xtriode_n_short triode_d_n_short triode_g_n_short triode_s_n_short 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

esource_n_long triode_s_n_long 0 sweep 0 1
vchannel_n_long triode_d_n_long triode_s_n_long 1m
vgate_n_long triode_g_n_long triode_s_n_long {vdd}
xtriode_n_long triode_d_n_long triode_g_n_long triode_s_n_long 0 sky130_fd_pr__nfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

esource_n_sink triode_s_n_sink 0 sweep 0 1
vchannel_n_sink triode_d_n_sink triode_s_n_sink 1m
vgate_n_sink triode_g_n_sink triode_s_n_sink {vdd}
xtriode_n_sink triode_d_n_sink triode_g_n_sink triode_s_n_sink 0 sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

* pfet, bulk at vdd
vbulk triode_bulk 0 {vdd}

esource_p_short triode_s_p_short triode_bulk sweep 0 -1
vchannel_p_short triode_s_p_short triode_d_p_short 1m
vgate_p_short triode_s_p_short triode_g_p_short {vdd}
xtriode_p_short triode_d_p_short triode_g_p_short triode_s_p_short triode_bulk sky130_fd_pr__pfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

esource_p_long triode_s_p_long triode_bulk sweep 0 -1
vchannel_p_long triode_s_p_long triode_d_p_long 1m
vgate_p_long triode_s_p_long triode_g_p_long {vdd}
xtriode_p_long triode_d_p_long triode_g_p_long triode_s_p_long triode_bulk sky130_fd_pr__pfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

esource_p_sink triode_s_p_sink triode_bulk sweep 0 -1
vchannel_p_sink triode_s_p_sink triode_d_p_sink 1m
vgate_p_sink triode_s_p_sink triode_g_p_sink {vdd}
xtriode_p_sink triode_d_p_sink triode_g_p_sink triode_s_p_sink triode_bulk sky130_fd_pr__pfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

.control
save all @m.xtriode_n_short.msky130_fd_pr__nfet_01v8[vth] @m.xtriode_n_long.msky130_fd_pr__nfet_01v8[vth] @m.xtriode_n_sink.msky130_fd_pr__nfet_01v8[vth]
save @m.xtriode_p_short.msky130_fd_pr__pfet_01v8[vth] @m.xtriode_p_long.msky130_fd_pr__pfet_01v8[vth] @m.xtriode_p_sink.msky130_fd_pr__pfet_01v8[vth]
dc vsweep 0 1.0 0.1

let source = v(sweep)
echo triode_source = $&source

* the channel sources carry the drain current backwards, so it prints negated
foreach size short long sink
  let vth = @m.xtriode_n_{$size}.msky130_fd_pr__nfet_01v8[vth]
  let current = -i(vchannel_n_{$size})
  echo triode_vth_n_{$size} = $&vth
  echo triode_current_n_{$size} = $&current
end
foreach size short long sink
  let vth = @m.xtriode_p_{$size}.msky130_fd_pr__pfet_01v8[vth]
  let current = -i(vchannel_p_{$size})
  echo triode_vth_p_{$size} = $&vth
  echo triode_current_p_{$size} = $&current
end

* off current, gate on the source and 0.4 V across the channel, sources on their bulk
* gmin is lowered first, since its default passes as much current as a cold device leaks
option gmin=1e-18
foreach device n_short n_long n_sink p_short p_long p_sink
  alter vgate_{$device} dc = 0
  alter vchannel_{$device} dc = 0.4
end
op
foreach device n_short n_long n_sink p_short p_long p_sink
  let current = -i(vchannel_{$device})
  echo triode_off_{$device} = $&current
end
.endc
