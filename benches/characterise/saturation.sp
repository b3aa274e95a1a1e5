* square law and noise in saturation, |vds| vdd/2, source on the bulk
* each probe repeats the triode bias at zero source voltage, so its threshold is vth0
* the current at the higher overdrive is taken again with the drain 0.25 V further
.csparam sat_half = {vdd/2}
.csparam sat_far = {vdd/2 + 0.25}

* nfet
vsat_probe_gate sat_probe_g 0 {vdd}
vsat_probe_drain sat_probe_d 0 1m

vsat_drain_n_short sat_d_n_short 0 {vdd/2}
vsat_gate_n_short sat_g_n_short 0 dc 0 ac 1
xsat_n_short sat_d_n_short sat_g_n_short 0 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
hsat_n_short sat_noise_n_short 0 vsat_drain_n_short 1
xprobe_n_short sat_probe_d sat_probe_g 0 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

vsat_drain_n_long sat_d_n_long 0 {vdd/2}
vsat_gate_n_long sat_g_n_long 0 dc 0 ac 1
xsat_n_long sat_d_n_long sat_g_n_long 0 0 sky130_fd_pr__nfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}
hsat_n_long sat_noise_n_long 0 vsat_drain_n_long 1
xprobe_n_long sat_probe_d sat_probe_g 0 0 sky130_fd_pr__nfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

vsat_drain_n_sink sat_d_n_sink 0 {vdd/2}
vsat_gate_n_sink sat_g_n_sink 0 dc 0 ac 1
xsat_n_sink sat_d_n_sink sat_g_n_sink 0 0 sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}
hsat_n_sink sat_noise_n_sink 0 vsat_drain_n_sink 1
xprobe_n_sink sat_probe_d sat_probe_g 0 0 sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

* pfet, source and bulk at vdd
vsat_supply sat_supply 0 {vdd}
vsat_probe_drain_p sat_supply sat_probe_dp 1m

vsat_drain_p_short sat_supply sat_d_p_short {vdd/2}
vsat_gate_p_short sat_supply sat_g_p_short dc 0 ac 1
xsat_p_short sat_d_p_short sat_g_p_short sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
hsat_p_short sat_noise_p_short 0 vsat_drain_p_short 1
xprobe_p_short sat_probe_dp 0 sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}

vsat_drain_p_long sat_supply sat_d_p_long {vdd/2}
vsat_gate_p_long sat_supply sat_g_p_long dc 0 ac 1
xsat_p_long sat_d_p_long sat_g_p_long sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}
hsat_p_long sat_noise_p_long 0 vsat_drain_p_long 1
xprobe_p_long sat_probe_dp 0 sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wlong} l={llong} ad={along} as={along} pd={plong} ps={plong}

vsat_drain_p_sink sat_supply sat_d_p_sink {vdd/2}
vsat_gate_p_sink sat_supply sat_g_p_sink dc 0 ac 1
xsat_p_sink sat_d_p_sink sat_g_p_sink sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}
hsat_p_sink sat_noise_p_sink 0 vsat_drain_p_sink 1
xprobe_p_sink sat_probe_dp 0 sat_supply sat_supply sky130_fd_pr__pfet_01v8 w={wsink} l={lsink} ad={asink} as={asink} pd={psink} ps={psink}

.control
set noisevars
op

* thresholds kept in the constant plot, which every later plot can read
setplot const
foreach size short long sink
  let vth0_n_{$size} = @m.xprobe_n_{$size}.msky130_fd_pr__nfet_01v8[vth]
  let vth0_p_{$size} = @m.xprobe_p_{$size}.msky130_fd_pr__pfet_01v8[vth]
end
foreach device n_short n_long n_sink p_short p_long p_sink
  let vth = vth0_{$device}
  echo sat_vth0_{$device} = $&vth
  let gate = vth + 0.15
  alter vsat_gate_{$device} dc = $&gate
end

* the drain sources carry the drain current backwards, so it prints negated
op
foreach device n_short n_long n_sink p_short p_long p_sink
  let current = -i(vsat_drain_{$device})
  echo sat_current_low_{$device} = $&current
  let gate = vth0_{$device} + 0.3
  alter vsat_gate_{$device} dc = $&gate
end

op
foreach device n_short n_long n_sink p_short p_long p_sink
  let current = -i(vsat_drain_{$device})
  echo sat_current_high_{$device} = $&current
  alter vsat_drain_{$device} dc = $&sat_far
end

op
foreach device n_short n_long n_sink p_short p_long p_sink
  let current = -i(vsat_drain_{$device})
  echo sat_current_far_{$device} = $&current
  alter vsat_drain_{$device} dc = $&sat_half
  let gate = vth0_{$device} + 0.2
  alter vsat_gate_{$device} dc = $&gate
end

* noise bias
op
foreach size short long sink
  let gm = @m.xsat_n_{$size}.msky130_fd_pr__nfet_01v8[gm]
  echo sat_gm_n_{$size} = $&gm
  let gm = @m.xsat_p_{$size}.msky130_fd_pr__pfet_01v8[gm]
  echo sat_gm_p_{$size} = $&gm
end

* drain current noise in A^2/Hz, the whole density and the model's own 1/f part
* the summary argument of noise keeps each generator's density, which gives the 1/f part
foreach size short long sink
  noise v(sat_noise_n_{$size}) vsat_gate_n_{$size} dec 1 1e4 1e7 1
  setplot previous
  let total = onoise_spectrum^2
  let flicker = onoise.m.xsat_n_{$size}.msky130_fd_pr__nfet_01v8.1overf^2
  echo sat_noise_n_{$size} = $&total
  echo sat_flicker_n_{$size} = $&flicker
  noise v(sat_noise_p_{$size}) vsat_gate_p_{$size} dec 1 1e4 1e7 1
  setplot previous
  let total = onoise_spectrum^2
  let flicker = onoise.m.xsat_p_{$size}.msky130_fd_pr__pfet_01v8.1overf^2
  echo sat_noise_p_{$size} = $&total
  echo sat_flicker_p_{$size} = $&flicker
end
let points = frequency
echo sat_noise_frequency = $&points
.endc
