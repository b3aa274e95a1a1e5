* pedestal at the track-to-hold edge of the track_hold block
.param side=0
.csparam fs={fs}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs})
iref vdd ibias dc {iref}

* differential dc input, side = -1, 0 or +1 for -vid/2, 0 and +vid/2
vinp srcp 0 {vcm+side*vid/4}
vinn srcn 0 {vcm-side*vid/4}
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* three opening cycles, the measured edge at 3.5 periods, and the next rising edge
let stop = 4.02/fs
let lag_least = 1e9

alterparam side=-1
reset
tran 10p $&stop
wrdata pedestal_neg.txt v(clk) v(outp) v(outn)
let vgs = v(xdut.gatep) - v(xdut.holdp)
meas tran switch_off when vgs=0.3 fall=last
meas tran dummy_on when v(xdut.dummy_gate)=0.02 rise=last
let lag = (dummy_on - switch_off)*1e12
let lag_least = lag

alterparam side=0
reset
tran 10p $&stop
wrdata pedestal_zero.txt v(clk) v(outp) v(outn)
let vgs = v(xdut.gatep) - v(xdut.holdp)
let track_end = 3.49/fs
meas tran switch_vgs find vgs at=$&track_end
let switch_vgs_mv = switch_vgs*1e3
echo switch_vgs_mv = $&switch_vgs_mv
meas tran switch_off when vgs=0.3 fall=last
meas tran dummy_on when v(xdut.dummy_gate)=0.02 rise=last
let lag = (dummy_on - switch_off)*1e12
if lag < lag_least
  let lag_least = lag
end

alterparam side=1
reset
tran 10p $&stop
wrdata pedestal_pos.txt v(clk) v(outp) v(outn)
let vgs = v(xdut.gatep) - v(xdut.holdp)
meas tran switch_off when vgs=0.3 fall=last
meas tran dummy_on when v(xdut.dummy_gate)=0.02 rise=last
let lag = (dummy_on - switch_off)*1e12
if lag < lag_least
  let lag_least = lag
end

* the dummy gates rise only once the switch is off, least over the three inputs
echo dummy_lag_ps = $&lag_least

* dummy gate level near the end of the last hold phase
let level_time = 3.975/fs
meas tran dummy_level find v(xdut.dummy_gate) at=$&level_time
let dummy_level_mv = dummy_level*1e3
echo dummy_level_mv = $&dummy_level_mv
.endc
.end
