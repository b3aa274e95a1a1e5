# CI budget

CI must end within 60 minutes on a machine with 2 cores. The serial steps have 15 minutes on 2 cores, both signoff runs together have 80 core-minutes, and the sizes set 5 core-minutes a kit. *Seven corners* holds the present measurement; the sections after it are earlier ones. The first times were measured on 2026-12-22 with the whole SKY130 block in place (the `track_hold` top, its six benches and its three faults), on this project's 8-core development machine, once with every core and once pinned to two cores, each in a fresh clone with an empty cargo folder. During the pinned run's block signoff, `make study-crosscheck` ran on the other six cores.

```
perf/ci_budget.sh          # every core
perf/ci_budget.sh 0,1      # under taskset -c 0,1
```

The script clones the repository into /tmp, runs each step of `.ci/run` and `make test` on its own and prints one row a step, with its processor time since 2026-12-23, and keeps each step's output.

## Seven corners

With `fast_hot_high` and `slow_hot_high` in the locked limits, `perf/ci_budget.sh 0,1` ran three times on 2026-12-23, each in a fresh clone: at 6f66895, the mended design before the remedies below (wall times alone); at d92654a, while the sizes set, the crossing study and other runs used the other six cores; and at a4befa5, the present code, with the other six cores idle. The design was the same in all three. The block's run gave the worst figure of every row of *Track/hold top* at 6f66895 and d92654a (read from `report.json`), and at a4befa5, whose run folders the script removed, the same SNDR note and the same three fault figures.

| Step | Command | 6f66895 | d92654a | a4befa5 | a4befa5, processor time |
|---|---|---|---|---|---|
| installs | `apt-get update`, `apt-get install` of `.ci/packages`, `cargo fetch --locked` | 9 s | 4 s | 3 s | 3 s |
| Rust build | `cargo build --release --locked` | 71 s | 65 s | 61 s | 111 s |
| Rust tests | `cargo test --release --locked` | 571 s | 529 s | 471 s | 827 s |
| sizing and views | `make` (after the build) | 77 s | 77 s | 78 s | 78 s |
| generator signoff | `signoff run signoff/generators_sky130.toml` | 33 s | 31 s | 32 s | 50 s |
| block signoff | `signoff run signoff/track_hold_sky130.toml` | 1010 s | 973 s | 964 s | 1763 s |
| sizes set | `make signoff-sizes` | 871 s, failed | 561 s | 617 s | 915 s |

At 6f66895 the sizes set failed: the `sink_doubled` fault of `small_100m` went uncaught, which `mirror_ratio` mended (*Sizing*, Seven corners), and the one pending row of `wide_input_100m` covered none of its items, which now have a row each. In the block run at a4befa5 the benches' runs, two at a time, took 68 to 81 s each for `dynamic` (521 s over seven), 13 to 16 s for `pedestal` (524 s over 37 with the mismatch samples), 22 to 25 s for `stress`, 5 to 6 s for `feedthrough` (17 runs), 5 to 12 s for `track` and 4 to 5 s for `noise`, from the file times of each run folder; every run is within its bench's budget. The spec check took 703 s and the three faults 260 s.

Three remedies keep every row, corner, sample and fault:

| Remedy | Effect |
|---|---|
| the `dynamic` bench's sampled run steps its noise sources once a half period instead of every 100 ps (*Dynamic and stress benches*) | 216 time points a period against 338; 64.1 s against 101.7 s at `typical` and 61.6 s against 92.2 s at `slow_cold_low`, each pinned to one core, with the figures compared there |
| the sizes set's fault builds compile `hois` optimised (`make fault-sizes`) | at seven corners the unoptimised sizing took up to 100 s of a build; each fault now takes 36 to 54 s against 26 to 125 s at 6f66895 |
| `tests/sizes.rs` sizes the set once for its three tests | that test binary took 75.6 s against 147.3 s at 6f66895 |

The serial steps take 613 s, 10.2 of their 15 minutes. The two signoff runs of SKY130 take 30.2 core-minutes, so both kits come to 60.4 of their 80 if SG13G2 costs the same. The sizes set takes 15.3 core-minutes against its line of 5: its nine fault builds each compile the patched `hois` (about 23 s on two cores) and size the design again. On two cores the SKY130 steps take 37.1 minutes. With SG13G2's signoff steps at SKY130's times and the serial steps unchanged, both kits would take 64.0 minutes, 4.0 over the 60-minute limit, all of it in the sizes sets (`hois:review:C1`). The SG13G2 run has not been measured.

## Five corners

With the two corners that the locked limits gained, the script was run again pinned to two cores on 2026-12-22 at a761df6, and the block signoff alone twice more under `taskset -c 0,1` with `/usr/bin/time`, once on this design and once on the three-corner design of 28a6d11, so that both were measured on the machine as it ran that hour.

| Step | Command | 2 cores, five corners |
|---|---|---|
| installs | `apt-get update`, `apt-get install` of `.ci/packages`, `cargo fetch --locked` | 10 s |
| Rust build | `cargo build --release --locked` | 102 s |
| Rust tests | `cargo test --release --locked` | 506 s |
| sizing and views | `make` (after the build) | 1 s |
| generator signoff | `signoff run signoff/generators_sky130.toml` | 78 s |
| block signoff | `signoff run signoff/track_hold_sky130.toml` | 1856 s |

During the first ten minutes of that block signoff a `.ci/run` ran on the other six cores. Run alone, the block signoff took:

| Design | Corners | Wall time | Processor time |
|---|---|---|---|
| 28a6d11, three-corner design and benches | 3 | 1656 s | 2996 s (49.9 core-minutes) |
| d257b21, this design | 5 | 1638 s | 2901 s (48.4 core-minutes) |

The five-corner run costs no more than the three-corner run did, for three reasons: the extracted `track_hold` has 358 devices where it had 438 (the dummy in 16 fingers instead of 60) and every bench runs faster on it, the `dynamic` deck is 11 to 13 % faster (*Dynamic bench by phase* below), and the faults build with `make fault-sky130` in about 25 s each instead of 51 to 60 s. Its spec check took 1166 s against 1316 s and its faults 470 s against 310 s. The machine ran that hour about 1.5 times slower than when the three-corner run was first measured (1656 s against 1097 s for the same run), so the five-corner run comes to about 36 core-minutes at the speed of the figures above, and twice that, about 72 of the 80 core-minutes, for both kits if SG13G2 costs the same. At that hour's speed the two runs would take 97 core-minutes of processor time, and the SG13G2 stand-in has not been measured, so `hois:review:C1` stays open. The serial steps take 11.6 minutes on 2 cores against 15, and the steps together 42.6 minutes against the 60-minute limit.

One run of each bench at `typical` on the five-corner block, pinned to one core with the machine otherwise idle, took 256.8 s (`dynamic`), 66.1 s (`stress`), 35.1 s (`pedestal`), 15.6 s (`track`), 14.1 s (`noise`) and 12.9 s (`feedthrough`). The `dynamic` deck of the three-corner design, run the same way that hour, took 289.7 s against the 153.0 s of the table below, so these times, like the block's, are of a slower hour. Scaled by that deck's ratio, `pedestal` and `dynamic` come within their budgets of 25 s and 4 minutes; unscaled they do not.

On 2026-12-21, with four benches and two faults, the same script gave 47 s, 155 s and 405 s for the build, the tests and the block signoff on 2 cores, and a whole `.ci/run` took 10 min 37 s under `taskset -c 0,1`.

Before the top cell was drawn, with the sampler, the clock driver and only the pedestal bench, the same script gave 61 s, 77 s and 100 s for the build, the tests and the block signoff on 2 cores, and a whole `.ci/run` took 5 min 2 s under `taskset -c 0,1`.

The per-bench budgets are 25 s for `pedestal`, 45 s for `track`, `noise` and `feedthrough`, and 4 minutes for `dynamic` and `stress`.

| Bench | Netlist | One run | Pinned to one core | Budget |
|---|---|---|---|---|
| `dynamic` | extracted `track_hold` | 124.2 s | 153.0 s | 4 min |
| `stress` | extracted `track_hold` | 26.9 s | 31.1 s | 4 min |
| `pedestal` | extracted `track_hold` | 21.8 s | 24.2 s | 25 s |
| `track` | extracted `track_hold` | 7.5 s | 7.1 s | 45 s |
| `noise` | extracted `track_hold` | 7.9 s | 7.2 s | 45 s |
| `feedthrough` | extracted `track_hold` | 8.1 s | 7.8 s | 45 s |
| `pedestal` (earlier) | extracted `sampler` halves and `clock_driver`, follower stand-ins | 7.4 s | 8.9 s | 25 s |
| `track` (earlier) | schematic of `track_hold`, first design | 9.5 s | 9.4 s | 45 s |
| `noise` (earlier) | schematic of `track_hold`, first design | 9.0 s | 8.5 s | 45 s |
| `feedthrough` (earlier) | schematic of `track_hold`, first design | 11.0 s | 9.4 s | 45 s |

Each time is that of ngspice on the deck that signoff wrote at `typical` (`run.sp` in its run folder), model loading included, measured with `/usr/bin/time`, once free and once under `taskset -c 0` (or `-c 1`). Free, ngspice took two threads on the `dynamic` deck (236 s of user time in 124 s). The `dynamic` and `stress` rows come from the run folders of `signoff run signoff/track_hold_sky130.toml` on 2026-12-22. The `dynamic` deck runs the noise bench's opening transient, `.noise` and `.ac`, then a transient of 131 periods at 20 ps steps, and `stress` a transient of 20 periods at 10 ps steps. A copy of the deck without the noise sources took 78 s pinned with 40 ps steps, but its SFDR moved by 1.1 dB and its held samples by 375 µV rms from those of 10 ps steps, more than the noise (*Dynamic and stress benches*), so the bench keeps 20 ps and its 153 s.

The `pedestal`, `track`, `noise` and `feedthrough` rows come from the run folders of the block's signoff run on 2026-12-21, before the clock driver's `trackb` and last delay stages were enlarged, and were not measured again. `track` and `noise` run an opening transient of 3.45 clock periods and then the held `.op` with `.ac` or `.noise`, `feedthrough` runs one transient of 94 ns, and `pedestal` runs three transients of four periods. The `pedestal` run is within 1 s of its budget on one core. The earlier rows were taken before the top cell was drawn, the schematic ones from `signoff sim signoff/track_hold_sky130.toml BENCH --schematic --corner typical --samples 0` on the first design.

## Dynamic bench by phase

The `dynamic` deck was timed phase by phase on 2026-12-22, with ngspice's `rusage` after each analysis, on copies of the `typical` and `slow_cold_low` run folders of the block signoff that gave *Results* in `doc/dynamic.md`, under signoff's own start-up file and pinned to one core. The deck of that run and the present deck ran side by side on two cores. Other runs loaded the machine to about 9 on its 8 cores, so every time is more than twice that of the `dynamic` row above.

| Phase | `typical`, earlier deck | `typical`, present deck | `slow_cold_low`, earlier deck | `slow_cold_low`, present deck |
|---|---|---|---|---|
| loading the deck and models | 2.6 s | 2.4 s | 2.0 s | 1.5 s |
| opening transient, 3.45 periods at 10 ps | 16.6 s | 17.3 s | 13.8 s | 15.1 s |
| held `.op` | 0.1 s | 0.1 s | 0.2 s | 0.1 s |
| `.noise` | 0.9 s | 0.8 s | 1.0 s | 0.7 s |
| `.ac`, 1201 points | 1.8 s | 1.7 s | 2.1 s | 1.7 s |
| integral for the noise sources | 10.7 s | 0.02 s | 9.2 s | 0.03 s |
| `reset` | 0.8 s | 0.7 s | 0.6 s | 0.7 s |
| sampled transient, 131.05 periods at 20 ps | 339.3 s | 300.0 s | 344.7 s | 311.5 s |
| `wrdata` | 0.1 s | 0.1 s | 0.2 s | 0.1 s |
| whole run (`/usr/bin/time`) | 372.9 s | 323.1 s | 373.8 s | 331.6 s |

The present deck sums the integral over whole vectors instead of in a `while` loop, and saves only the four vectors that it writes through the sampled transient. Both decks wrote the same `dynamic.txt` byte for byte at both corners, so `sfdr_dbc`, `sndr_db` and `idd_ma` (74.162, 62.770 and 2.424 at `typical`, 74.875, 63.188 and 1.502 at `slow_cold_low`) and the printed `noise_uv` and `amplitude_uv` did not move. The whole run took 13 % and 11 % less. Run one after the other later that day, with the machine's load at 1 to 3, the two decks took 312.1 s and 260.5 s at `typical`. Scaled by the ratios of the runs side by side, the 153 s of the `dynamic` row would be 133 s to 136 s, which was not measured.

The sampled transient is over nine tenths of the run. It takes 338 time points a period, because every 100 ps noise step is a breakpoint after which ngspice starts again from a short step. Its three opening periods are 2.3 % of it, and *Dynamic and stress benches* gives why they stay. The `.ac` at 120 points a decade instead of 240 would save under a second and moved `amplitude_uv` by 2 parts in 100 000, so it was left at 240.

## Sizes set

`make signoff-sizes` runs `signoff/sizes_sky130.toml` on each of the nine designs of the sizes set in turn. Each run does DRC, LVS, PEX and LEF of the nine cells, the `quiescent` bench (one `.op` of the extracted block) at three corners, and the `sink_doubled` fault, whose build compiles the patched `hois` and sizes and draws that one design again (`make fault-sizes`); the build was unoptimised until the seven corners (*Seven corners* above). Both runs below were made on 2026-12-22, with eight cells and the unoptimised build, in a fresh clone at the commit that added the golden-section search, after `make`, under `taskset -c 0,1` with `/usr/bin/time`:

| Run | Wall time | Processor time |
|---|---|---|
| `signoff run signoff/sizes_sky130.toml -D design=NAME --only drc,lvs,pex,lef`, the nine in turn | 103 s | 178.5 s (3.0 core-minutes) |
| `make signoff-sizes`, whole | 426 s | 579.2 s (9.7 core-minutes) |

The DRC, LVS, PEX and LEF of the set take 3.0 of their 5 core-minutes. The bench and the fault add 6.7 core-minutes, which no line of the budget names, and 5.4 minutes of wall time on 2 cores. The faults of `fast_500m` and `load_500f_500m` took 56 s and 61 s against 17 s to 36 s for the others, because their sizing runs the second search (`doc/sizing.md`), which is slow unoptimised. The steps of `.ci/run` for SKY130 then come to about 50 of the 60 minutes on 2 cores. An earlier measurement of eight designs, before the second search, took 189.6 s for the drawn checks and 475.8 s whole.

## Fault builds

signoff plants each fault in a copy of the project that holds every built file with its file times, `target/` included, and runs the fault's `build` there. cargo therefore finds every crate fresh except the patched `hois`, and nothing is built from scratch. In `signoff run signoff/track_hold_sky130.toml --only faults` under `taskset -c 4,5` on 2026-12-22, when the faults still built with `make sky130`, each `build.log` shows `Compiling hois` alone. Two of the builds ran side by side and took 85 s and 87 s, and the third took 65 s. Of a rebuild of `hois` alone on two cores (`cargo build --timings`), 50 s of the 52 s went to the library and 2 s to the binary.

The faults now build with `make fault-sky130`, which compiles the patched `hois` without optimisation (`opt-level` 0 for that package only, so the other crates stay fresh) and then sizes the design and writes the views as `make sky130` does. The times below were taken in copies of the project made as signoff makes them, one build at a time under `taskset -c 6,7`, with other runs on the machine.

| Fault | `make sky130` | `make fault-sky130` |
|---|---|---|
| `switch_width_quarter` | 46.1 s (78.2 s user) | 20.6 s (25.6 s user) |
| `dummy_removed` | 51.6 s (86.0 s user) | 23.4 s (31.4 s user) |
| `cascode_removed` | 48.1 s (82.7 s user) | 25.3 s (31.4 s user) |

The three builds take about 2.6 core-minutes less, of which the slower measurements of the faults' rows give back about 12 s (`measure stress` at five corners). For each patch the two builds wrote the same views, byte for byte, so the extracted block and every bench run on it are those of an optimised build. Sizing and views take 5.6 s unoptimised against 1.0 s, and a measurement 0.3 s (`measure dynamic`) to 2.6 s (`measure stress`) against 0.1 s to 0.2 s. The unoptimised `hois` printed the same figures as the optimised one on the fault runs of `switch_width_quarter` (`bw_ghz` of 0.4503 to 1.2271 GHz at the five corners) and `dummy_removed` (`diff_mv` of 20.73 to 31.73 mV) from the run above, and `signoff sim signoff/track_hold_sky130.toml stress --corner typical,slow_hot_low --samples 0`, run in the `cascode_removed` copy built with `make fault-sky130`, gave `vmax_ratio` of 1.153 and 1.195, both read alike by either `hois`. A copy of a fresh clone built with `make` also recompiled `hois` alone, in 26.2 s with `make fault-sky130`.

That `--only faults` run itself ended in errors, after 4168 s. Without the spec rows of the same run, signoff ran the whole `spec` check again on the clean project as the reference, with one core (two cores over three faults), and stopped it at its 60-minute time-out. A whole signoff run takes the reference from its own `spec` check and does not run it again.

## Views benchmark

`make bench` runs `perf/views.rs`, which writes the SPICE, GDS and LEF of every SKY130 cell 20 times and prints the mean. It builds the cells from the design in `tests/cases/design_sky130.toml`. On 2026-12-21 on the development machine, with the sizing in place, it gave 5.26 ms a build for the five cells (`sampling_switch`, `hold_capacitor` and the three probes). With `bootstrap`, `sampler` and `clock_driver` added it gave 8.22 ms a build for the eight cells. It is a benchmark, not a test, and gates nothing.
