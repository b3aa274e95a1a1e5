* follower current through the bias mirror against the sink length, one half
.param vh=0.28
.csparam vdd={vdd}

vsup vdd 0 {vdd}
vhold hold 0 {vh}

* the mirror and one follower of the design sized with a 0.15 um sink (follower 88 fingers
* of 4.92 um, sink 22 fingers and p diode 6 fingers of 4.51 um); a longer sink keeps the
* same width over length
.subckt half hold vdd params: l=0.2
iref vdd ibias dc 234.1u
xinput ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=3.385 l=0.15
xfold bias ibias 0 0 sky130_fd_pr__nfet_01v8 w=3.385 l=0.15
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={4.51*l/0.15} l={l} m=6
xfollower 0 hold out out sky130_fd_pr__pfet_01v8 w=4.92 l=0.15 m=88
xsink out bias vdd vdd sky130_fd_pr__pfet_01v8 w={4.92*l/0.15} l={l} m=22
.ends

x15 hold vdd half l=0.15
x20 hold vdd half l=0.2
x30 hold vdd half l=0.3

* the shipped mirror and follower, their sink at 0.2 um
iref vdd ibias dc {iref}
xbias ibias bias vdd 0 bias
vfollower follower_supply 0 {vdd}
xfollower hold out bias follower_supply 0 source_follower

* the sink's current at the bottom, middle and top of the hold swing, then at the top the
* voltage left across the sink and its saturation voltage
.control
alterparam vh = 0.08
reset
op
foreach l 15 20 30
  let current = abs(@m.x{$l}.xsink.msky130_fd_pr__pfet_01v8[id])*1e6
  echo current_ua_l{$l}_low = $&current
end
let current = -i(vfollower)*1e6
echo current_ua_low = $&current
alterparam vh = 0.28
reset
op
foreach l 15 20 30
  let current = abs(@m.x{$l}.xsink.msky130_fd_pr__pfet_01v8[id])*1e6
  echo current_ua_l{$l}_mid = $&current
end
let current = -i(vfollower)*1e6
echo current_ua_mid = $&current
alterparam vh = 0.48
reset
op
foreach l 15 20 30
  let current = abs(@m.x{$l}.xsink.msky130_fd_pr__pfet_01v8[id])*1e6
  echo current_ua_l{$l}_top = $&current
  let room = (vdd - v(x{$l}.out))*1e3
  let saturation = @m.x{$l}.xsink.msky130_fd_pr__pfet_01v8[vdsat]*1e3
  echo room_mv_l{$l} = $&room
  echo vdsat_mv_l{$l} = $&saturation
end
let room = (vdd - v(out))*1e3
echo room_mv = $&room
.endc
.end
