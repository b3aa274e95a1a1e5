# Hois

Hois sizes and lays out sampling front ends on open process kits. It draws every device itself, writes the SPICE netlist, GDS and LEF of each cell from the same Rust values, and hands the result to `signoff` for DRC, LVS, extraction and the specification's benches. Its first block is its own proof: a differential bootstrapped-switch track/hold with dummy-switch charge cancellation and a source-follower buffer, sampling at 250 MS/s with a 0.8 Vpp differential input, on SKY130 and SG13G2.

The cells drawn so far are the sampling network of one half on SKY130. Every other cell, bench, view and fault of the block is listed in `signoff/pending` with its reason.

| Cell | Ports | Contents |
|---|---|---|
| `sampling_switch` | `in`, `hold`, `gate`, `dummy_gate`, `vss` | sampling `nfet_01v8` of 10 µm by 0.15 µm in four fingers from `in` to `hold`, and the dummy of 5 µm in two fingers with source and drain on `hold`, in one substrate tap ring on `vss` |
| `hold_capacitor` | `hold`, `vss` | `cap_mim_m3_1` of 22.21 µm by 22.21 µm (1.0 pF), top plate on met4 to `hold`, bottom plate on met3 to `vss` |

The sizes are stand-ins, held as named constants in `src/circuit/mod.rs` until the sizing provides them. The dummy in `sampling_switch` is a stand-in of half the switch width with its gate on the supply, so it conducts. Such a dummy takes charge that follows the held voltage, and the dummy study gave 3.02 mV of `range_mv` with this switch on 1 pF, against the 2 mV limit of the binding `pedestal_range` row (*Design review*, case S1). The sampler will hold its dummy by the dummy switch rule of that page. The dummy gate rises from ground to a separate level V_DH after the switch turns off, the dummy is below threshold at V_DH at the lowest hold voltage at every corner, and its overlap capacitance cancels the switch charge at a width that the sizing solves from the characterisation (about six times the switch width on SKY130 at the typical corner). Three probe cells (`nfet_probe`, `pfet_probe`, `mim_probe`) check the generators alone in `signoff/generators_sky130.toml`.

## Build and test

On a fresh machine of this project's kind, from the repository root:

```
make          # builds hois and writes every view into build/sky130/
make test     # Rust tests, then signoff on both configurations, then prints signoff/pending
```

`make study-dummy` runs the dummy study deck on the models under `$PDK_ROOT` (`/opt/pdk` where it is not set) and prints its table.

`.ci/run` installs the Debian packages and crates that these use and then calls `make test`. `make bench` reports how long Hois takes to write every view of one kit.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo, 1.95) | Hois itself; the crates come from crates.io (`gds21` and `lef21` 3.0.0-pre.2) |
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF, benches and faults |
| ngspice, Magic, netgen, KLayout | called by `signoff`; ngspice also runs the study decks |
| SKY130 under `$PDK_ROOT` | the process kit |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing stands in `signoff/pending`, which CI prints.

## Repository

| Path | Contents |
|---|---|
| `src/kit/` | kit values: device names, the layers and their GDS map, the rules the generators draw by |
| `src/port.rs` | cell ports, read by the cells and by the LEF writer |
| `src/layout/` | geometry, the MOS and MIM generators, the tap ring, GDS and LEF writers |
| `src/circuit/` | typed cells, each writing its netlist and layout |
| `src/views/` | the SPICE writer and the build of every view |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `benches/` | ngspice decks; `studies/` holds decks run outside signoff |
| `tests/` | Rust tests; `cases/` holds own inputs |
| `perf/` | the views benchmark and the CI timing script |
| `doc/` | the design review table, the CI budget |

Modules depend one way, in the order views, circuit, layout and kit. `port` depends on nothing, and `tests/modules.rs` holds that order.
