* held samples of a full-scale sine through the track_hold block, with input noise
.param na=0
.param swing=0
.param nt={0.5/fs}
.param nt_delay={0.25/fs}
* the opening run keeps 100 ps noise steps: with the sampled run's steps, its 10 ps time
* steps meet a breakpoint just short and ngspice stops with timestep too small
.param source_step=100p
.param source_delay=0
.csparam fs={fs}
.csparam supply={vdd}
.csparam step={nt}
.csparam step_delay={nt_delay}
.csparam common={vcm}
* sparse finds no pivot at the first time step with the 1 GH inductors below; klu does
.option klu

vsup vdd 0 {vdd}
* clocked, held high by vtrack for the small-signal runs only
* the clock and the stop times sit 5 ps off the noise breakpoints, on which ngspice
* stops with timestep too small
vclk clock 0 pulse(0 {vdd} 5p 50p 50p {0.5/fs-50p} {1/fs})
vtrack clk clock dc 0
iref vdd ibias dc {iref}

* differential sine, 51 cycles in 128 samples, off for the noise run
vinp sinp 0 dc {vcm} ac 0.5 sin({vcm} {swing*vid/4} {fin})
vinn sinn 0 dc {vcm} ac -0.5 sin({vcm} {-swing*vid/4} {fin})

* input noise, its amplitude set from the noise run below; trrandom repeats under the
* run's seed, which trnoise does not
vnoisep sinp srcp dc 0 trrandom(2 {source_step} {source_delay} {na} 0)
vnoisen sinn srcn dc 0 trrandom(2 {source_step} {source_delay} {na} 0)
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

* switch gates and hold nodes, held for the small-signal runs
* the sources start at their hold-phase values, and over the sampled transient the
* inductors keep the current of its first operating point (about 1.6 nA on the gates)
* to within a femtoampere, so they stay in it
vgatep gatep_dc 0 dc 0
lgatep gatep_dc xdut.gatep 1G
vgaten gaten_dc 0 dc 0
lgaten gaten_dc xdut.gaten 1G
vholdp holdp_dc 0 dc {vcm}
lholdp holdp_dc xdut.holdp 1G
vholdn holdn_dc 0 dc {vcm}
lholdn holdn_dc xdut.holdn 1G

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* kept in the constant plot, so they outlive each analysis
let gatep_end = 0
let gaten_end = 0
let holdp_end = 0
let holdn_end = 0
let inp_end = 0
let inn_end = 0
let out_v = 0
let spread = 0
let amplitude = 0

* operating point of the noise bench, three cycles and most of the fourth track phase
let stop = 3.45/fs + 5p
tran 10p $&stop
let last = length(time) - 1
let gatep_end = v(xdut.gatep)[last]
let gaten_end = v(xdut.gaten)[last]
let holdp_end = v(xdut.holdp)[last]
let holdn_end = v(xdut.holdn)[last]
let inp_end = v(inp)[last]
let inn_end = v(inn)[last]
alter vgatep dc = gatep_end
alter vgaten dc = gaten_end
alter vholdp dc = holdp_end
alter vholdn dc = holdn_end
alter vtrack dc = supply
op
let vgsp_drift_mv = abs(v(xdut.gatep) - v(inp) - (gatep_end - inp_end))*1e3
let vgsn_drift_mv = abs(v(xdut.gaten) - v(inn) - (gaten_end - inn_end))*1e3
if vgsp_drift_mv > 20
  echo Error: the p switch vgs at the held operating point is $&vgsp_drift_mv mV from the transient value and the limit is 20 mV
end
if vgsn_drift_mv > 20
  echo Error: the n switch vgs at the held operating point is $&vgsn_drift_mv mV from the transient value and the limit is 20 mV
end

* output noise and the differential gain, as in the noise and track benches
option sparse
noise v(outp,outn) vinp dec 40 10k 100g
setplot noise2
let out_v = onoise_total
option klu
ac dec 240 1meg 100g

* gain squared over frequency, weighted by the spectrum of the sources
let f = real(frequency)
let x = pi*f*step
let weight = (sin(x)/x)^2
let g2 = mag(v(outp) - v(outn))^2*weight
let n = length(f)
* trapezoids over whole vectors: a while loop over the 1201 points took 7 s a run
let heights = g2[1,n-1] + g2[0,n-2]
let widths = f[1,n-1] - f[0,n-2]
let spread = g2[0]*f[0] + 0.5*mean(heights*widths)*(n - 1)

* each side's source holds a gaussian value of rms na for nt, of density 2*na^2*nt
* at low frequency, and the two are independent
let amplitude = sqrt(out_v^2/(4*step*spread))
let noise_uv = out_v*1e6
let amplitude_uv = amplitude*1e6
echo noise_uv = $&noise_uv
echo amplitude_uv = $&amplitude_uv

* the sampled run, clock running, from time zero. The noise steps once a half period, a
* quarter period ahead of each clock edge, so every held sample takes one value that has
* settled, and each step is a breakpoint: 216 time points a period against 338 with 100 ps
alterparam swing = 1
alterparam na = $&amplitude
alterparam source_step = $&step
alterparam source_delay = $&step_delay
reset
alter vtrack dc = 0
alter vgatep dc = 0
alter vgaten dc = 0
alter vholdp dc = common
alter vholdn dc = common
* 20 ps steps move sfdr by 0.13 dB from 10 ps steps, and 40 ps steps by 1.1 dB
let stop = 131.05/fs + 5p
* only the written vectors are kept, which takes about a tenth off the run
save v(clk) v(outp) v(outn) i(vsup)
tran 20p $&stop
wrdata dynamic.txt v(clk) v(outp) v(outn) i(vsup)
.endc
.end
