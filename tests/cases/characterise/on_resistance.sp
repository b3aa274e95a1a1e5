* on-resistance of a 7.5 um nfet, source 0.35 V above the bulk, gate vdd above the source
vsource source 0 0.35
vchannel drain source 1m
vgate gate source {vdd}
xswitch drain gate source 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15

.control
op
let current = -i(vchannel)
echo channel_current = $&current
.endc
