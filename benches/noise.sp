* track-mode output noise of the track_hold block at its clocked operating point
.csparam fs={fs}
.csparam supply={vdd}
* sparse finds no pivot at the first time step with the 1 GH inductors below; klu does
.option klu

vsup vdd 0 {vdd}
* clocked in the transient, held high by vtrack after it
vclk clock 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs})
vtrack clk clock dc 0
iref vdd ibias dc {iref}

* differential source, its resistors noiseless
vinp srcp 0 dc {vcm} ac 1
vinn srcn 0 dc {vcm}
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

* switch gates and hold nodes, held for the noise run
* the sources start at their hold-phase values (clock low at time zero), so the
* inductors carry next to no current out of the transient's operating point
vgatep gatep_dc 0 dc 0
lgatep gatep_dc xdut.gatep 1G
vgaten gaten_dc 0 dc 0
lgaten gaten_dc xdut.gaten 1G
vholdp holdp_dc 0 dc {vcm}
lholdp holdp_dc xdut.holdp 1G
vholdn holdn_dc 0 dc {vcm}
lholdn holdn_dc xdut.holdn 1G

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* kept in the constant plot, so they outlive the transient
let gatep_end = 0
let gaten_end = 0
let holdp_end = 0
let holdn_end = 0
let inp_end = 0
let inn_end = 0

* three cycles and most of the fourth track phase
let stop = 3.45/fs
tran 10p $&stop
let last = length(time) - 1
let gatep_end = v(xdut.gatep)[last]
let gaten_end = v(xdut.gaten)[last]
let holdp_end = v(xdut.holdp)[last]
let holdn_end = v(xdut.holdn)[last]
let inp_end = v(inp)[last]
let inn_end = v(inn)[last]

* operating point held at the end of the transient, clock high
alter vgatep dc = gatep_end
alter vgaten dc = gaten_end
alter vholdp dc = holdp_end
alter vholdn dc = holdn_end
alter vtrack dc = supply
op
* gate to the input side, which the held nets do not force
let vgsp_tran_mv = (gatep_end - inp_end)*1e3
let vgsn_tran_mv = (gaten_end - inn_end)*1e3
let vgsp_op_mv = (v(xdut.gatep) - v(inp))*1e3
let vgsn_op_mv = (v(xdut.gaten) - v(inn))*1e3
echo vgsp_tran_mv = $&vgsp_tran_mv
echo vgsp_op_mv = $&vgsp_op_mv
echo vgsn_tran_mv = $&vgsn_tran_mv
echo vgsn_op_mv = $&vgsn_op_mv
let vgsp_drift_mv = abs(vgsp_op_mv - vgsp_tran_mv)
let vgsn_drift_mv = abs(vgsn_op_mv - vgsn_tran_mv)
if vgsp_drift_mv > 20
  echo Error: the p switch vgs at the held operating point is $&vgsp_drift_mv mV from the transient value and the limit is 20 mV
end
if vgsn_drift_mv > 20
  echo Error: the n switch vgs at the held operating point is $&vgsn_drift_mv mV from the transient value and the limit is 20 mV
end

* differential output, integrated from 10 khz to 100 ghz
* ngspice has no noise analysis under klu
option sparse
noise v(outp,outn) vinp dec 40 10k 100g
setplot noise2
let out_uv = onoise_total*1e6
print out_uv
.endc
.end
