* track-mode bandwidth of the track_hold block from small sines by transient, the cross-check of the track bench
.param ftest=100meg
.csparam fs={fs}
.option klu

vsup vdd 0 {vdd}
* three opening cycles, then held high in track
vclk clock 0 pulse(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs} 3)
vtrack clk clock pwl(0 0 {3/fs} 0 {3/fs+50p} {vdd})
iref vdd ibias dc {iref}

* 10 mV differential sine from the start of the held track phase
vinp srcp 0 sin({vcm} 5m {ftest} {3/fs})
vinn srcn 0 sin({vcm} -5m {ftest} {3/fs})
rsp srcp inp {rsrc} noisy=0
rsn srcn inn {rsrc} noisy=0

xdut inp inn outp outn clk ibias vdd 0 track_hold
clp outp 0 {cload}
cln outn 0 {cload}

.control
option numdgt=8
let gains = vector(15)
let freqs = vector(15)
let index = 0

* the reference at 100 MHz, then 0.6 to 3.2 GHz
foreach f 100e6 600e6 800e6 1000e6 1200e6 1400e6 1600e6 1800e6 2000e6 2200e6 2400e6 2600e6 2800e6 3000e6 3200e6
  alterparam ftest = $f
  reset
  let period = 1/$f
  let start = 3/fs + 2e-9 + 2*period
  let stop = start + 4*period
  let step = period/100
  if step > 10e-12
    let step = 10e-12
  end
  tran $&step $&stop
  let differential = v(outp) - v(outn)
  meas tran swing pp differential from=$&start to=$&stop
  let gains[index] = swing/20e-3
  let freqs[index] = $f
  let index = index + 1
end

* first fall below -3 dB of the reference, interpolated in dB on log frequency
let reference = gains[0]
let bw = 0
let k = 1
while k < 15
  if bw = 0
    if gains[k] < reference/sqrt(2)
      let above = 20*log10(gains[k-1]/reference) + 3.0103
      let below = 20*log10(gains[k]/reference) + 3.0103
      let share = above/(above - below)
      let bw = exp(ln(freqs[k-1]) + share*(ln(freqs[k]) - ln(freqs[k-1])))
    end
  end
  let k = k + 1
end
print freqs gains
if bw = 0
  echo Error: the gain stays within 3 dB of the reference up to 3.2 GHz
end
let bw_ghz = bw/1e9
echo bw_ghz = $&bw_ghz
.endc
.end
