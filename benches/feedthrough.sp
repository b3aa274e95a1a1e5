* hold-mode feedthrough of the track_hold block, by transient
.csparam fs={fs}
.csparam fin={fin}
* klu runs this transient about a quarter faster than sparse
.option klu

vsup vdd 0 {vdd}
iref vdd ibias dc {iref}

* four clock pulses, then held low: three opening cycles and the track phase that is held
vclk clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs} 4)

* full-scale differential sine from the clock's last falling edge
vinp srcp 0 sin({vcm} {vid/4} {fin} {3.5/fs})
vinn srcn 0 sin({vcm} {-vid/4} {fin} {3.5/fs})
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* eight periods of the sine after the clock falls, 200 steps a period
let stop = 3.5/fs + 8/fin + 100e-12
tran 50p $&stop
wrdata feedthrough.txt v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end
