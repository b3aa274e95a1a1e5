* gate-referred noise of a pfet in saturation, |vds| vdd/2, gate at {gate} below the source
vsupply supply 0 {vdd}
vdrain supply drain {vdd/2}
vgate supply gate dc {gate} ac 1
xfollower drain gate supply supply sky130_fd_pr__pfet_01v8 w={width} l={length}
hsense sense 0 vdrain 1

.control
op
let gm = @m.xfollower.msky130_fd_pr__pfet_01v8[gm]
echo follower_gm = $&gm

* the integrated plot holds the rms gate-referred noise from 10 kHz to 1 MHz
noise v(sense) vgate dec 20 1e4 1e6
let total = inoise_total
echo gate_noise_rms = $&total
.endc
