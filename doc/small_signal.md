# Track, noise and feedthrough benches

A bootstrapped switch has no DC operating point that matches its operation. In `.op` the boost capacitor is open, so the switch gate cannot rise above the supply, and in hold the hold node floats. The `track` and `noise` benches therefore take their operating point from a transient, and `feedthrough` is measured by transient alone.

## Held operating point

`benches/track.sp` and `benches/noise.sp` drive the top cell from the common mode through the 25 Ω source resistors (noiseless) into the 200 fF loads, and run a transient of 3.45 clock periods: three opening cycles and most of the fourth track phase. Each of the labelled nets `gatep`, `gaten`, `holdp` and `holdn` is tied to a DC source through a 1 GH inductor, a top-level element on `xdut.NET`. The inductor is a short in `.op` and open at every analysed frequency (63 TΩ at 10 kHz).

After the transient each source is set with `alter` to its net's value at the end of the transient, and the clock is held high by a DC source in series with the pulse source. The `.op` that follows then prints the switch gate-source voltage of each half (`vgsp_op_mv`, `vgsn_op_mv`, gate less the input, which the held nets do not force) beside the transient's (`vgsp_tran_mv`, `vgsn_tran_mv`). A difference over 20 mV is echoed as a line starting with `Error:`, which signoff counts as an ngspice error, so the run gives no figure and the row fails. `tests/benches.rs` runs the check's lines, taken from each bench file, on a deck of DC sources with each half 0.5 mV past and 0.5 mV inside 20 mV, of either sign and in both orders of the halves.

The held-net sources start at the hold-phase values (gate at 0 V, hold node at the common mode), and the clock is low at time zero, so the inductors carry about 1.6 nA and 35 pA out of the transient's operating point at `typical`. A 1 GH inductor holds that current through the transient, which is why the starting values matter.

SPARSE, ngspice's default solver, finds no pivot at the first time step with the 1 GH inductors and stops with "Timestep too small". Both decks therefore use KLU (`.option klu`). ngspice has no `.noise` under KLU, so `noise.sp` goes back to SPARSE with `option sparse` after the transient. With 1 MH inductors SPARSE converges, and the switch gate at the end of that transient is within 1 µV of the KLU run with 1 GH. `out_uv` is the same to 0.001 % whether the transient runs under KLU or under SPARSE with 1 MH inductors raised to 1 GH by `alter` before `.noise`.

| Bench | Analysis | Written | Figure |
|---|---|---|---|
| `track` | `.ac` with ±0.5 V on the two sources, 240 points a decade from 1 MHz to 100 GHz | `track_ac.txt`, \|v(outp) − v(outn)\| | `bw_ghz`, by `hois measure track` |
| `noise` | `.noise` at `v(outp,outn)`, 40 points a decade from 10 kHz to 100 GHz | none | `out_uv`, the integrated `onoise_total` in µV rms |

`hois measure track` takes the gain at the lowest frequency from 1 MHz up as the reference and returns the first frequency at which the gain is 3.0103 dB below it, interpolated linearly in dB against log frequency. It fails with fewer than two points, a frequency that does not rise, a gain that is not positive, or no crossing.

## Feedthrough

`benches/feedthrough.sp` gives the clock four pulses, three opening cycles and the track phase that is held, and then holds it low. From the last falling edge the full-scale differential sine (±vid/4 on each side about the common mode) runs at `fin` for eight periods. The transient steps at most 50 ps, 200 steps a period, and writes `feedthrough.txt` (time, `clk`, `inp`, `inn`, `outp`, `outn`).

`hois measure feedthrough` finds the last falling clock crossing, requires three before it and the clock low at the end, and skips one period of `fin` after it, so the hold step is left out. Over the whole periods that follow (seven in the bench) it interpolates the differential input and output onto a uniform grid of 256 points a period, takes off the straight line through the two ends of the window, and takes one DFT bin at `fin`. The line is flat for anything that repeats over the window, so it changes no tone and removes droop. `ft_db` is 20 log10 of the output amplitude over the input amplitude. The tone frequency comes from `--fin` or `$SIGNOFF_FIN`, which signoff sets from the row's `at` parameters. It fails with fewer than 20 simulated points a period in the window, no whole period, or a silent input or output.

## Results

On the extracted top cell of the current design, from `signoff run signoff/track_hold_sky130.toml` on 2026-12-23 at the seven corners, the `track` bench's switch gate-source voltage to the input side was 1571.2, 1415.3, 1701.1, 1381.6, 1417.2, 1677.6 and 1739.4 mV at `typical`, `slow_hot_low`, `fast_cold_high`, `fast_hot_low`, `slow_cold_low`, `fast_hot_high` and `slow_hot_high` on the positive half, the negative half within 0.25 mV of it, in the transient and at the held operating point alike to 0.03 mV. The rows' figures are in *Track/hold top*.

The first runs, on the schematic of the first design (follower 747 µm) at `typical` from `signoff sim signoff/track_hold_sky130.toml BENCH --schematic --corner typical --samples 0`, gave 1.786 GHz, 167.14 µV and −103.63 dB, against 1.597 GHz, 166.1 µV and −106.7 dB predicted for that design. The schematic has no wiring, which is why its feedthrough lies 50 dB below the extracted one. With 100 points a decade `out_uv` moved by 0.01 %, and with 10 ps and 100 ps steps `ft_db` moved by less than 0.02 dB.

## Cross-checks

Each bench is held once against a second simulation, on the extracted top cell, by `make study-crosscheck`. It runs `signoff sim` on `signoff/crosscheck_sky130.toml`, which adds two study benches and a stretch row for each to the block's configuration, so CI does not run them.

`benches/studies/track_transient.sp` gives the clock three cycles and then holds it high, and drives a 10 mV differential sine from the start of the held track phase. For each of 100 MHz and 0.6 to 3.2 GHz in 0.2 GHz steps it runs a transient, settles for 2 ns and two periods, and takes the peak-to-peak differential output over four periods. The −3 dB point is the first fall below the 100 MHz gain by 3.0103 dB, interpolated in dB on log frequency. `benches/studies/feedthrough_ac.sp` runs the opening of the `feedthrough` bench and 1 ns of hold, holds the four labelled nets at their values as the `track` bench does, with the clock low, and reads the differential gain at 100 MHz from `.ac`.

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | Required agreement |
|---|---|---|---|---|
| `track.bw_ghz`, `.ac` | 1.801 | 1.205 | 2.637 | |
| by transient | 1.805 | 1.210 | 2.640 | within 10 % |
| `feedthrough.ft_db`, transient | −50.17 | −50.56 | −50.09 | |
| by `.ac` | −50.16 | −50.58 | −50.09 | within 3 dB |

The cross-checks were not run again on the five-corner design; the table is that of the three-corner design. The second simulations come from one run of `make study-crosscheck` on 2026-12-22 (pinned to six cores), and the bench figures from the block's `signoff run` of the same day, both on the design of *Sizing* with the clock driver's larger `trackb` and last delay stages (*Dynamic and stress benches*). The study took 4 min 6 s of wall time. On 2026-12-21, before that clock driver change, it gave 1.767, 1.180 and 2.589 GHz against 1.765, 1.176 and 2.586 GHz from `.ac`, and the transient bandwidth study alone took 2 min 19 s for the three corners.
