* copy of a p mirror against its diode's finger width: the output is one sink finger of the
* present design (4.775 um by 0.3 um) with its drain at the diode's voltage, and each diode
* carries the sink's current density of that design (6.1 uA/um)
.csparam vdd={vdd}

vsup vdd 0 {vdd}

.subckt copy vdd params: wd=1
idiode d 0 {6.1u*wd}
xdiode d d vdd vdd sky130_fd_pr__pfet_01v8 w={wd} l=0.3
edrain drain 0 d 0 1
vout drain o 0
xout o d vdd vdd sky130_fd_pr__pfet_01v8 w=4.775 l=0.3
.ends

* the diode of small_100m before mirror_ratio, the present design's diode finger, equal
x093 vdd copy wd=0.93
x284 vdd copy wd=2.84
x4775 vdd copy wd=4.775

* the shipped bias cell (p diode 4 fingers of 2.84 um) into one sink finger at its voltage
iref vdd ibias dc {iref}
xbias ibias bias vdd 0 bias
edesign design_drain 0 bias 0 1
vdesign design_drain design_out 0
xdesign design_out bias vdd vdd sky130_fd_pr__pfet_01v8 w=4.775 l=0.3

.control
op
foreach w 093 284 4775
  let copy = abs(i(v.x{$w}.vout))/(6.1e-6*4.775)
  echo copy_w{$w} = $&copy
end
let copy = abs(i(vdesign))/(@iref[dc]*4.775/11.36)
echo copy_design = $&copy
.endc
