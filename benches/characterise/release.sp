* step that a switch leaves on its hold node as its gate falls from the input plus vdd to 0 in 50 ps
* four fingers of the short nfet from 25 ohm onto 1 pF, as in the dummy study; instance xrN takes N/10 V
.subckt release_at params: input=0
vinput in 0 {input}
rsource in source 25
vgate gate 0 pwl(0 {input+vdd} 1n {input+vdd} 1.05n 0)
x0 hold gate source 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
x1 hold gate source 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
x2 hold gate source 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
x3 hold gate source 0 sky130_fd_pr__nfet_01v8 w={wshort} l={lshort} ad={ashort} as={ashort} pd={pshort} ps={pshort}
chold hold 0 1p
.ends

xr0 release_at input=0
xr1 release_at input=0.1
xr2 release_at input=0.2
xr3 release_at input=0.3
xr4 release_at input=0.4
xr5 release_at input=0.5
xr6 release_at input=0.6
xr7 release_at input=0.7
xr8 release_at input=0.8
xr9 release_at input=0.9
xr10 release_at input=1.0

.control
tran 1p 2n

* hold voltage after the gate has fallen, less the one before
let step = vector(11)
foreach input 0 1 2 3 4 5 6 7 8 9 10
  meas tran before find v(xr{$input}.hold) at=0.999n
  meas tran after find v(xr{$input}.hold) at=2n
  let step[{$input}] = after - before
end
echo release_step = $&step
.endc
