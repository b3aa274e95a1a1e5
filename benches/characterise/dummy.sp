* charge drawn from the hold source by one dummy finger whose gate rises from 0 in 50 ps
* instance xhN holds N/10 V, and level gN rises to N/10 V
.subckt dummy_hold gate params: hold=0
vhold hold 0 {hold}
xdummy hold gate hold 0 sky130_fd_pr__nfet_01v8 w={wdummy} l={ldummy} ad={adummy} as={adummy} pd={pdummy} ps={pdummy}
.ends

.subckt dummy_level gate
xh0 gate dummy_hold hold=0
xh1 gate dummy_hold hold=0.1
xh2 gate dummy_hold hold=0.2
xh3 gate dummy_hold hold=0.3
xh4 gate dummy_hold hold=0.4
xh5 gate dummy_hold hold=0.5
xh6 gate dummy_hold hold=0.6
xh7 gate dummy_hold hold=0.7
xh8 gate dummy_hold hold=0.8
xh9 gate dummy_hold hold=0.9
xh10 gate dummy_hold hold=1.0
xh11 gate dummy_hold hold=1.1
xh12 gate dummy_hold hold=1.2
.ends

vdummy_g2 dummy_g2 0 pwl(0 0 100p 0 150p 0.2)
vdummy_g3 dummy_g3 0 pwl(0 0 100p 0 150p 0.3)
vdummy_g4 dummy_g4 0 pwl(0 0 100p 0 150p 0.4)
vdummy_g5 dummy_g5 0 pwl(0 0 100p 0 150p 0.5)
vdummy_g6 dummy_g6 0 pwl(0 0 100p 0 150p 0.6)
vdummy_g7 dummy_g7 0 pwl(0 0 100p 0 150p 0.7)
vdummy_g8 dummy_g8 0 pwl(0 0 100p 0 150p 0.8)
xg2 dummy_g2 dummy_level
xg3 dummy_g3 dummy_level
xg4 dummy_g4 dummy_level
xg5 dummy_g5 dummy_level
xg6 dummy_g6 dummy_level
xg7 dummy_g7 dummy_level
xg8 dummy_g8 dummy_level

.control
option noinit
tran 1p 1n

* charge in C, positive when current flows from the hold node into its source;
* the gate charge is that of all thirteen hold levels, negative when drawn from the driver
foreach level 2 3 4 5 6 7 8
  let charge = vector(13)
  foreach hold 0 1 2 3 4 5 6 7 8 9 10 11 12
    meas tran drawn integ i(v.xg{$level}.xh{$hold}.vhold) from=0 to=1n
    let charge[{$hold}] = drawn
  end
  echo dummy_g{$level} = $&charge
  meas tran gate_drawn integ i(vdummy_g{$level}) from=0 to=1n
  echo dummy_gate_g{$level} = $&gate_drawn
end
.endc
