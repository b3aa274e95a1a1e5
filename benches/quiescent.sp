* quiescent supply current of the track_hold block, clock low, hold nodes at the common mode
.csparam iquiescent={iquiescent}
vsup vdd 0 {vdd}
vclk clk 0 dc 0
iref vdd ibias dc {iref}
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

xdut inp inn outp outn clk ibias vdd 0 track_hold

* hold nodes and switch gates held, as in hold
vholdp holdp_dc 0 dc {vcm}
lholdp holdp_dc xdut.holdp 1G
vholdn holdn_dc 0 dc {vcm}
lholdn holdn_dc xdut.holdn 1G
vgatep gatep_dc 0 dc 0
lgatep gatep_dc xdut.gatep 1G
vgaten gaten_dc 0 dc 0
lgaten gaten_dc xdut.gaten 1G

.control
set num_threads=1
op
* the reference source draws from vdd too
let idd_ma = -1e3 * i(vsup)
let idd_ratio = -i(vsup) / iquiescent
print idd_ma idd_ratio
.endc
.end
