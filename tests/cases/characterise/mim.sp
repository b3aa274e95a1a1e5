* mim capacitor of a 22.21 um square plate, 1 V at 1 MHz
vplate plate 0 dc 0 ac 1
xhold plate bottom sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vreturn bottom 0 0

.control
ac lin 1 1e6 1e6
let current = mag(i(vreturn))
echo plate_current = $&current
.endc
