* device voltages of the track_hold block while it samples a full-scale sine
.csparam fs={fs}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs})
iref vdd ibias dc {iref}

* differential sine of the dynamic bench, without its noise
vinp srcp 0 dc {vcm} sin({vcm} {vid/4} {fin})
vinn srcn 0 dc {vcm} sin({vcm} {-vid/4} {fin})
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

.control
* three opening cycles and seventeen sampled ones, every node kept
let stop = 20/fs
tran 10p $&stop
write stress.raw
.endc
.end
