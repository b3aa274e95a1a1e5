# Dynamic and stress benches

The `dynamic` bench samples a full-scale sine with the block clocked at 250 MS/s and gives the spectral figures and the supply current. The `stress` bench runs the same sine and gives the largest voltage across any device. Both drive the top cell from the 25 Ω source resistors (noiseless) into the 200 fF loads, like the small-signal benches (*Track, noise and feedthrough benches*).

## Dynamic bench

`benches/dynamic.sp` applies the 0.8 Vpp differential sine (±vid/4 on each side about the common mode) at 51/128 of the sample rate, 99.609375 MHz, so 128 consecutive held samples hold exactly 51 cycles. A `trrandom` source in series with each side adds gaussian input noise, a new value every 100 ps in the opening runs and every half clock period in the sampled one. `trnoise` would serve too, but ngspice draws it anew on every run whatever the seed, and `trrandom` repeats under the seed that signoff sets, so every figure of the bench repeats.

The deck first runs the `noise` bench in place: an opening transient of 3.45 clock periods, the four labelled nets held at their values through 1 GH inductors with the clock held high, the switch gate-source check against 20 mV, `.noise` from 10 kHz to 100 GHz and the differential gain by `.ac` from 1 MHz to 100 GHz. It prints the integrated output noise (`noise_uv`, the `noise` bench's `out_uv`) and sets the rms value of each noise source to

  na = out / sqrt(4 · nt · ∫ |H(f)|² sinc²(f · nt) df)

where H is the differential gain and nt the step of the sources in the sampled run, half a clock period (2 ns at 250 MS/s). Each source's one-sided density is 2 · na² · nt · sinc²(f · nt), and the two are independent, so the track-mode output noise from the sources equals the `.noise` result at the corner. The deck prints `amplitude_uv` (na). The integral is a sum of trapezoids over the 1201 points of the `.ac` (240 a decade), written as operations on whole vectors, since a `while` loop over the points took 7 to 11 s of each run. `tests/benches.rs` holds that density against a hand integral through a 1 ns low-pass within 2 %, at 100 ps steps and at 2 ns steps delayed by 1 ns, and runs the deck's own integral lines on a differential 1 ns low-pass against the same trapezoids by hand.

The sampled transient then starts again from time zero with the sine and the noise on, for 131.05 periods: three opening periods and 128 sampled ones. Its sources step once a half period, a quarter period ahead of each clock edge, so every held sample takes one noise value that has settled for a quarter period, and every period is stepped alike. Each step is a breakpoint after which ngspice starts again from a short time step, so the sampled run takes 216 time points a period where 100 ps steps took 338. The opening runs keep 100 ps steps: with the sampled run's steps their 10 ps time steps meet a breakpoint just short of it and ngspice stops with "timestep too small". The clock and the stop times are 5 ps off the 100 ps steps for the same reason. It writes `dynamic.txt` (time, `clk`, `outp`, `outn`, `i(vsup)`), and only these four vectors are saved during the run, which takes about a tenth off its time. The reference current is drawn from the `vdd` node, so `i(vsup)` is the whole current from the supply and the reference source. The held-net inductors stay in the circuit and keep the current of the first operating point (about 1.6 nA on the gates) to within a femtoampere over the run.

Three opening periods are more than the block needs. Two runs that drew their noise from the start of the seed's sequence, one of 131.05 periods and one of 129.05 periods with the sine's phase advanced by two periods and two periods of draws skipped, gave held samples within 6.8 µV of each other over the first three samples and within 0.07 µV from the fifth, and the same three figures to 0.003 dB. The bench keeps three periods all the same, because a shorter run cannot keep its present draws. The sampled run's draws do not begin at the start of the seed's sequence, and `sgauss`, which the control script would call to skip draws, restarts the sequence from the seed. That restart alone moved `sfdr_dbc` at `typical` from 74.16 to 72.44 dBc and `sndr_db` from 62.77 to 62.73 dB. These runs were made with ngspice, pinned to one core, on copies of the `typical` run folder of the signoff run in *Results*.

`hois measure dynamic` skips the first three falling clock crossings as the opening. Every later fall that is followed by a rise is a sampled hold phase, and there must be exactly 128. The held sample is the differential output 10 ps before the rising crossing that ends the hold phase. The samples go through an FFT (`rustfft`) without a window, since the tone is coherent. The tone's bin k0 = fin/fs · 128 must lie within 1e-6 of a whole bin from 1 to 63. Powers are one-sided, with the Nyquist bin counted once, and DC is left out.

| Figure | Rule |
|---|---|
| `sfdr_dbc` | signal, the power in bin k0 and its neighbours k0 ± 1, over the largest single other bin from 1 to 64 |
| `sndr_db` | the same signal over the sum of every other bin from 1 to 64 |
| `idd_ma` | minus the mean of `i(vsup)`, by trapezoids over exactly the 128 sampled periods, from the rising crossing before the first sampled fall to the one that ends the last sampled hold |

The measurement fails on any other count of hold phases, a tone that is not coherent or not in the largest bin, every bin but the tone's empty (which would give infinite figures), a mean current that is not positive, a record without five columns, or a line that does not parse. `tests/dynamic.rs` holds it against synthetic records with known spurs above and below the tone, SNDR by hand within 0.1 dB, and the mean current by hand.

Because the noise is in the same samples, the largest bin other than the signal is either the third harmonic (bin 25) or a noise bin, each near −75 dBc at `typical`.

The half-period steps were held against the 100 ps steps on copies of the five-corner design's extracted `typical` and `slow_cold_low` run folders, each deck run pinned to one core under signoff's start-up file, the two side by side (2026-12-23):

| Deck | Corner | `sfdr_dbc` | `sndr_db` | `idd_ma` | `noise_uv` | `amplitude_uv` | time points a period | whole run |
|---|---|---|---|---|---|---|---|---|
| 100 ps steps | `typical` | 73.937 | 62.390 | 2.402 | 156.865 | 207.176 | 338.1 | 101.7 s |
| half-period steps | `typical` | 74.331 | 64.406 | 2.402 | 156.865 | 129.415 | 216.1 | 64.1 s |
| 100 ps steps | `slow_cold_low` | 67.813 | 62.671 | 1.880 | 133.001 | 178.262 | 338.1 | 92.2 s |
| half-period steps | `slow_cold_low` | 67.869 | 64.010 | 1.880 | 133.001 | 106.651 | 216.1 | 61.6 s |

The supply current and the noise run do not move. On the same design's run folders at all seven corners, SNDR rose by 0.35 to 2.0 dB and SFDR moved by −1.1 to +2.1 dB, since a noise bin can set it and the draws differ. Over four seeds at `typical`, the held samples of the 100 ps deck carried 1.29 times the `.noise` result in their rms, because 100 ps noise passes the hold node's pole (2.4 GHz) above the output's (1.8 GHz), and those of the present deck 0.99 times, which is the row's meaning. Against its own run at a finer time step with the same draws, the present deck's held samples differ by a 0.35 ps shift at the tone and by at most 5.5 µV outside it (the 100 ps deck: 2.8 µV and 1.03 ps). Steps of 1.02 ns, which fall at another place in each period, left spurs near −79.5 dBc at bins 41 and 61, and steps of 260 ps saved a tenth of the run. Two runs of the present deck wrote the same `dynamic.txt` byte for byte. The same transient without the noise sources (the deck with `na` held at 0) gave 75.27 dBc at `typical`, set by the third harmonic, with 10 ps steps. With 20 ps steps it gave 75.14 dBc and held samples within 37 µV rms of the 10 ps run, and with 40 ps steps 74.15 dBc and 375 µV rms, more than the noise, so the bench steps at 20 ps.

## Stress bench

`benches/stress.sp` applies the sine of the dynamic bench without its noise for 20 clock periods, three opening and seventeen sampled, with 10 ps steps, and writes every node voltage to `stress.raw`.

`hois measure stress` reads the netlist that the run used: `run.sp` in the run folder and the files it includes from that folder, which hold the block under test (the extracted flat `track_hold`, or the schematic's subcircuits under `--schematic`). Kit model files are not read. It flattens the instances from the top level and takes every instance of a kit MOS as a device with its four terminals. An instance of a subcircuit that is neither defined there nor a device of the kit fails, as does a netlist without MOS or a terminal whose node is not in the raw file.

`vmax_ratio` is the largest |Vgs|, |Vgd| or |Vds| of any MOS at any time of the whole transient, over the corner's supply. Gate to bulk is counted only where the channel is not inverted: an n device is taken as inverted where its gate is more than vth0 above its source or its drain, a p device where its gate is more than |vth0| below either. vth0 is the characterised threshold of the kind at the corner (`kits/sky130.toml`, shortest length). The command also prints the device, the voltage pair and the time that set the figure. `tests/stress.rs` runs an inverter through ngspice (1.000 of the supply), a gate driven to 2.2 times the supply (2.200), and gate to bulk over an inverted and an off channel.

## Results

`signoff run signoff/track_hold_sky130.toml` on 2026-12-23, at the seven corners of the locked limits on the extracted `track_hold` of the current design (*Sizing*), gave:

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` | Limit |
|---|---|---|---|---|---|---|---|---|
| `dynamic.sfdr_dbc` | 76.14 | 74.69 | 76.99 | 73.95 | 68.01 | 74.06 | 74.82 | ≥ 55 dBc |
| `dynamic.sndr_db` (stretch) | 64.23 | 62.88 | 65.13 | 62.09 | 63.89 | 62.17 | 62.92 | ≥ 56 dB |
| `dynamic.idd_ma` | 2.299 | 2.407 | 2.221 | 2.488 | 1.862 | 2.803 | 2.711 | ≤ 3 mA |
| `dynamic.idd_ma` predicted | 2.397 | 2.364 | 2.459 | 2.429 | 2.157 | 2.703 | 2.626 | |
| `stress.vmax_ratio` | 1.077 | 1.083 | 1.065 | 1.079 | 1.096 | 1.071 | 1.077 | ≤ 1.1 |

At every corner but `slow_cold_low` the stress figure is set by the gate-drain voltage of the nor's n device on the last delay node (1.938 V at `typical`, 2.121 V at `fast_hot_high`). At `slow_cold_low` it is set by the last delay stage's n device, 1.775 V gate to drain. The supply current is highest at `fast_hot_high` and lowest at `slow_cold_low`, where the sink mirrors below its copy (*Sizing*, Seven corners); the model now follows that spread, and reads the current 4 to 16 % high at `typical` and the cold corners and 2 to 4 % low at the hot ones.

The `cascode_removed` fault (`tests/faults/cascode_removed.patch`) puts the drain of each bootstrap's gate pull-down on the switch gate instead of on its cascode, which stays drawn with its source on a net of its own. The patched block passes DRC and LVS. Its stress runs gave 1.102 to 1.209 over the seven corners, across the pull-down, so `spec:device_stress` catches it at every corner.

## Clock edges

The first stress run on the extracted top gave 1.106, 1.117 and 1.093 at `typical`, `slow_hot_low` and `fast_cold_high`, over the limit at two corners, and 1.122 to 1.154 on the schematic. Two clock nets were lifted past the rails at the start of track. `trackb` rose 0.19 V above the supply at `typical` while `track`, which drives its inverter, rose, and the last delay node fell 0.22 V below ground on the schematic as `late` fell, through the gate-drain capacitance of the nor's devices. The `trackb` driver was made twice the `track` driver (4 µm n, 8 µm p) and the last delay stage the size of the input stage (1 µm n, 2 µm p).

At `slow_cold_low`, added later, `trackb` fell to −0.19 V at each hold edge, 1.115 of the supply across its inverter's p device. The channel under the row and the risers beside the clock driver ran `trackb` between `track` and `late`, 28.1 fF and 17.9 fF of coupling, and as `track` fell below the n device's threshold nothing held `trackb` at ground until the p device turned on. The channel now takes its tracks in a set order, `track`, `late`, `vdd`, `trackb`, `vss` and `bias` from the row outward, and the risers put `trackb` between `vdd` and `vss`. Extraction then gives 5.5 fF from `track` and none from `late`, and a three-period run of the extracted block at `slow_cold_low` gave a least `trackb` of −0.054 V. The same run showed the minimum delay stages lifted past the supply by their neighbours' gate-drain coupling (1.794 V on the second delay node), so every delay stage is now the size of the input stage, which gave a largest delay node of 1.768 V there. An empty track between the delay chain's two tracks did not help (1.802 V), because the coupling lies between the gate and drain risers of each column.
