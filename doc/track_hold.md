# Track/hold top

`track_hold` is the whole differential block. Each half is a `sampler` (bootstrap, sampling switch with its dummy, hold capacitor) followed by a `source_follower` into the 200 fF load. The `clock_driver` makes the phases of both halves from `clk`, and the `bias` mirror turns the reference current into the gate voltage of the followers' current sinks. No resistor and no ideal element is used.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | input | differential analog input, on met2 at the left and right edges |
| `outp`, `outn` | output | buffered differential output, on met2 at the bottom edge |
| `clk` | input | sample clock, high in track, on met3 at the top edge |
| `ibias` | input | reference current, sunk from an external source tied to `vdd`, on met2 at the bottom edge |
| `vdd` | supply | 1.8 V, on a met3 track of the channel under the row |
| `vss` | supply | ground and substrate, on a met3 track of the channel under the row |

The boosted gate of each switch (`gatep`, `gaten`), each hold node (`holdp`, `holdn`) and the dummy gate level (`dummy_gate`) are nets of the top subcircuit. They are labelled in the layout without pins, so the benches reach `xdut.gatep` in the schematic and in the extracted netlist alike.

## Cells

| Cell | Contents |
|---|---|
| `source_follower` | the p follower in rows of fingers inside a tap ring on `out`, which is also its n-well, so its body sits on its source; the p sink in its own ring on `vdd`, one well spacing above; an output MIM on the right where the sizing adds one |
| `bias` | the n input diode and the n fold device of equal size side by side in one ring on `vss`, and the p diode above them, a quarter of the sink width, so each sink carries four times the reference current; all three at the sink's length, 0.2 µm |

The bias folds the reference current because the follower sinks are p devices and `ibias` is sunk by the block. The fold branch is counted in the predicted supply current as a second mirror branch. The p diode takes as many rows as keep it no longer than the n pair, and the `bias` wire rises past its last gate pad and its last drain bus, whichever is higher.

**At other sizes.** A transistor drawn in rows (the follower, the sink and the bias diode) is split into groups of rows, each short enough that no diffusion lies farther from a tap than the kit's latch-up distance (15 µm on SKY130, LU.2 and LU.3) less 1 µm: four rows of 5 µm fingers. A tap row on the ring's net runs across the ring between two groups, and each group has its own implant. A capacitor larger than the kit's largest MIM plate (30 µm square) is drawn as equal square plates in parallel, in columns and rows 0.84 µm apart (capm.2a) on one third-metal sheet under one fourth-metal strap, with one instance a plate in the netlist; the hold, boost, output and divider capacitors are all drawn so. The sizes set (`doc/sizes.md`) holds both in CI.

Before the `bias` wire reached the drain of a one-row diode, the extracted block of such a design drew several milliamperes against under half a milliampere on its schematic. The `slow_100m` case of the sizes set has a one-row diode (5.56 µm in two fingers). `make study-sizes-current` ran the `dynamic` bench on it at `typical` on 2026-12-22:

| Netlist | Command | `idd_ma` |
|---|---|---|
| schematic | `signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0 --schematic` | 0.467 |
| extracted | `signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0` | 0.524 |

The extracted block draws 12.2 % more, within the ±15 % that the repair asks; the rise was not broken down by branch. Each design of the set also carries the `quiescent_current` row of `signoff/sizes_sky130.toml`: with the clock low and the hold nodes at the common mode, the block's supply current over the reference, its fold and both sinks as the mirrors set them. Over the eight designs at the five corners of the locked limits it gave 0.68 to 1.02 (`signoff sim signoff/sizes_sky130.toml quiescent -D design=NAME --samples 0` with the five corners, 2026-12-22), lowest at `slow_cold_low`, where the sink is short of headroom (`hois:miss:headroom_slow_cold_low`), and highest at `fast_hot_low`, against its bounds of 0.5 and 1.5; the configuration keeps `typical` and those two corners. The `sink_doubled` fault, each sink drawn twice as wide in netlist and layout alike, gave 1.23 to 1.72 on `slow_100m`, four corners of five outside.

## Floorplan

The halves are mirror images about the vertical centre line. From each side edge inward lie the sampler (switch and dummy on top, bootstrap under them, hold capacitor inward of both), then the follower, then six risers, then the centre column with the bias mirror at the bottom and the clock driver above it. A fourth-metal strap joins each hold capacitor's top plate to its follower's gate.

A channel of third-metal tracks under the row carries, from the row outward, `track`, `late`, `vdd`, `trackb`, `vss` and `bias`, reached by second-metal stubs from the sampler's bottom pins, the follower's and bias's bottom pins and the risers beside the clock driver. `trackb` runs between the supplies, in the channel and among the risers, because a switching neighbour pulled it past the rails at `slow_cold_low` (*Dynamic and stress benches*), and `bias` lies beside `vss`. A channel of fourth-metal tracks over the row carries `dummy_gate` and `vdd`, reached by third-metal stubs. The outputs and `ibias` run straight down on second metal to the bottom edge, and `clk` straight up on third metal to the top edge. No wire of another net passes over or under a MIM plate, which `tests/top.rs` checks on the shipped design and on one with an output capacitor.

On the shipped design the block is 176.0 µm by 58.8 µm, the follower cell 20.95 µm by 21.2 µm and the bias cell 4.7 µm by 18.4 µm.

## Results

`signoff run signoff/track_hold_sky130.toml` on 2026-12-22, on the design of `make sky130` (*Sizing*), gave the figures below on the extracted netlist at the five corners of the locked limits, and ended in SIGNOFF OPEN with every row and every fault passing; what stays open is the unbuilt `feedthrough_cancel` cell. DRC, LVS, extraction and LEF pass on every drawn cell, `track_hold` included (358 devices in the extracted netlist, 8 ports).

| Row | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | Limit |
|---|---|---|---|---|---|---|
| `track.bw_ghz` | 1.772 | 1.185 | 2.489 | 1.567 | 1.584 | ≥ 1.0 GHz |
| `noise.out_uv` | 156.9 | 186.5 | 136.8 | 190.3 | 133.0 | ≤ 250 µV |
| `dynamic.sfdr_dbc` | 73.94 | 69.59 | 76.21 | 70.44 | 67.81 | ≥ 55 dBc |
| `dynamic.sndr_db` (stretch) | 62.39 | 60.77 | 64.62 | 60.54 | 62.67 | ≥ 56 dB |
| `dynamic.idd_ma` | 2.402 | 2.410 | 2.509 | 2.606 | 1.880 | ≤ 3 mA |
| `pedestal.diff_mv` | 0.0000 | 0.0001 | 0.0001 | 0.0000 | 0.0001 | ≤ 2 mV |
| `pedestal.range_mv` | 1.244 | 1.641 | 1.359 | 1.790 | 0.675 | ≤ 2 mV |
| `feedthrough.ft_db` | −53.53 | −54.16 | −53.19 | −53.50 | −53.93 | ≤ −50 dB |
| `stress.vmax_ratio` | 1.073 | 1.081 | 1.062 | 1.075 | 1.096 | ≤ 1.1 |
| `pedestal.dummy_lag_ps` | 207.0 | 357.3 | 144.9 | 211.8 | 393.8 | ≥ 0 ps |

Over 30 mismatch samples at `typical`, `pedestal.diff_mv` lies between 0.0049 and 0.150 mV. Over 10 samples, `feedthrough.ft_db` lies between −53.54 and −53.53 dB.

| Fault | Caught by | Figure |
|---|---|---|
| `switch_width_quarter` | `spec:bandwidth` | 0.457 GHz at `slow_hot_low`, four corners of five outside |
| `dummy_removed` | `spec:pedestal` | 23.6 to 35.4 mV, every corner outside |
| `cascode_removed` | `spec:device_stress` | 1.110 to 1.205, every corner outside |

## Five corners

The design signed off at three corners missed three rows at `fast_hot_low` and `slow_cold_low` once the locked limits took them: 3.233 mA of supply current and 2.481 mV of pedestal range at `fast_hot_low`, and 1.115 of device stress at `slow_cold_low`. Each was traced to a device and mended there.

| Miss | Cause | Mend |
|---|---|---|
| supply current | the 0.15 µm sink's current followed the voltage across it, which the output common mode sets (1.19 mA a half at `fast_hot_low`, 0.42 mA at `slow_cold_low`) | sink and mirror at 0.2 µm (*Sizing*, Five corners) |
| pedestal range | the dummy's 2.47 µm fingers took charge that followed the hold voltage at hot corners | dummy in fingers of up to 10 µm (*Sizing*, Five corners) |
| device stress | `trackb` ran between `track` and `late`, which pulled it to −0.19 V at each hold edge; then the minimum delay stages, lifted past the supply by their neighbours | channel order with `trackb` between the supplies, delay stages at the input stage's size (*Dynamic and stress benches*) |

The 0.2 µm sink raised the follower's gain (0.78 to 0.83 at `fast_cold_high`, from the held samples of the `dynamic` bench), which the feedthrough figure counts, and took `fast_cold_high` to −49.85 dB on its own. The sampling switch therefore draws its hold side quiet: each drain's first metal stops at a pad under its via, so no first metal of the hold node runs beside the input's along the fingers. The input-to-hold wiring of the extracted switch fell from 2.63 to 1.79 fF, and the feedthrough from −49.85 to −53.19 dB at `fast_cold_high`. The bandwidth at `slow_hot_low` moved from 1.184 to 1.185 GHz.

The two crossings that missed beyond the new corners were run once on the extracted block with `make study-crossings` (`signoff/crossings_sky130.toml`) on 2026-12-22.

| Row | sf, 1.62 V, 125 °C | ss, 1.98 V, 125 °C | Limit |
|---|---|---|---|
| `pedestal.range_mv` | 1.982 (2.493 before) | 2.258 | ≤ 2 mV |
| `feedthrough.ft_db` | −53.98 (−49.98 before) | −54.11 | ≤ −50 dB |
| `dynamic.idd_ma` | 2.402 | 2.817 (3.092 before) | ≤ 3 mA |
| `track.bw_ghz` | 1.376 | 1.422 | ≥ 1.0 GHz |
| `noise.out_uv` | 182.7 | 185.9 | ≤ 250 µV |
| `dynamic.sfdr_dbc` | 68.31 | 68.20 | ≥ 55 dBc |

The range at ss, 1.98 V and 125 °C misses by 0.26 mV and is worse than at every signed-off corner, so it stands as a `hois:study:crossings` row. Slow and hot, the held-off dummy's charge follows the hold voltage even on 10 µm fingers (6.5 % at `slow_hot_low`), and at the high supply the divider lifts its gate to 0.22 V. `device_stress` is not judged at the crossings, because `hois measure stress` takes its thresholds from the characterised corners and stops at a crossing with its name.

The first design, sized before the follower was drawn, measured 0.828 GHz at `slow_hot_low` after extraction, which led to the wiring and transconductance changes of *Sizing*.
