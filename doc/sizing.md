# Sizing

Hois sizes one half of the track/hold from the specification in `specs/track_hold_250m.toml` and the device constants of `kits/KIT.toml`, which are built into `hois`, so it runs from any folder. The other half is its mirror image. The sizing works at the kit's signed-off corners, which it reads from the locked limits file built into `hois` (`signoff/track_hold_sky130.limits.toml`, five corners), and every step judges the quantity it sizes at the corner where it is worst. It always returns its best design. It refuses only a specification or a constants file that cannot be read, a kit it does not know, or constants written for another kit.

```
hois size specs/track_hold_250m.toml --kit sky130 [--constants FILE] [--out DIR]
```

The command prints each step with its numbers and writes `design.toml` and `predicted.toml` into `DIR` (`build/KIT` under the working folder by default). `--constants FILE` reads the constants from a file instead. Both files name the command in their first line.

| Status | Meaning |
|---|---|
| 0 | design written, every figure predicted within its limit |
| 3 | design written, one or more predicted misses, each printed as a `predicted miss:` line and listed in `predicted.toml` |
| 1 | input error: a specification or constants file that is missing, garbled or short of a field, an unknown kit, or constants of another kit. Nothing is written. |

A failed write also ends with 1. `make sky130` runs the command and builds the views from `build/sky130/design.toml` on 0 and 3, so a predicted miss still reaches signoff and `signoff/pending`, and it stops on 1. The shipped specification gives 3, for the predicted `pedestal_range` and the headroom at `slow_cold_low` below. `tests/sizing.rs` holds the statuses on these cases in `tests/cases/sizing/`:

| Case | Status | Misses |
|---|---|---|
| `range_just_inside`, `range_just_past`: the shipped specification with the `pedestal_range` limit at 2.265 and 2.255 mV, half a step either side of the 2.260 mV that the sizing reaches at `slow_hot_low` | 3 | one design; the headroom miss in both, the range miss in the second |
| `bandwidth_just_inside`, `bandwidth_just_past`: the bandwidth limit at 1.27 and 1.28 GHz, one step of 0.01 GHz either side of where the best design first misses it | 3 | the bandwidth miss in the second alone |
| `bandwidth_far_past`: a bandwidth limit of 5 GHz | 3 | the bandwidth at every corner, among others; the design is written and drawn |
| `noise_only_miss`: a 0.3 Vpp input, a noise limit of 80 µV and a current limit of 50 mA | 3 | noise alone |
| `narrow_input`: a 0.3 Vpp input, which has a window at every corner | 0 | none |

No well-formed specification is refused: status 1 is for input errors alone.

## Steps

| Step | Sets | Corner |
|---|---|---|
| 1. Headroom | follower type and length, input common mode | every corner |
| 2. Search | hold capacitor, own output capacitor, switch pole, follower overdrive | every corner |
| 3. Noise budget | three terms of the output noise | every corner, worst taken |
| 4. Bandwidth split | switch and follower poles by the exact two-pole condition | `slow_hot_low`, the corner of least predicted bandwidth |
| 5. Switch | switch width, boost capacitor | `slow_hot_low` |
| 6. Pedestal | dummy gate level V_DH, dummy width and the divider that makes V_DH | `typical` for the width and the divider, every corner for V_DH |
| 7. Feedthrough | cancellation devices or none | `typical` |
| 8. Follower | follower and sink widths, follower current, reference current | `slow_hot_low` |
| 9. Current | mean supply current | every corner |

**Headroom.** For each follower type (P with its body on its source, N with its body on ground) and each characterised length (0.15 and 0.2 µm), the common mode is stepped in 5 mV from 0 to the lowest supply. A common mode is in the window when every condition below holds with 50 mV of margin at every corner, over the whole swing of ±0.2 V on each side. Where a type has no window at every corner, the corner that limits its common mode of least shortfall is left out, one corner at a time, until the others have a window. The window over the most corners is taken, then the widest, at its middle, and each corner left out is a predicted headroom miss with its shortfall there. Where no type has a window at even one corner, the common mode of least shortfall is taken.

| Condition | Test |
|---|---|
| input above ground | lowest input ≥ 0 |
| input below the supply | highest input ≤ vdd |
| switch in triode with its overdrive | 8/9 · vdd − Vth(highest input) ≥ 0.3 V |
| dummy below threshold | V_DH − lowest input ≤ Vth(lowest input), V_DH the lowest characterised level |
| sink in saturation | 0.3 V across the sink at the highest output (P) or lowest output (N) |
| follower in saturation | its overdrive across the follower at the extreme output |

The follower is assumed at 0.15 V of overdrive here. Once it is sized, the headroom is worked again with its own overdrive and written to the predictions.

At `slow_cold_low` (ss, 1.62 V, −40 °C) the p follower's characterised threshold of 0.97 V leaves its sink no window, so the SKY130 design takes the window of the other four corners and names that corner. The extracted block's sink there keeps 0.23 V across it at the top of the swing against a saturation voltage of about 0.15 V (a DC run of the follower and mirror at 0.48 V on the hold node), and the block meets every row at that corner (*Track/hold top*).

**Search.** Each trial fixes the hold capacitor (0.4 to 1.8 pF in 0.1 pF), the own output capacitor (0 to 2 pF in 0.1 pF), the switch pole (1.1 to 4 times the bandwidth aim, 16 steps), the follower overdrive (0.15, 0.1 and 0.07 V) and the bandwidth aim (1.00, 1.02 and 1.05 times 1.1 GHz). The follower pole follows from the exact two-pole condition. The switch width, boost capacitor, follower, sink and dummy are then found together in twelve passes, since each loads the nodes the others see. Every trial is drawn on the grid and judged as drawn. A trial is met when, at every corner, each figure is within its aim.

| Figure | Aim |
|---|---|
| bandwidth | ≥ 1.0 GHz × 1.10 |
| noise | ≤ 250 µV / 1.10 |
| pedestal range | ≤ 2 mV / 1.15 |
| `dummy_removed` step | ≥ 1.5 × 2 mV |
| supply current | ≤ 3 mA / 1.10 |

The met trial of least supply current is taken. Where none is met, the trial whose worst figure falls least short of its aim is taken, and the step says which figure and by how much.

**Bounds of the search.** A trial is not built where the hold node leaves no resistance for its switch pole, 1/(2π (R_on + r_src) C_hold) with the 25 Ω source, or where its switch comes out wider than 2000 µm or its follower wider than 5000 µm (`SWITCH_MOST`, `FOLLOWER_MOST`). Neither width is what stops a high bandwidth: the hold node grows with the switch (its junction, and a dummy of about ten times its width) and with the follower's gate, so past some width a wider switch is slower; in the designs of the second search below the switch came out at 28 to 55 µm. What stops it is the kit's capacitance per width against its on-resistance per width, and the source resistance. Where the best trial of the search misses the bandwidth limit, or no trial is built at all, the search runs again over a second grid: the hold capacitor from 0.1 pF (`FALLBACK_HOLD_STEPS`), the fastest switch (the width of highest pole at `slow_hot_low`, 1 to 2000 µm on a log scale, its dummy scaled with it) wherever the pole is out of reach, and the switch and follower stopped at their widest. The better of the two by the same cost is taken. The step prints how many trials of the first grid were built. The shipped specification and every case that met its bandwidth before keep their design.

With everything else as shipped, the best design meets a bandwidth limit up to 1.27 GHz (1.284 GHz predicted at `slow_hot_low`, 7.26 to 7.50 mA predicted over the corners, which misses the 3 mA limit, as the range and the headroom at `slow_cold_low` miss). From 1.28 GHz it misses its bandwidth. There the closest trial by its worst shortfall trades bandwidth for current and range: the design taken at 1.28 to 1.4 GHz gives 0.95 to 0.99 GHz at `slow_hot_low`, and at 5 GHz 1.20 GHz with a 0.1 pF hold capacitor and the follower at its widest. The first grid builds no trial from 1.33 GHz (`hois size` with the bandwidth limit alone changed, 2026-12-22).

## Models

| Quantity | Model |
|---|---|
| switch gate-source voltage | vdd · C_B / (C_B + 2.6 C_gate), C_gate = W (L Cox + 2 C_ov), C_B = 8 · 2.6 C_gate, 2.6 being 1 + `BOOT_PARASITIC` |
| switch on-resistance | `ron_width` at the hold voltage over W, times (vdd − Vth) / (Vgs − Vth) |
| hold node | C_H + switch diffusion and overlap + 2 × dummy diffusion and overlap + follower gate load + 0.063 fF per µm of follower width of wiring |
| output node | load + own capacitor + follower drain diffusion + follower n-well for a P follower (its drawn area per width, from twenty fingers in their tap ring, times 0.12 fF/µm², the extraction rules' value) + sink diffusion and overlap + 0.34 fF per µm of follower width of wiring to the rails |
| switch charge on the hold node | k W L Cox · max(0, Vgs − Vth(V_hold)) + W C_ov,r (V_hold + Vgs), k and C_ov,r from the characterised release |
| dummy gate level | vdd · C_couple / (C_couple + C_ground + 2 W_dummy q_gate(V_DH) / V_DH) at each corner, q_gate the characterised gate charge per width |
| dummy charge | W_dummy × `dummy` charge per width at the corner's V_DH and the hold voltage, linear between characterised levels |
| step of one half | (dummy charge − switch charge) / hold node |
| pedestal range | worst \|step(V_cm + v/2) − step(V_cm − v/2)\| over v = −0.4, 0 and +0.4 V |
| `dummy_removed` step | \|step without the dummy − step with it\| at the common mode |
| follower transconductance | 1 / (1/√(2 µCox W/L I) + 1.3 kT/(q I)), the strong- and weak-inversion limits in series |
| noise of one side | kT/C_hold · R_on/(R_on + 25 Ω) + γ(1 + g_m,sink/g_m) kT/C_out + 1/f of follower and sink from 10 kHz to the follower pole |
| feedthrough | \|W C_ds\| / (hold node + \|W C_ds\|) |
| supply current | 2 I + I/4 per mirror branch (two for a P follower) + f_s · vdd · (8 · 2.6 C_gate + C_couple), the clock driver and bootstrap gates taken as much again as the switch gate and its parasitics |
| droop | W `off_current` × hold time / hold node |
| settling | exp(−track time / Σ 1/(2π f_pole)) |
| slew | I / C_out / (2π · 99.6 MHz), at least the 0.2 V swing |

The switch charge counts the hold-side overlap over the whole fall of the gate, because the gate falls faster than the channel can hand back the overlap charge taken while it still conducts. The channel share k and the overlap C_ov,r are fitted at each corner to the charge that a 10 µm switch leaves on 1 pF as its gate falls from the input plus vdd to ground in 50 ps (*Device characterisation*). On SKY130 they come out at 0.56 to 0.57 and 0.25 to 0.29 fF/µm. With half the channel and the off-state overlap instead, the model read the study's steps 11 % low. The dummy width makes the step of one half zero at the common mode at the typical corner. V_DH is the highest characterised level at which the dummy charges at the lowest and highest hold voltage differ by at most 0.2 mV × C_H at every corner and the dummy stays below threshold at the lowest hold voltage. The level is chosen at the typical corner. It is made by a capacitive divider from the `late` phase of the clock driver, so at the other corners it follows the supply and the dummies' gate charge. The capacitor to ground is as large as both dummies' gate capacitance at the typical level, and the coupling capacitor gives the typical level. Levels between the characterised ones are taken linearly, and at most half a step beyond the table.

The model was held against the dummy study (*Design review*, Dummy study), a 10 µm switch on 1 pF with an ideal bootstrap at the typical corner. The tests in `tests/sizing.rs` require the bounds of the pedestal predictions, 0.3 mV and 30 %.

| Figure | Model | Study |
|---|---|---|
| step at 0.15, 0.35 and 0.55 V, no dummy (mV) | −11.20, −11.55, −11.93 | −11.34, −11.71, −12.08 |
| `range_mv`, no dummy | 0.73 | 0.74 |
| cancelling width at 0.4 V (µm) | 58.7 | 59.6 |
| `range_mv`, dummy held off at 0.4 V | 1.05 | 0.89 |

## Named values

These are in `src/sizing/mod.rs`.

| Name | Value | Meaning |
|---|---|---|
| `BOOT_PARASITIC` | 1.6 | bootstrap devices and wiring on the switch gate and the boosted plate, as a part of the switch gate |
| `BOOST_RATIO` | 8 | boost capacitor over all it drives |
| `SWITCH_OVERDRIVE` | 0.3 V | least switch overdrive at the top of the swing |
| `HEADROOM_MARGIN` | 50 mV | region margin of every device |
| `SINK_LENGTH` | 0.2 µm | sink length, and the bias mirror's |
| `SINK_OVERDRIVE` | 0.3 V | sink overdrive at `slow_hot_low` |
| `DUMMY_FINGER` | 10 µm | widest dummy finger, the width the characterisation measures |
| `SLEW_FACTOR` | 4 | follower current over the peak current of the full-scale tone into the output |
| `MIRROR_RATIO` | 4 | follower current over reference current |
| `DUMMY_SPREAD` | 0.1 | dummy charge spread over the swing, as a part of the pedestal limit |
| `DUMMY_REMOVED_FACTOR` | 1.5 | how far the `dummy_removed` step must clear the pedestal limit |
| `FEEDTHROUGH_GUARD` | 6 dB | a feedthrough closer than this to its limit adds cancellation devices |
| `DIVIDER_GROUND` | 1 | the divider's capacitor to ground over both dummies' gate capacitance |
| `TURN_ON_RATIO`, `CHARGE_TOP_RATIO`, `INPUT_SIDE_RATIO`, `CHARGE_BOTTOM_RATIO`, `PULL_DOWN_RATIO`, `TURN_ON_GATE_RATIO` | 0.6, 0.4, 0.6, 0.4, 0.3, 0.1 | bootstrap device widths over the switch width (`turn_on`, `charge_top`, `input_side`, `charge_bottom`, `cascode` and `pull_down`, `release` and `start`) |

`HOLD_WIRING` (0.063 fF/µm) and `OUTPUT_WIRING` (0.34 fF/µm), in `src/sizing/model.rs`, are the wiring of the drawn follower per µm of its width. They were taken from the extracted `track_hold` of the design sized before the top cell was drawn (follower 747 µm, sink 418.32 µm by 0.5 µm, 718.7 µA): 83 fF on each hold node, of which 36 fF couples to the output and follows the gate, and 290 fF on each output node, 187 fF of it to `vss` and 48 fF to `vdd`. That design measured 0.828 GHz at `slow_hot_low` after extraction against 1.115 GHz predicted. A second simulation of its follower at `slow_hot_low` on the schematic gave 7.94 mS from `.op` at 691 µA, where the model then gave 14.4 mS at 719 µA from the strong-inversion limit alone, so the two limits are now joined in series, which gives 7.6 mS. With both changes the sizing takes a narrower follower at more current and a short sink at 0.3 V of overdrive, whose drain diffusion no longer dominates the output node.

`BOOT_PARASITIC` was 0.5 until the bootstrap was drawn. The extracted `sampler` of the design sized with 0.5 (boost capacitor 210.6 fF) gave a switch gate-source voltage of 1.469 V at the common mode at `typical`, at the end of the last track phase of the pedestal bench, against 1.595 V from the model. The devices on the gate and the boosted plate, and about 10 fF and 12 fF of wiring on them, come to 1.6 times the switch gate, which the model then reproduces. With 1.6 the sizing takes a boost capacitor of 365.1 fF, and the extracted sampler gave (`pedestal.switch_vgs_mv`) 1.580, 1.418 and 1.719 V at `typical`, `slow_hot_low` and `fast_cold_high`, against 1.595, 1.435 and 1.754 V from the model. Doubling the input-side and `charge_bottom` devices for their voltages (*Pedestal*) added gate load, and the extracted sampler then gave 1.564, 1.412 and 1.696 V, 2 to 3 % below the model, which is left so. The top cell, with the enlarged `trackb` driver, gives 1.571, 1.416 and 1.700 V (*Pedestal*).

## Predictions

`predicted.toml` holds a table for each corner with the figures under the names signoff reports them (`track.bw_ghz`, `noise.out_uv`, `pedestal.diff_mv`, `pedestal.range_mv`, `feedthrough.ft_db`, `dynamic.idd_ma`) and the sizing's own (`noise.switch_uv`, `noise.thermal_uv`, `noise.flicker_uv`, `pedestal.dummy_removed_mv`, `pedestal.dummy_level_mv`, `slew.swing_v`, `settling.error_ppm`, `droop.hold_uv`, `headroom.margin_mv`). A `[[miss]]` table follows for each predicted figure outside the specification's limit, for a `dummy_removed` step below 3 mV, a slew swing below 0.2 V and negative headroom. Rows over mismatch samples and stretch rows are not predicted. The differential pedestal at zero input is predicted as zero, because the halves are identical without mismatch.

## SKY130

One run of `make sky130` from this commit gave the design and figures below.

| Part | Size |
|---|---|
| follower | P, 437.8 µm by 0.15 µm in 88 fingers, body on its source, 947.6 µA |
| sink | P, 114.84 µm by 0.2 µm in 24 fingers |
| input common mode | 0.28 V (window 0.255 to 0.305 V at every corner but `slow_cold_low`) |
| switch | 15.08 µm by 0.15 µm in 8 fingers |
| dummy | 149.04 µm by 0.15 µm in 16 fingers, gate from 0 to 0.2 V at `typical` |
| dummy gate divider | 63.4 fF from `late`, 253.5 fF to ground, shared by both halves |
| hold capacitor | 0.4 pF |
| boost capacitor | 462.9 fF |
| own output capacitor | none |
| reference current | 236.9 µA |
| feedthrough cancellation | none |

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | Limit |
|---|---|---|---|---|---|---|
| `track.bw_ghz` | 1.525 | 1.097 | 1.923 | 1.269 | 1.571 | ≥ 1.0 |
| `noise.out_uv` | 183.4 | 207.3 | 183.3 | 235.3 | 151.3 | ≤ 250 |
| `pedestal.range_mv` | 1.726 | 2.260 | 1.882 | 2.246 | 1.282 | ≤ 2 |
| `pedestal.dummy_removed_mv` | 29.12 | 25.69 | 33.14 | 27.37 | 24.80 | ≥ 3 |
| `pedestal.dummy_level_mv` | 200.1 | 182.2 | 217.6 | 178.8 | 180.7 | |
| `feedthrough.ft_db` | −105.0 | −81.8 | −124.9 | −77.7 | −139.5 | ≤ −50 |
| `dynamic.idd_ma` | 2.611 | 2.583 | 2.640 | 2.588 | 2.585 | ≤ 3 |
| `headroom.margin_mv` | 30 | 25 | 30 | 30 | −298 | ≥ 0 |

The range is predicted over its limit at `slow_hot_low` and `fast_hot_low`, and the headroom short at `slow_cold_low`, so `hois size` ends with status 3. None of the 45,360 trials of the search meets every aim, and the one taken falls 30.0 % short of its range aim, 1.74 mV. The extracted block measures a range of 1.244, 1.641, 1.359, 1.790 and 0.675 mV at the five corners (*Track/hold top*), so the range model reads 0.5 to 0.6 mV high, within its bound at every corner, which `hois:compare:pedestal_range` lists. Beside the 0.4 pF capacitor, the 0.73 pF hold node at `typical` carries the dummy's junction and overlap, the follower gate and its wiring.

The predicted feedthrough counts only the off switch's drain-source capacitance, which the models give close to zero and of either sign, so it reads −78 to −140 dB. The extracted switch adds 1.79 fF from input to hold node in its own finger wiring, which sets −53.2 dB at worst, and the prediction stays a listed miss.

## Five corners

The corners `fast_hot_low` (ff, 1.62 V, 125 °C) and `slow_cold_low` (ss, 1.62 V, −40 °C) joined the locked limits after the block had been signed off at three. The earlier design missed three rows there on the extracted netlist: the supply current (3.233 mA at `fast_hot_low`), the pedestal range (2.481 mV at `fast_hot_low`) and the device stress (1.115 at `slow_cold_low`). Two of the mends lie in the sizing.

**Sink length.** The follower current is the sink's, which mirrors the bias cell's p diode. At 0.15 µm the sink's current follows the voltage across it, which the output common mode sets: 1.19 V of output at `slow_cold_low` left 0.43 V across the sink, 0.76 V at `fast_hot_low` left 0.86 V, against the 0.65 to 1.06 V across the diode. The device study (`make study-devices`, bench `sink_mirror`, on 2026-12-22) holds the mirror and one follower of the earlier design at the hold common mode and scales the sink's width with its length.

| Sink length | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` |
|---|---|---|---|---|---|
| 0.15 µm | 808.9 µA | 840.1 | 947.2 | 1190.1 | 422.6 |
| 0.2 µm | 785.4 | 808.2 | 830.8 | 891.0 | 575.1 |
| 0.3 µm | 798.7 | 816.6 | 824.6 | 850.7 | 622.4 |

From 0.2 µm the current is set by the mirror to within 13 % over the four corners that keep the sink in saturation. A longer sink raises its saturation voltage. A design sized with a 0.5 µm sink, built and run through `signoff run --only drc,lvs,pex,lef,spec` on 2026-12-22 and since replaced, met its sink in triode at the top of the swing at `slow_cold_low` and measured 52.6 dBc of SFDR there. A longer sink also raises the follower's gain, which the feedthrough figure counts (0.78 to 0.83 at `fast_cold_high` from 0.15 to 0.2 µm), so the sink and the mirror sit at 0.2 µm, the characterised long length. At the top of the swing at `slow_cold_low` the shipped sink keeps 230 mV across it against a saturation voltage of 144 mV.

**Dummy fingers.** The held-off dummy's charge at V_DH follows the hold voltage far more on narrow fingers in the models. The same study (bench `dummy_finger`) gives the spread of one finger's charge from 0.08 to 0.48 V of hold voltage, as a part of its charge at 0.28 V.

| Finger | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` |
|---|---|---|---|---|---|
| 2.47 µm | 2.32 % | 7.22 % | 0.78 % | 10.99 % | 0.32 % |
| 10 µm | 1.12 % | 6.52 % | 0.10 % | 3.72 % | 0.27 % |

The dummy is drawn in fingers of at most 10 µm (`DUMMY_FINGER`), and the characterisation measures its charge on one finger of that width (*Device characterisation*). A copy of the earlier design's extracted netlist with the dummy's fingers joined four at a time into 9.88 µm fingers, their junctions summed, gave a range of 1.70 mV against 2.48 mV at `fast_hot_low` in its pedestal bench.

The third mend, of the `trackb` undershoot and the delay stages that the stress measure found next, lies in the clock driver and the top cell's routing (*Dynamic and stress benches*).
