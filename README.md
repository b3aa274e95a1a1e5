# Hois

Hois sizes and lays out sampling front ends on open process kits. It draws every device itself, writes the SPICE netlist, GDS and LEF of each cell from the same Rust values, and hands the result to `signoff` for DRC, LVS, extraction and the specification's benches. Its first block is its own proof: a differential bootstrapped-switch track/hold with dummy-switch charge cancellation and a source-follower buffer, sampling at 250 MS/s with a 0.8 Vpp differential input, on SKY130 and SG13G2.

Hois sizes the block from its specification, `specs/track_hold_250m.toml`, with the design equations of the track/hold method and device constants that it measures on the kit, and it predicts every figure of the specification before the block is simulated. On SKY130 the whole block is drawn at the sizes of the SKY130 design, from the sampling network of each half to the top cell `track_hold`, described in `doc/track_hold.md`. Every cell, bench, view and fault of the block not built yet, and every figure not met, is listed in `signoff/pending` with its reason.

| Cell | Ports | Contents |
|---|---|---|
| `sampling_switch` | `in`, `hold`, `gate`, `dummy_gate`, `vss` | sampling `nfet_01v8` from `in` to `hold`, its hold side drawn with first metal only under its vias, and the dummy with source and drain on `hold`, in one substrate tap ring on `vss` |
| `hold_capacitor` | `hold`, `vss` | square `cap_mim_m3_1` of the hold capacitance, top plate on met4 to `hold`, bottom plate on met3 to `vss` |
| `bootstrap` | `in`, `gate`, `bottom`, `track`, `trackb`, `late`, `vdd`, `vss` | boost `cap_mim_m3_1` and eight MOS that hold the switch gate at the input plus the boost capacitor's charge in track, and pull it down through a cascode in hold; `bottom` is the boost capacitor's lower plate |
| `slope_cancel` | `hold`, `cross`, `vss` | the cross device: an `nfet_01v8` held below threshold with source and drain on `hold` and its gate on `cross`, the other half's lower boost plate, in its own tap ring on `vss` |
| `sampler` | `in`, `hold`, `gate`, `plate`, `cross`, `track`, `trackb`, `late`, `dummy_gate`, `vdd`, `vss` | one half: `bootstrap`, `sampling_switch`, `hold_capacitor` and `slope_cancel` under or beside the hold capacitor; `plate` is this half's lower boost plate and `cross` the other half's |
| `clock_driver` | `clk`, `track`, `trackb`, `late`, `dummy_gate`, `vdd`, `vss` | the `track`, `trackb` and `late` phases of both halves from `clk`, and the capacitive divider that lifts the dummy gates to V_DH on `late` |
| `source_follower` | `hold`, `out`, `bias`, `vdd`, `vss` | the p follower from `hold` to `out` in its own n-well on `out`, its p current sink on `bias`, and an output `cap_mim_m3_1` where the sizing adds one |
| `bias` | `ibias`, `bias`, `vdd`, `vss` | an n diode that sinks the reference current, an n device that draws it again from the p diode on `bias`, whose gate the followers' sinks mirror |
| `track_hold` | `inp`, `inn`, `outp`, `outn`, `clk`, `ibias`, `vdd`, `vss` | the block: a `sampler` and a `source_follower` each half, mirrored about the `clock_driver` and `bias` on the centre line, each half's lower boost plate taken across to the other half's cross device, with `gatep`, `gaten`, `holdp` and `holdn` labelled |

The SKY130 design (`make sky130`, described in `doc/sizing.md`) has a switch of 17.76 µm by 0.15 µm in eight fingers, a dummy of 187.8 µm in 20 fingers, a cross device of 8.71 µm, a p sink of 181.45 µm by 0.3 µm under each follower, a bias mirror of ratio 16 and a hold capacitor of 0.4 pF. It meets every row of the specification after extraction at the seven corners of the locked limits (`doc/track_hold.md`). The dummy follows the dummy switch rule of *Design review*. The clock driver lifts its gate from ground to V_DH (0.2 V at the typical corner in this design) after the switch turns off, so the dummy stays below threshold over the swing at every corner and cancels the switch charge with its overlap capacitance. The cross device takes out the part of the step that follows the held voltage, which grows at the hot corners and at the high supply. `doc/pedestal.md` describes the sampler, the pedestal bench and its results, `doc/small_signal.md` the track, noise and feedthrough benches, and `doc/dynamic.md` the dynamic and stress benches. Three probe cells (`nfet_probe`, `pfet_probe`, `mim_probe`) check the generators alone in `signoff/generators_sky130.toml`.

## Method

| Command | Reads | Writes |
|---|---|---|
| `hois characterise sky130` (`make characterise`) | the models under `$PDK_ROOT`, at the corners of `signoff/track_hold_sky130.limits.toml` | `kits/sky130.toml`, the device constants at each corner |
| `hois size specs/track_hold_250m.toml --kit sky130` | the specification and the constants of `kits/sky130.toml`, built into `hois` (`--constants FILE` reads another file) | `build/sky130/design.toml` and `build/sky130/predicted.toml` |
| `hois views --design build/sky130/design.toml --out build/sky130` | the design | the netlist, GDS and LEF of every cell, and the benches' operating point (common mode, reference current and the quiescent supply current that the mirrors set) |
| `hois sizes DESIGN...` (`make doc-sizes`) | designs of the sizes set | `doc/sizes.md`, the key sizes, rows and plates of each design and the layout features it draws |
| `hois measure pedestal [DIR]` | the pedestal bench's three waveform files | `diff_mv` and `range_mv`, run by signoff after each pedestal run |
| `hois measure track [DIR]` | the track bench's response, `track_ac.txt` | `bw_ghz`, run by signoff after each track run |
| `hois measure feedthrough [DIR] [--fin HZ]` | the feedthrough bench's transient, `feedthrough.txt`, at the tone of `--fin` or `$SIGNOFF_FIN` | `ft_db`, run by signoff after each feedthrough run |
| `hois measure dynamic [DIR] [--fin HZ] [--fs HZ]` | the dynamic bench's transient, `dynamic.txt`, at the tone and sample rate of the options or of `$SIGNOFF_FIN` and `$SIGNOFF_FS` | `sfdr_dbc`, `sndr_db` and `idd_ma`, run by signoff after each dynamic run |
| `hois measure stress [DIR] [--kit KIT] [--corner NAME] [--vdd V]` | the stress bench's transient, `stress.raw`, on the MOS of `run.sp` and the files it includes from the run folder, at the corner and supply of the options or of `$SIGNOFF_CORNER` and `$SIGNOFF_VDD` | `vmax_ratio`, and a line naming the device, voltage pair and time that set it; the kit follows from the MOS models unless `--kit` is given |

`kits/sky130.toml` is generated and committed, and a test holds it and the copy built into `hois` equal to a new run, so `hois size` needs no file of the repository beside it. The exit statuses of `hois size` are listed in `doc/sizing.md`. `doc/characterisation.md` gives how each constant is measured and `doc/sizing.md` the steps, models and predicted figures of the sizing.

## Build and test

On a fresh machine of this project's kind, from the repository root:

```
make          # builds hois, sizes the SKY130 design and writes every view into build/sky130/,
              # then sizes and draws every case of the sizes set into build/sizes/NAME/
make test     # Rust tests, then signoff on both configurations and on each design of the
              # sizes set, then prints signoff/pending
```

`make study-dummy` runs the dummy study deck on the models under `$PDK_ROOT` (`/opt/pdk` where it is not set) and prints its table. `make study-pedestal` runs the pedestal bench on the schematic of a patched copy with one dummy idle. `make study-crosscheck` holds the `track` and `feedthrough` benches once against a transient bandwidth and an `.ac` feedthrough on the extracted top cell (`doc/small_signal.md`). `make study-devices` runs the single-device studies behind the sink length, the dummy's finger width and the bias diode's finger width at every corner (`doc/sizing.md`), and `make study-crossings` runs every bench once on the extracted block at crossings of the ranges that the corners leave out (`doc/track_hold.md`).

The sizes set is the project's own specifications in `tests/cases/sizes/`, which differ from the shipped one in sample rate, input range, load and the bandwidth, noise and current limits. `make sizes` sizes and draws each into `build/sizes/NAME/`, `make signoff-sizes` runs `signoff/sizes_sky130.toml` on each (DRC, LVS, PEX and LEF of every cell, and the quiescent supply current of the extracted block), and `make doc-sizes` writes `doc/sizes.md`. `make study-sizes-current` runs the `dynamic` bench on the `slow_100m` case at `typical`, on its schematic and after extraction.

`make fault-sky130` is the build that signoff runs in the copy of the project where it plants a fault: it compiles the patched `hois` without optimisation, which writes the same views in less time (`doc/ci_budget.md`), then sizes the design and writes the views as `make sky130` does.

`.ci/run` installs the Debian packages and crates that these use and then calls `make test`. `make bench` reports how long Hois takes to write every view of one kit.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo, 1.95) | Hois itself; the crates come from the Rust package registry (`gds21` and `lef21` 3.0.0-pre.2, `rustfft` 6, `serde`, `toml` 0.5) |
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF, benches and faults |
| ngspice, Magic, netgen, KLayout | called by `signoff`; ngspice also runs the characterisation, the study decks and some Rust tests |
| SKY130 under `$PDK_ROOT` | the process kit |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing stands in `signoff/pending`, which CI prints.

## Repository

| Path | Contents |
|---|---|
| `src/kit/` | kit values: device names, the corners read from the locked limits, the layers and their GDS map, the rules the generators draw by, and the reader of the device constants |
| `src/characterise.rs` | the characterisation command and its fits |
| `src/equations.rs` | the design equations of the track/hold method |
| `src/spec.rs` | the specification file |
| `src/sizing/` | from specification and constants to a `Design`, with its predictions |
| `src/port.rs` | cell ports, read by the cells and by the LEF writer |
| `src/layout/` | geometry, the MOS and MIM generators, devices in rows of fingers, the tap ring, channels and edge pins, GDS and LEF writers |
| `src/circuit/` | typed cells, each writing its netlist and layout at the design's sizes |
| `src/views/` | the SPICE writer, the benches' operating point and the build of every view |
| `src/measure/` | figures from ngspice waveforms (`hois measure`) |
| `specs/` | shipped specifications |
| `kits/` | generated device constants |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `benches/` | ngspice decks, one for each bench of the specification (`track`, `noise`, `dynamic`, `pedestal`, `feedthrough` and `stress`); `characterise/` holds the characterisation decks and `studies/` the decks and patches run outside signoff |
| `tests/` | Rust tests; `cases/` holds own inputs and `fixtures/` excerpts of files that other tools wrote |
| `perf/` | the views benchmark and the CI timing script |
| `doc/` | the design review table, the characterisation and sizing manuals, the CI budget |

Modules depend one way, in the order measure, views, circuit, sizing, spec, equations, characterise, layout and kit. `port` depends on nothing, and `tests/modules.rs` holds that order.
