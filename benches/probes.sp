* generator probe cells against the kit devices they draw

vsup vdd 0 {vdd}

* nfet, three fingers
vnfet_probe vdd nfet_probe_d 0
xnfet_probe nfet_probe_d vdd 0 0 nfet_probe
vnfet_reference vdd nfet_reference_d 0
xnfet_reference0 nfet_reference_d vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnfet_reference1 nfet_reference_d vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnfet_reference2 nfet_reference_d vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pfet, two fingers
vpfet_probe vdd pfet_probe_s 0
xpfet_probe 0 0 pfet_probe_s vdd pfet_probe
vpfet_reference vdd pfet_reference_s 0
xpfet_reference0 0 0 pfet_reference_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpfet_reference1 0 0 pfet_reference_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* mim, top plate driven
vmim_probe mim_probe_top 0 dc 0 ac 1
xmim_probe mim_probe_top 0 mim_probe
vmim_reference mim_reference_top 0 dc 0 ac 1
xmim_reference mim_reference_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1

* saturated drain currents
op
let nfet_probe_ua = 1e6 * i(vnfet_probe)
let nfet_reference_ua = 1e6 * i(vnfet_reference)
let nfet_ratio = nfet_probe_ua / nfet_reference_ua
let pfet_probe_ua = 1e6 * i(vpfet_probe)
let pfet_reference_ua = 1e6 * i(vpfet_reference)
let pfet_ratio = pfet_probe_ua / pfet_reference_ua
print nfet_probe_ua nfet_reference_ua nfet_ratio
print pfet_probe_ua pfet_reference_ua pfet_ratio

* capacitance from the plate current
ac lin 1 10meg 10meg
let mim_probe_ff = -1e15 * imag(i(vmim_probe)) / (2 * pi * 10e6)
let mim_reference_ff = -1e15 * imag(i(vmim_reference)) / (2 * pi * 10e6)
let mim_ratio = mim_probe_ff / mim_reference_ff
print mim_probe_ff mim_reference_ff mim_ratio
.endc

.end
