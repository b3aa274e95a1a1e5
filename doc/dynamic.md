# Dynamic and stress benches

The `dynamic` bench samples a full-scale sine with the block clocked at 250 MS/s and gives the spectral figures and the supply current. The `stress` bench runs the same sine and gives the largest voltage across any device. Both drive the top cell from the 25 Ω source resistors (noiseless) into the 200 fF loads, like the small-signal benches (*Track, noise and feedthrough benches*).

## Dynamic bench

`benches/dynamic.sp` applies the 0.8 Vpp differential sine (±vid/4 on each side about the common mode) at 51/128 of the sample rate, 99.609375 MHz, so 128 consecutive held samples hold exactly 51 cycles. A `trrandom` source in series with each side adds gaussian input noise, a new value every 100 ps. `trnoise` would serve too, but ngspice draws it anew on every run whatever the seed, and `trrandom` repeats under the seed that signoff sets, so every figure of the bench repeats.

The deck first runs the `noise` bench in place: an opening transient of 3.45 clock periods, the four labelled nets held at their values through 1 GH inductors with the clock held high, the switch gate-source check against 20 mV, `.noise` from 10 kHz to 100 GHz and the differential gain by `.ac` from 1 MHz to 100 GHz. It prints the integrated output noise (`noise_uv`, the `noise` bench's `out_uv`) and sets the rms value of each noise source to

  na = out / sqrt(4 · nt · ∫ |H(f)|² sinc²(f · nt) df)

where H is the differential gain and nt the 100 ps step. Each source's one-sided density is 2 · na² · nt · sinc²(f · nt), and the two are independent, so the track-mode output noise from the sources equals the `.noise` result at the corner. The deck prints `amplitude_uv` (na). The integral is a sum of trapezoids over the 1201 points of the `.ac` (240 a decade), written as operations on whole vectors, since a `while` loop over the points took 7 to 11 s of each run. `tests/benches.rs` holds that density against a hand integral through a 1 ns low-pass within 2 %, and runs the deck's own integral lines on a differential 1 ns low-pass against the same trapezoids by hand.

The sampled transient then starts again from time zero with the sine and the noise on, for 131.05 periods: three opening periods and 128 sampled ones. The clock and the stop times are 5 ps off the 100 ps noise steps, because ngspice stops with "timestep too small" where a noise step meets a clock edge. It writes `dynamic.txt` (time, `clk`, `outp`, `outn`, `i(vsup)`), and only these four vectors are saved during the run, which takes about a tenth off its time. The reference current is drawn from the `vdd` node, so `i(vsup)` is the whole current from the supply and the reference source. The held-net inductors stay in the circuit and keep the current of the first operating point (about 1.6 nA on the gates) to within a femtoampere over the run.

Three opening periods are more than the block needs. Two runs that drew their noise from the start of the seed's sequence, one of 131.05 periods and one of 129.05 periods with the sine's phase advanced by two periods and two periods of draws skipped, gave held samples within 6.8 µV of each other over the first three samples and within 0.07 µV from the fifth, and the same three figures to 0.003 dB. The bench keeps three periods all the same, because a shorter run cannot keep its present draws. The sampled run's draws do not begin at the start of the seed's sequence, and `sgauss`, which the control script would call to skip draws, restarts the sequence from the seed. That restart alone moved `sfdr_dbc` at `typical` from 74.16 to 72.44 dBc and `sndr_db` from 62.77 to 62.73 dB. These runs were made with ngspice, pinned to one core, on copies of the `typical` run folder of the signoff run in *Results*.

`hois measure dynamic` skips the first three falling clock crossings as the opening. Every later fall that is followed by a rise is a sampled hold phase, and there must be exactly 128. The held sample is the differential output 10 ps before the rising crossing that ends the hold phase. The samples go through an FFT (`rustfft`) without a window, since the tone is coherent. The tone's bin k0 = fin/fs · 128 must lie within 1e-6 of a whole bin from 1 to 63. Powers are one-sided, with the Nyquist bin counted once, and DC is left out.

| Figure | Rule |
|---|---|
| `sfdr_dbc` | signal, the power in bin k0 and its neighbours k0 ± 1, over the largest single other bin from 1 to 64 |
| `sndr_db` | the same signal over the sum of every other bin from 1 to 64 |
| `idd_ma` | minus the mean of `i(vsup)`, by trapezoids over exactly the 128 sampled periods, from the rising crossing before the first sampled fall to the one that ends the last sampled hold |

The measurement fails on any other count of hold phases, a tone that is not coherent or not in the largest bin, every bin but the tone's empty (which would give infinite figures), a mean current that is not positive, a record without five columns, or a line that does not parse. `tests/dynamic.rs` holds it against synthetic records with known spurs above and below the tone, SNDR by hand within 0.1 dB, and the mean current by hand.

Because the noise is in the same samples, the largest bin other than the signal is either the third harmonic (bin 25) or a noise bin, each near −75 dBc at `typical`. The same transient without the noise sources (the deck with `na` held at 0) gave 75.27 dBc at `typical`, set by the third harmonic, with 10 ps steps. With 20 ps steps it gave 75.14 dBc and held samples within 37 µV rms of the 10 ps run, and with 40 ps steps 74.15 dBc and 375 µV rms, more than the noise, so the bench steps at 20 ps.

## Stress bench

`benches/stress.sp` applies the sine of the dynamic bench without its noise for 20 clock periods, three opening and seventeen sampled, with 10 ps steps, and writes every node voltage to `stress.raw`.

`hois measure stress` reads the netlist that the run used: `run.sp` in the run folder and the files it includes from that folder, which hold the block under test (the extracted flat `track_hold`, or the schematic's subcircuits under `--schematic`). Kit model files are not read. It flattens the instances from the top level and takes every instance of a kit MOS as a device with its four terminals. An instance of a subcircuit that is neither defined there nor a device of the kit fails, as does a netlist without MOS or a terminal whose node is not in the raw file.

`vmax_ratio` is the largest |Vgs|, |Vgd| or |Vds| of any MOS at any time of the whole transient, over the corner's supply. Gate to bulk is counted only where the channel is not inverted: an n device is taken as inverted where its gate is more than vth0 above its source or its drain, a p device where its gate is more than |vth0| below either. vth0 is the characterised threshold of the kind at the corner (`kits/sky130.toml`, shortest length). The command also prints the device, the voltage pair and the time that set the figure. `tests/stress.rs` runs an inverter through ngspice (1.000 of the supply), a gate driven to 2.2 times the supply (2.200), and gate to bulk over an inverted and an off channel.

## Results

`signoff run signoff/track_hold_sky130.toml` on 2026-12-22, at the five corners of the locked limits on the extracted `track_hold` of the current design (*Sizing*), gave:

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | Limit |
|---|---|---|---|---|---|---|
| `dynamic.sfdr_dbc` | 73.94 | 69.59 | 76.21 | 70.44 | 67.81 | ≥ 55 dBc |
| `dynamic.sndr_db` (stretch) | 62.39 | 60.77 | 64.62 | 60.54 | 62.67 | ≥ 56 dB |
| `dynamic.idd_ma` | 2.402 | 2.410 | 2.509 | 2.606 | 1.880 | ≤ 3 mA |
| `dynamic.idd_ma` predicted | 2.611 | 2.583 | 2.640 | 2.588 | 2.585 | |
| `stress.vmax_ratio` | 1.073 | 1.081 | 1.062 | 1.075 | 1.096 | ≤ 1.1 |

At every corner but `slow_cold_low` the stress figure is set by the gate-drain voltage of the nor's n device on the last delay node (1.932 V at `typical`, 0.39 ns into a hold phase). At `slow_cold_low` it is set by the last delay stage's n device, 1.776 V gate to drain, 0.52 ns into a track phase. The supply current at `slow_cold_low` is 27 % below the prediction: there the follower's threshold takes the output to 1.19 V at the common mode, the sink keeps 0.41 V and carries 0.6 mA (*Sizing*, Five corners). A second run at `typical` (`signoff sim signoff/track_hold_sky130.toml dynamic --corner typical --samples 0`) on the three-corner design gave the same three figures to the last digit, since the noise repeats under the seed. The deck with its integral over whole vectors and its four saved vectors wrote the same `dynamic.txt`, byte for byte, and the same `noise_uv` and `amplitude_uv` as the deck before it, on copies of the three-corner design's `typical` run folder and of its run at `slow_cold_low` (ngspice pinned to one core).

The `cascode_removed` fault (`tests/faults/cascode_removed.patch`) puts the drain of each bootstrap's gate pull-down on the switch gate instead of on its cascode, which stays drawn with its source on a net of its own. The patched block passes DRC and LVS. Its stress runs gave 1.152, 1.195, 1.110, 1.161 and 1.205 at the five corners, across the pull-down, so `spec:device_stress` catches it at every corner.

## Clock edges

The first stress run on the extracted top gave 1.106, 1.117 and 1.093 at `typical`, `slow_hot_low` and `fast_cold_high`, over the limit at two corners, and 1.122 to 1.154 on the schematic. Two clock nets were lifted past the rails at the start of track. `trackb` rose 0.19 V above the supply at `typical` while `track`, which drives its inverter, rose, and the last delay node fell 0.22 V below ground on the schematic as `late` fell, through the gate-drain capacitance of the nor's devices. The `trackb` driver was made twice the `track` driver (4 µm n, 8 µm p) and the last delay stage the size of the input stage (1 µm n, 2 µm p).

At `slow_cold_low`, added later, `trackb` fell to −0.19 V at each hold edge, 1.115 of the supply across its inverter's p device. The channel under the row and the risers beside the clock driver ran `trackb` between `track` and `late`, 28.1 fF and 17.9 fF of coupling, and as `track` fell below the n device's threshold nothing held `trackb` at ground until the p device turned on. The channel now takes its tracks in a set order, `track`, `late`, `vdd`, `trackb`, `vss` and `bias` from the row outward, and the risers put `trackb` between `vdd` and `vss`. Extraction then gives 5.5 fF from `track` and none from `late`, and a three-period run of the extracted block at `slow_cold_low` gave a least `trackb` of −0.054 V. The same run showed the minimum delay stages lifted past the supply by their neighbours' gate-drain coupling (1.794 V on the second delay node), so every delay stage is now the size of the input stage, which gave a largest delay node of 1.768 V there. An empty track between the delay chain's two tracks did not help (1.802 V), because the coupling lies between the gate and drain risers of each column.
