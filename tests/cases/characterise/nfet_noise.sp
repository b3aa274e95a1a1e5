* gate-referred noise of an nfet in saturation, vds vdd/2, gate at {gate} above the source
vdrain drain 0 {vdd/2}
vgate gate 0 dc {gate} ac 1
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
hsense sense 0 vdrain 1

.control
op
let gm = @m.xdevice.msky130_fd_pr__nfet_01v8[gm]
echo follower_gm = $&gm

* the integrated plot holds the rms gate-referred noise from 10 kHz to 1 MHz
noise v(sense) vgate dec 20 1e4 1e6
let total = inoise_total
echo gate_noise_rms = $&total
.endc
