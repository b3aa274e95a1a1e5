# Track/hold top

`track_hold` is the whole differential block. Each half is a `sampler` (bootstrap, sampling switch with its dummy, hold capacitor and cross device) followed by a `source_follower` into the 200 fF load. Each half's lower boost plate runs across the block to the other half's cross device. The `clock_driver` makes the phases of both halves from `clk`, and the `bias` mirror turns the reference current into the gate voltage of the followers' current sinks. No resistor and no ideal element is used.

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
| `bias` | the n input diode and the n fold device of equal size side by side in one ring on `vss`, each a quarter of the p diode's width or the kit's narrowest finger, and the p diode above them, a sixteenth of the sink width, so each sink carries sixteen times the reference current, or one sink finger where the sink has fewer than sixteen (*Sizing*, Seven corners); all three at the sink's length, 0.3 µm |

The bias folds the reference current because the follower sinks are p devices and `ibias` is sunk by the block. The predicted supply current counts the reference, the fold and both sinks, each mirror's copy moved by its drain voltage against its diode's (*Sizing*, Models). The p diode takes as many rows as keep it no longer than the n pair, and the `bias` wire rises past its last gate pad and its last drain bus, whichever is higher.

**At other sizes.** A transistor drawn in rows (the follower, the sink and the bias diode) is split into groups of rows, each short enough that no diffusion lies farther from a tap than the kit's latch-up distance (15 µm on SKY130, LU.2 and LU.3) less 1 µm: four rows of 5 µm fingers. A tap row on the ring's net runs across the ring between two groups, and each group has its own implant. A capacitor larger than the kit's largest MIM plate (30 µm square) is drawn as equal square plates in parallel, in columns and rows 0.84 µm apart (capm.2a) on one third-metal sheet under one fourth-metal strap, with one instance a plate in the netlist; the hold, boost, output and divider capacitors are all drawn so. The sizes set (`doc/sizes.md`) holds both in CI.

Before the `bias` wire reached the drain of a one-row diode, the extracted block of such a design drew several milliamperes against under half a milliampere on its schematic. The `slow_100m` case of the sizes set has a one-row diode (5.56 µm in two fingers). `make study-sizes-current` ran the `dynamic` bench on it at `typical` on 2026-12-22:

| Netlist | Command | `idd_ma` |
|---|---|---|
| schematic | `signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0 --schematic` | 0.467 |
| extracted | `signoff sim signoff/sizes_current_sky130.toml dynamic -D design=slow_100m --corner typical --samples 0` | 0.524 |

The extracted block draws 12.2 % more, within the ±15 % that the repair asks; the rise was not broken down by branch. Each design of the set also carries the `quiescent_current` row of `signoff/sizes_sky130.toml`: with the clock low and the hold nodes at the common mode, the block's supply current over the reference, its fold and both sinks as the mirrors set them. Over the eight drawn designs at the seven corners of the locked limits it gave 0.679 to 1.081 (`signoff sim` of `quiescent` with a copy of `signoff/sizes_sky130.toml` that holds the seven corners, `-D design=NAME --samples 0`, 2026-12-23), lowest at `slow_cold_low`, where the sink is short of headroom (`hois:miss:headroom_slow_cold_low`) and its mirror copies least (*Sizing*, Seven corners), and highest at `fast_hot_high`, against its bounds of 0.5 and 1.5; the configuration keeps `typical` and those two corners. `signoff run signoff/sizes_sky130.toml -D design=NAME` on each design after `make sizes`, as `make signoff-sizes` runs them, passed every drawn design on 2026-12-23, and the `sink_doubled` fault, each sink drawn twice as wide in netlist and layout alike, was caught on all eight: 1.616 to 1.746 at `typical` and 1.937 to 2.055 at `fast_hot_high`, while `slow_cold_low` stays inside at 1.287 to 1.459. `wide_input_100m` sizes to an n follower that `hois views` can't draw, so its run ends with every item open on its own pending row (`hois:miss:wide_input_n_follower`).

## Floorplan

The halves are mirror images about the vertical centre line. From each side edge inward lie the sampler (switch and dummy on top, bootstrap under them, hold capacitor inward of both, cross device under the hold capacitor or, where the capacitor reaches the bottom, beside it), then the follower, then six risers, then the centre column with the bias mirror at the bottom and the clock driver above it. A fourth-metal strap joins each hold capacitor's top plate to its follower's gate, and another the plate to its cross device, entering the plate's bottom edge at least 2 µm from a corner.

A channel of third-metal tracks under the row carries, from the row outward, `track`, `late`, `vdd`, `trackb`, `vss`, `bias`, `platep` and `platen`, reached by second-metal stubs from the sampler's bottom pins, the follower's and bias's bottom pins and the risers beside the clock driver. `trackb` runs between the supplies, in the channel and among the risers, because a switching neighbour pulled it past the rails at `slow_cold_low` (*Dynamic and stress benches*), and `bias` lies beside `vss`. The two plate tracks run the whole width of the block, outermost, each from one sampler's lower boost plate to the other sampler's cross device; they carry the inputs in track and sit at ground in hold. A channel of fourth-metal tracks over the row carries `dummy_gate` and `vdd`, reached by third-metal stubs. The outputs and `ibias` run straight down on second metal to the bottom edge, and `clk` straight up on third metal to the top edge. No wire of another net passes over or under a MIM plate, which `tests/top.rs` checks on the shipped design and on one with an output capacitor.

The phase and supply wires from the risers run into the clock driver's own wires as far as their middle, so that the mirrored half reaches them too where those wires are not symmetric about the centre line; at the sizes of `small_100m` a wire that ran 1 µm in stopped 0.12 µm short of the mirrored ring. Where the bootstrap is wider than the switch, the switch ring's first metal is carried out to the bootstrap's ground spine, which at those sizes rose beside the ring and reached the sampler's ground only through the substrate.

On the shipped design the block is 192.3 µm by 56.8 µm, the sampler 48.1 µm by 29.2 µm, the cross device's cell 2.35 µm by 10.7 µm, the follower cell 24.4 µm by 21.1 µm and the bias cell 3.9 µm by 13.8 µm.

## Results

`signoff run signoff/track_hold_sky130.toml` on 2026-12-23, on the design of `make sky130` (*Sizing*) at 6f66895 with the floorplan mends above, gave the figures below on the extracted netlist at the seven corners of the locked limits, and ended in SIGNOFF OPEN with every row and every fault passing; what stays open is the unbuilt `feedthrough_cancel` cell. DRC, LVS, extraction and LEF pass on every drawn cell, `track_hold` included (434 MOS and 6 MIM devices in the extracted netlist, 8 ports).

| Row | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` | Limit |
|---|---|---|---|---|---|---|---|---|
| `track.bw_ghz` | 1.738 | 1.202 | 2.324 | 1.536 | 1.606 | 1.752 | 1.405 | ≥ 1.0 GHz |
| `noise.out_uv` | 146.9 | 175.2 | 127.4 | 178.7 | 125.2 | 177.5 | 174.1 | ≤ 250 µV |
| `dynamic.sfdr_dbc` | 76.14 | 74.69 | 76.99 | 73.95 | 68.01 | 74.06 | 74.82 | ≥ 55 dBc |
| `dynamic.sndr_db` (stretch) | 64.23 | 62.88 | 65.13 | 62.09 | 63.89 | 62.17 | 62.92 | ≥ 56 dB |
| `dynamic.idd_ma` | 2.299 | 2.407 | 2.221 | 2.488 | 1.862 | 2.803 | 2.711 | ≤ 3 mA |
| `pedestal.diff_mv` | 0.0743 | 0.0453 | 0.1074 | 0.0579 | 0.0553 | 0.0904 | 0.0721 | ≤ 2 mV |
| `pedestal.range_mv` | 0.949 | 0.528 | 0.963 | 0.595 | 1.198 | 0.117 | 0.251, read before the step settles (*Pedestal*) | ≤ 2 mV |
| `feedthrough.ft_db` | −53.28 | −53.92 | −52.94 | −53.26 | −53.66 | −53.23 | −53.88 | ≤ −50 dB |
| `stress.vmax_ratio` | 1.077 | 1.083 | 1.065 | 1.079 | 1.096 | 1.071 | 1.077 | ≤ 1.1 |
| `pedestal.dummy_lag_ps` | 235.1 | 428.9 | 158.9 | 241.3 | 455.1 | 158.8 | 255.9 | ≥ 0 ps |

Over 30 mismatch samples at `typical`, `pedestal.diff_mv` lies between 0.002 and 0.203 mV. Over 10 samples, `feedthrough.ft_db` is −53.28 dB in each. The step at zero input is no longer zero without mismatch: the two plate tracks lie at different places in the channel, so each cross device sees a slightly different coupling, and the halves' steps at the common mode differ by up to 0.107 mV.

| Fault | Caught by | Figure |
|---|---|---|
| `switch_width_quarter` | `spec:bandwidth` | 0.480 GHz at `slow_hot_low`, six corners of seven outside |
| `dummy_removed` | `spec:pedestal` | 26.1 to 42.1 mV, every corner outside |
| `cascode_removed` | `spec:device_stress` | 1.102 to 1.209, every corner outside |

## Seven corners

The design signed off at five corners missed two rows at `fast_hot_high` and `slow_hot_high` once the locked limits took them, on its extracted netlist with the new lock (2026-12-22): 3.089 mA of supply current at `fast_hot_high`, and 2.316 and 2.258 mV of pedestal range at the two. Each was traced to devices and mended there (*Sizing*, Seven corners).

| Miss | Cause | Mend |
|---|---|---|
| pedestal range | each half's step falls with its own hold voltage: the switch's overlap release grows with it, and at 125 °C the held-off dummy's weak-inversion charge grows at the bottom of the swing; the high supply lifts both | the cross device on each hold node, its gate on the other half's lower boost plate, sized by the sizing against the slope over the corners |
| supply current | fast and hot the output sits lowest, so the high supply lands across the p sinks and the n fold, whose 0.2 µm output conductance raised each sink 12.5 % and the fold 6.5 % over their copies | sink and bias mirror at 0.3 µm, mirror ratio 16, and both mirrors' drain voltages in the current model |

Against the five-corner design at the corners it already met, the worst figure of each row moved as follows: bandwidth 1.185 to 1.202 GHz, noise 190.3 to 178.7 µV, SFDR 67.81 to 68.01 dBc, feedthrough −53.19 to −52.94 dB, stress 1.096 to 1.096 and the dummy lag 144.9 to 158.8 ps. The feedthrough lost 0.25 dB with the wider switch (17.76 against 15.08 µm).

`make study-crossings` ran again on the present design on 2026-12-23. `signoff/crossings_sky130.toml` now holds the skewed crossing that missed before and its mirror image, fs at 1.62 V and 125 °C, where the review's crossings drew the most current outside the corners; ss at 1.98 V and 125 °C is the locked `slow_hot_high`.

| Row | sf, 1.62 V, 125 °C, passives high | fs, 1.62 V, 125 °C, passives low | Limit |
|---|---|---|---|
| `track.bw_ghz` | 1.402 | 1.309 | ≥ 1.0 GHz |
| `noise.out_uv` | 172.2 | 181.1 | ≤ 250 µV |
| `dynamic.sfdr_dbc` | 74.65 | 74.21 | ≥ 55 dBc |
| `dynamic.idd_ma` | 2.426 | 2.456 | ≤ 3 mA |
| `pedestal.diff_mv` | 0.055 | 0.047 | ≤ 2 mV |
| `pedestal.range_mv` | 0.387 (1.982 before) | 0.657 | ≤ 2 mV |
| `feedthrough.ft_db` | −53.60 | −53.44 | ≤ −50 dB |
| `pedestal.dummy_lag_ps` | 345.8 | 273.6 | ≥ 0 ps |

Every row is met at both. `device_stress` is again not judged there, and the run ends in SIGNOFF FAIL on that row alone, because `hois measure stress` stops at a corner that the characterisation has no constants for.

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

The range at ss, 1.98 V and 125 °C misses by 0.26 mV and is worse than at every signed-off corner, so it stands as a `hois:study:crossings` row. Slow and hot, the held-off dummy's charge follows the hold voltage even on 10 µm fingers (6.5 % at `slow_hot_low`), and at the high supply the divider lifts its gate to 0.22 V. `device_stress` is not judged at the crossings, because `hois measure stress` takes its thresholds from the characterised corners and stops at a crossing with its name. That crossing has since become the locked corner `slow_hot_high`, where the present design measures 0.251 mV (*Results*), read before the step settles (*Pedestal*).

The first design, sized before the follower was drawn, measured 0.828 GHz at `slow_hot_low` after extraction, which led to the wiring and transconductance changes of *Sizing*.
