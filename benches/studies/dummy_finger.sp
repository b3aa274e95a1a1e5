* charge that a held-off dummy takes from its hold node against its finger width
.csparam vdd={vdd}

* one finger of each width at three hold voltages, its gate rising from 0 to 0.2 V in 50 ps
.subckt finger gate params: hold=0.28 w=10
vhold hold 0 {hold}
xdummy hold gate hold 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends

vgate gate 0 pwl(0 0 100p 0 150p 0.2)

* the shipped switch cell, off, with its dummy on the same gate
vshipped shipped 0 0.28
xswitch shipped shipped 0 gate 0 sampling_switch
xn1 gate finger hold=0.08 w=2.47
xn2 gate finger hold=0.28 w=2.47
xn3 gate finger hold=0.48 w=2.47
xw1 gate finger hold=0.08 w=10
xw2 gate finger hold=0.28 w=10
xw3 gate finger hold=0.48 w=10

* the spread between the lowest and highest hold voltage, as a part of the charge at the
* common mode; the charge itself per um of width
.control
tran 1p 1n
foreach f n w
  meas tran low integ i(v.x{$f}1.vhold) from=0 to=1n
  meas tran mid integ i(v.x{$f}2.vhold) from=0 to=1n
  meas tran high integ i(v.x{$f}3.vhold) from=0 to=1n
  let spread = (low - high)/mid*100
  echo spread_pct_{$f} = $&spread
end
.endc
.end
