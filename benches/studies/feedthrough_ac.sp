* hold-mode feedthrough of the track_hold block by .ac at the held operating point, the cross-check of the feedthrough bench
.csparam fs={fs}
.csparam fin={fin}
* sparse finds no pivot at the first time step with the 1 GH inductors below; klu does
.option klu

vsup vdd 0 {vdd}
iref vdd ibias dc {iref}

* four clock pulses, then held low: three opening cycles and the track phase that is held
vclk clk 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs} 4)

* differential source at the common mode
vinp srcp 0 dc {vcm} ac 0.5
vinn srcn 0 dc {vcm} ac -0.5
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

* switch gates and hold nodes, held for the small-signal run
vgatep gatep_dc 0 dc 0
lgatep gatep_dc xdut.gatep 1G
vgaten gaten_dc 0 dc 0
lgaten gaten_dc xdut.gaten 1G
vholdp holdp_dc 0 dc {vcm}
lholdp holdp_dc xdut.holdp 1G
vholdn holdn_dc 0 dc {vcm}
lholdn holdn_dc xdut.holdn 1G

.control
option numdgt=8
let gatep_end = 0
let gaten_end = 0
let holdp_end = 0
let holdn_end = 0

* the opening cycles and 1 ns of the hold phase
let stop = 3.5/fs + 1e-9
tran 10p $&stop
let last = length(time) - 1
let gatep_end = v(xdut.gatep)[last]
let gaten_end = v(xdut.gaten)[last]
let holdp_end = v(xdut.holdp)[last]
let holdn_end = v(xdut.holdn)[last]

* operating point held in hold, the clock low
alter vgatep dc = gatep_end
alter vgaten dc = gaten_end
alter vholdp dc = holdp_end
alter vholdn dc = holdn_end
op
let gatep_op = v(xdut.gatep)
echo gatep_tran = $&gatep_end
echo gatep_op = $&gatep_op

ac dec 40 10meg 1g
let gain = db(mag(v(outp) - v(outn)))
meas ac ft_db find gain at=$&fin
.endc
.end
