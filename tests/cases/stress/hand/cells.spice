* devices of the hand-calculated stress cases

.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inverter

* the loads keep the edges' overshoot past the rails below 0.1 %
.subckt buffer in out vdd vss
xfirst in mid vdd vss inverter
cmid mid vss 500f
xsecond mid out vdd vss inverter
cout out vss 500f
.ends buffer

.subckt stress_cases in out over boost on_channel off_channel vdd vss
xbuffer in out vdd vss buffer
* gate to 2.2 vdd, drain on vdd, source and bulk on ground
xover vdd over vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* gate 0.9 V above a channel at vdd (inverted) and 0.4 V above one at 2.3 V (off)
xon on_channel boost on_channel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xoff off_channel boost off_channel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stress_cases
