# Sizing

Hois sizes one half of the track/hold from the specification in `specs/track_hold_250m.toml` and the device constants of `kits/KIT.toml`, which are built into `hois`, so it runs from any folder. The other half is its mirror image. The sizing works at the kit's signed-off corners, which it reads from the locked limits file built into `hois` (`signoff/track_hold_sky130.limits.toml`, seven corners), and every step judges the quantity it sizes at the corner where it is worst. It always returns its best design. It refuses only a specification or a constants file that cannot be read, a kit it does not know, or constants written for another kit.

```
hois size specs/track_hold_250m.toml --kit sky130 [--constants FILE] [--out DIR]
```

The command prints each step with its numbers and writes `design.toml` and `predicted.toml` into `DIR` (`build/KIT` under the working folder by default). `--constants FILE` reads the constants from a file instead. Both files name the command in their first line.

| Status | Meaning |
|---|---|
| 0 | design written, every figure predicted within its limit |
| 3 | design written, one or more predicted misses, each printed as a `predicted miss:` line and listed in `predicted.toml` |
| 1 | input error: a specification or constants file that is missing, garbled or short of a field, an unknown kit, or constants of another kit. Nothing is written. |

A failed write also ends with 1. `make sky130` runs the command and builds the views from `build/sky130/design.toml` on 0 and 3, so a predicted miss still reaches signoff and `signoff/pending`, and it stops on 1. The shipped specification gives 3, for the headroom at `slow_cold_low` below. `tests/sizing.rs` holds the statuses on these cases in `tests/cases/sizing/`:

| Case | Status | Misses |
|---|---|---|
| `range_just_inside`, `range_just_past`: the shipped specification with the `pedestal_range` limit at 0.71 and 0.70 mV, half a step either side of the 0.705 mV that the sizing reaches at `slow_hot_high` | 3 | one design; the headroom miss in both, the range miss in the second |
| `bandwidth_just_inside`, `bandwidth_just_past`: the bandwidth limit at 1.17 and 1.18 GHz, one step of 0.01 GHz either side of where the best design first misses it | 3 | a bandwidth miss in the second, none in the first |
| `bandwidth_far_past`: a bandwidth limit of 5 GHz | 3 | the bandwidth at every corner, among others; the design is written and drawn |
| `noise_only_miss`: a 0.3 Vpp input, a noise limit of 95 µV and a current limit of 50 mA | 3 | noise alone |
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
| 6. Pedestal | dummy gate level V_DH, dummy width and the divider that makes V_DH, cross device width | `typical` for the dummy width and the divider, every corner for V_DH and the cross device |
| 7. Feedthrough | whether cancellation devices are wanted | `typical` |
| 8. Follower | follower and sink widths, follower current, reference current | `slow_hot_low` |
| 9. Current | mean supply current | every corner |

**Headroom.** For each follower type (P with its body on its source, N with its body on ground) and each follower length (0.15 and 0.2 µm), the common mode is stepped in 5 mV from 0 to the lowest supply. A common mode is in the window when every condition below holds with 50 mV of margin at every corner, over the whole swing of ±0.2 V on each side. Where a type has no window at every corner, the corner that limits its common mode of least shortfall is left out, one corner at a time, until the others have a window. The window over the most corners is taken, then the widest, at its middle, and each corner left out is a predicted headroom miss with its shortfall there. Where no type has a window at even one corner, the common mode of least shortfall is taken.

| Condition | Test |
|---|---|
| input above ground | lowest input ≥ 0 |
| input below the supply | highest input ≤ vdd |
| switch in triode with its overdrive | 8/9 · vdd − Vth(highest input) ≥ 0.3 V |
| dummy below threshold | V_DH − lowest input ≤ Vth(lowest input), V_DH the lowest characterised level |
| sink in saturation | 0.3 V across the sink at the highest output (P) or lowest output (N) |
| follower in saturation | its overdrive across the follower at the extreme output |

The follower is assumed at 0.15 V of overdrive here. Once it is sized, the headroom is worked again with its own overdrive and written to the predictions.

At `slow_cold_low` (ss, 1.62 V, −40 °C) the p follower's characterised threshold of 0.97 V leaves its sink no window, so the SKY130 design takes the window of the other four corners and names that corner. The extracted block meets every row at that corner (*Track/hold top*).

At seven corners the 1.2 Vpp case of the sizes set, `wide_input_100m`, has a p follower window at `slow_hot_high` alone and an n follower window at `fast_hot_high` and `slow_hot_high`, so it takes an n follower of 0.2 µm at 1.562 V, which `hois views` does not draw (`hois:miss:wide_input_n_follower`).

**Search.** Each trial fixes the hold capacitor (0.4 to 1.8 pF in 0.1 pF), the own output capacitor (0 to 2 pF in 0.1 pF), the switch pole (1.1 to 4 times the bandwidth aim, 16 steps), the follower overdrive (0.15, 0.1 and 0.07 V) and the bandwidth aim (1.00, 1.02 and 1.05 times 1.1 GHz). The follower pole follows from the exact two-pole condition. The switch width, boost capacitor, follower, sink and dummy are then found together in twelve passes, since each loads the nodes the others see. Every trial is drawn on the grid and judged as drawn. A trial is met when, at every corner, each figure is within its aim.

| Figure | Aim |
|---|---|
| bandwidth | ≥ 1.0 GHz × 1.10 |
| noise | ≤ 250 µV / 1.10 |
| pedestal range | ≤ 2 mV / 1.15 |
| `dummy_removed` step | ≥ 1.5 × 2 mV |
| supply current | ≤ 3 mA / 1.10 |
| feedthrough | ≤ −50 dB less 2 dB (an amplitude of 1/1.25 of the limit's) |

The met trial of least supply current is taken. Where none is met, the trial whose worst figure falls least short of its aim is taken, and the step says which figure and by how much.

**Bounds of the search.** A trial is not built where the hold node leaves no resistance for its switch pole, 1/(2π (R_on + r_src) C_hold) with the 25 Ω source, or where its switch comes out wider than 2000 µm or its follower wider than 5000 µm (`SWITCH_MOST`, `FOLLOWER_MOST`). Neither width is what stops a high bandwidth: the hold node grows with the switch (its junction, and a dummy of about ten times its width) and with the follower's gate, so past some width a wider switch is slower; in the designs of the second search below the switch came out at 28 to 55 µm. What stops it is the kit's capacitance per width against its on-resistance per width, and the source resistance. Where the best trial of the search misses the bandwidth limit, or no trial is built at all, the search runs again over a second grid: the hold capacitor from 0.1 pF (`FALLBACK_HOLD_STEPS`), the fastest switch (the width of highest pole at `slow_hot_low`, 1 to 2000 µm on a log scale, its dummy scaled with it) wherever the pole is out of reach, and the switch and follower stopped at their widest. The better of the two by the same cost is taken. The step prints how many trials of the first grid were built. The shipped specification and every case that met its bandwidth before keep their design.

With everything else as shipped, the best design meets a bandwidth limit up to 1.17 GHz (1.175 GHz predicted at `slow_hot_low`, 4.41 to 5.53 mA predicted over the corners, which misses the 3 mA limit, as the feedthrough and the headroom at `slow_cold_low` miss). From 1.18 GHz it misses its bandwidth, and the closest trial by its worst shortfall trades bandwidth for current: the design taken at 1.18 GHz gives 1.066 GHz at `slow_hot_low`, and at 1.3, 1.4 and 5 GHz 1.107, 1.137 and 1.092 GHz. The first grid builds no trial from 1.25 GHz (`hois size` with the bandwidth limit alone changed, 2026-12-23).

## Models

| Quantity | Model |
|---|---|
| switch gate-source voltage | vdd · C_B / (C_B + 2.6 C_gate), C_gate = W (L Cox + 2 C_ov), C_B = 8 · 2.6 C_gate, 2.6 being 1 + `BOOT_PARASITIC` |
| switch on-resistance | `ron_width` at the hold voltage over W, times (vdd − Vth) / (Vgs − Vth) |
| hold node | C_H + switch diffusion and overlap + 2 × dummy diffusion and overlap + 2 × cross device diffusion and overlap + follower gate load + 0.063 fF per µm of follower width of wiring |
| output node | load + own capacitor + follower drain diffusion + follower n-well for a P follower (its drawn area per width, from twenty fingers in their tap ring, times 0.12 fF/µm², the extraction rules' value) + sink diffusion and overlap + 0.34 fF per µm of follower width of wiring to the rails |
| switch charge on the hold node | k W L Cox · max(0, Vgs − Vth(V_hold)) + W C_ov,r (V_hold + Vgs), k and C_ov,r from the characterised release |
| dummy gate level | vdd · C_couple / (C_couple + C_ground + 2 W_dummy q_gate(V_DH) / V_DH) at each corner, q_gate the characterised gate charge per width |
| dummy charge | W_dummy × `dummy` charge per width at the corner's V_DH and the hold voltage, linear between characterised levels |
| cross charge | W_cross × the held-off charge per width for a gate level of the other half's input at this half's hold voltage: the `dummy` table between its levels, linear from none at ground below 0.2 V, along its top two levels above 0.8 V |
| step of one half | (dummy charge − switch charge − cross charge) / hold node, at its own hold voltage and the other half's input |
| follower gain | g_m / (g_m + (λ_follower + λ_sink) I), λ the characterised output conductance over current |
| pedestal range | gain × worst \|step_p − step_n\| over differential inputs of −0.4, 0 and +0.4 V, each half at V_cm ± v/2 with the other at V_cm ∓ v/2 |
| `dummy_removed` step | gain × \|step without the dummy − step with it\| at the common mode |
| follower transconductance | 1 / (1/√(2 µCox W/L I) + 1.3 kT/(q I)), the strong- and weak-inversion limits in series |
| noise of one side | kT/C_hold · R_on/(R_on + 25 Ω) + γ(1 + g_m,sink/g_m) kT/C_out + 1/f of follower and sink from 10 kHz to the follower pole |
| feedthrough | gain × C_ff / (hold node + C_ff), C_ff = \|W C_ds\| + 0.119 fF per µm of switch width of wiring |
| follower current at a corner | the sink's copy of the p diode, whose current is the fold's copy of the reference: I_ref (1 + λ_n V_fold)/(1 + λ_n V_in) for the fold, times the mirror ratio (1 + λ_p V_sink)/(1 + λ_p V_diode) for each sink, with V_in and V_diode the diodes' gate-source voltages (threshold plus square-law overdrive), V_fold = vdd − V_diode and V_sink = vdd − V_cm − the follower's source-gate voltage |
| supply current | 2 × follower current + reference + fold + f_s · vdd · (8 · 2.6 C_gate + C_couple), the clock driver and bootstrap gates taken as much again as the switch gate and its parasitics |
| droop | W `off_current` × hold time / hold node |
| settling | exp(−track time / Σ 1/(2π f_pole)) |
| slew | I / C_out / (2π · 99.6 MHz), at least the 0.2 V swing |

The switch charge counts the hold-side overlap over the whole fall of the gate, because the gate falls faster than the channel can hand back the overlap charge taken while it still conducts. The channel share k and the overlap C_ov,r are fitted at each corner to the charge that a 10 µm switch leaves on 1 pF as its gate falls from the input plus vdd to ground in 50 ps (*Device characterisation*). On SKY130 they come out at 0.56 to 0.57 and 0.25 to 0.29 fF/µm. With half the channel and the off-state overlap instead, the model read the study's steps 11 % low. The dummy width makes the step of one half zero at the common mode at the typical corner. V_DH is the highest characterised level at which the dummy charges at the lowest and highest hold voltage differ by at most 0.2 mV × C_H at every corner and the dummy stays below threshold at the lowest hold voltage. The level is chosen at the typical corner. It is made by a capacitive divider from the `late` phase of the clock driver, so at the other corners it follows the supply and the dummies' gate charge. The capacitor to ground is as large as both dummies' gate capacitance at the typical level, and the coupling capacitor gives the typical level. Levels between the characterised ones are taken linearly, and at most half a step beyond the table. No characterised level meets the allowance at the hot corners, where the dummy's charge follows the hold voltage by 4 to 7 % (*Seven corners*), so the sizing takes the lowest, 0.2 V, and leaves that part of the step to the cross device.

The cross device's width is the one that leaves the least worst differential step at ±0.4 V over the corners. Each corner's step is near linear in the width, so the sizing takes the width at which two corners' steps are equal and opposite, or one is zero, and works the dummy width, which counts the cross device's charge at the common mode, again in the next pass of the trial.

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
| `SINK_LENGTH` | 0.3 µm | sink length, and the bias mirror's |
| `SINK_OVERDRIVE` | 0.3 V | sink overdrive at `slow_hot_low` |
| `DUMMY_FINGER` | 10 µm | widest dummy finger, the width the characterisation measures |
| `SLEW_FACTOR` | 4 | follower current over the peak current of the full-scale tone into the output |
| `MIRROR_RATIO` | 16 | follower current over reference current, or the sink's finger count where that is less (`mirror_ratio`) |
| `FOLD_RATIO` | 0.25 | the bias mirror's n input and fold devices over its p diode, each at least the kit's narrowest finger |
| `DUMMY_SPREAD` | 0.1 | dummy charge spread over the swing, as a part of the pedestal limit |
| `DUMMY_REMOVED_FACTOR` | 1.5 | how far the `dummy_removed` step must clear the pedestal limit |
| `FEEDTHROUGH_GUARD` | 6 dB | a feedthrough closer than this to its limit wants cancellation devices |
| `FEEDTHROUGH_MARGIN` | 1.25 | the feedthrough aim, as an amplitude below the limit's (2 dB) |
| `DIVIDER_GROUND` | 1 | the divider's capacitor to ground over both dummies' gate capacitance |
| `TURN_ON_RATIO`, `CHARGE_TOP_RATIO`, `INPUT_SIDE_RATIO`, `CHARGE_BOTTOM_RATIO`, `PULL_DOWN_RATIO`, `TURN_ON_GATE_RATIO` | 0.6, 0.4, 0.6, 0.4, 0.3, 0.1 | bootstrap device widths over the switch width (`turn_on`, `charge_top`, `input_side`, `charge_bottom`, `cascode` and `pull_down`, `release` and `start`) |

`HOLD_WIRING` (0.063 fF/µm) and `OUTPUT_WIRING` (0.34 fF/µm), in `src/sizing/model.rs`, are the wiring of the drawn follower per µm of its width. They were taken from the extracted `track_hold` of the design sized before the top cell was drawn (follower 747 µm, sink 418.32 µm by 0.5 µm, 718.7 µA): 83 fF on each hold node, of which 36 fF couples to the output and follows the gate, and 290 fF on each output node, 187 fF of it to `vss` and 48 fF to `vdd`. That design measured 0.828 GHz at `slow_hot_low` after extraction against 1.115 GHz predicted. A second simulation of its follower at `slow_hot_low` on the schematic gave 7.94 mS from `.op` at 691 µA, where the model then gave 14.4 mS at 719 µA from the strong-inversion limit alone, so the two limits are now joined in series, which gives 7.6 mS. With both changes the sizing takes a narrower follower at more current and a short sink at 0.3 V of overdrive, whose drain diffusion no longer dominates the output node.

`SWITCH_WIRING` (0.119 fF/µm), also in `src/sizing/model.rs`, is the input-to-hold coupling of the switch's drawn wiring per µm of its width, taken from the extracted switch of the five-corner design: 1.79 fF on 15.08 µm, its hold side drawn quiet. Without it the feedthrough read −78 to −140 dB against −53 dB extracted, and the search, which now judges the feedthrough, was blind to it; with it the sizing's feedthrough on the present design is 0.9 to 1.7 dB above the extracted figure (*Seven corners*).

`BOOT_PARASITIC` was 0.5 until the bootstrap was drawn. The extracted `sampler` of the design sized with 0.5 (boost capacitor 210.6 fF) gave a switch gate-source voltage of 1.469 V at the common mode at `typical`, at the end of the last track phase of the pedestal bench, against 1.595 V from the model. The devices on the gate and the boosted plate, and about 10 fF and 12 fF of wiring on them, come to 1.6 times the switch gate, which the model then reproduces. With 1.6 the sizing takes a boost capacitor of 365.1 fF, and the extracted sampler gave (`pedestal.switch_vgs_mv`) 1.580, 1.418 and 1.719 V at `typical`, `slow_hot_low` and `fast_cold_high`, against 1.595, 1.435 and 1.754 V from the model. Doubling the input-side and `charge_bottom` devices for their voltages (*Pedestal*) added gate load, and the extracted sampler then gave 1.564, 1.412 and 1.696 V, 2 to 3 % below the model, which is left so. The top cell, with the enlarged `trackb` driver, gives 1.571, 1.416 and 1.700 V (*Pedestal*).

## Predictions

`predicted.toml` holds a table for each corner with the figures under the names signoff reports them (`track.bw_ghz`, `noise.out_uv`, `pedestal.diff_mv`, `pedestal.range_mv`, `feedthrough.ft_db`, `dynamic.idd_ma`) and the sizing's own (`noise.switch_uv`, `noise.thermal_uv`, `noise.flicker_uv`, `pedestal.dummy_removed_mv`, `pedestal.dummy_level_mv`, `slew.swing_v`, `settling.error_ppm`, `droop.hold_uv`, `headroom.margin_mv`). A `[[miss]]` table follows for each predicted figure outside the specification's limit, for a `dummy_removed` step below 3 mV, a slew swing below 0.2 V and negative headroom. Rows over mismatch samples and stretch rows are not predicted. The differential pedestal at zero input is predicted as zero, because the halves are identical without mismatch.

## SKY130

One run of `make sky130` from this commit gave the design and figures below.

| Part | Size |
|---|---|
| follower | P, 511.68 µm by 0.15 µm in 104 fingers, body on its source, 1107.6 µA |
| sink | P, 181.45 µm by 0.3 µm in 38 fingers |
| input common mode | 0.28 V (window 0.255 to 0.305 V at every corner but `slow_cold_low`) |
| switch | 17.76 µm by 0.15 µm in 8 fingers |
| dummy | 187.8 µm by 0.15 µm in 20 fingers, gate from 0 to 0.2 V at `typical` |
| cross device | 8.71 µm by 0.15 µm in one finger, gate on the other half's lower boost plate |
| dummy gate divider | 79.8 fF from `late`, 319.3 fF to ground, shared by both halves |
| hold capacitor | 0.4 pF |
| boost capacitor | 543.4 fF |
| own output capacitor | none |
| reference current | 69.2 µA, mirror ratio 16 |
| feedthrough cancellation | wanted, not drawn yet |

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` | Limit |
|---|---|---|---|---|---|---|---|---|
| `track.bw_ghz` | 1.474 | 1.054 | 1.860 | 1.228 | 1.474 | 1.392 | 1.196 | ≥ 1.0 |
| `noise.out_uv` | 170.2 | 191.4 | 170.2 | 217.0 | 140.6 | 219.5 | 189.8 | ≤ 250 |
| `pedestal.range_mv` | 0.413 | 0.014 | 0.302 | 0.236 | 0.651 | 0.362 | 0.705 | ≤ 2 |
| `pedestal.dummy_removed_mv` | 32.29 | 27.98 | 36.90 | 28.68 | 27.92 | 36.96 | 35.08 | ≥ 3 |
| `pedestal.dummy_level_mv` | 199.9 | 182.0 | 217.4 | 178.7 | 180.6 | 218.7 | 222.8 | |
| `feedthrough.ft_db` | −52.41 | −52.69 | −52.04 | −51.80 | −52.51 | −51.56 | −52.66 | ≤ −50 |
| `dynamic.idd_ma` | 2.397 | 2.364 | 2.459 | 2.429 | 2.157 | 2.703 | 2.626 | ≤ 3 |
| `headroom.margin_mv` | 30 | 30 | 30 | 30 | −286 | 30 | 30 | ≥ 0 |

The headroom is short at `slow_cold_low`, so `hois size` ends with status 3. None of the 45,360 trials of the search meets every aim, and the one taken falls 4.4 % short of its feedthrough aim at `fast_hot_high`; its current is 0.9 % inside the current aim there. The extracted block (*Track/hold top*) measures 1.202 GHz, 178.7 µV, 1.198 mV, −52.94 dB and 2.803 mA at the worst corner of each row, and over the seven corners the bandwidth model reads 8 to 21 % low, the noise 9 to 34 % high, the range up to 0.66 mV low and 0.45 mV high, the feedthrough 0.9 to 1.7 dB high and the current up to 3.6 % low (at `fast_hot_high`). `hois compare`, which will hold these, is not written yet (`hois:compare:*`). Beside the 0.4 pF capacitor, the 0.82 pF hold node at `typical` carries the dummy's and the cross device's junction and overlap, the follower gate and its wiring.

## Seven corners

The corners `fast_hot_high` (ff, 1.98 V, 125 °C, passives low) and `slow_hot_high` (ss, 1.98 V, 125 °C, passives high) joined the locked limits after the block had been signed off at five. The five-corner design (switch 15.08 µm, dummy 149.04 µm, follower 947.6 µA, sink 0.2 µm, mirror ratio 4) met every row at the seven corners on its extracted netlist but two (`signoff run signoff/track_hold_sky130.toml --only drc,lvs,pex,lef,spec` on its views with the new lock, 2026-12-22): the supply current, 3.089 mA at `fast_hot_high`, and the pedestal range, 2.316 and 2.258 mV at `fast_hot_high` and `slow_hot_high`. Its stress figure there was 1.070 and 1.075. Each miss was traced to devices and mended there.

**Range.** The range is the differential step at ±0.4 V, so it is the part of each half's step that follows the half's own hold voltage. A copy of the pedestal deck that also wrote the hold nodes, run on copies of that design's extracted run folders (not kept), gave the step of one hold node falling from the lowest to the highest hold voltage by these amounts over the 0.4 V; the range is the same slope after the follower.

| | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` |
|---|---|---|---|---|---|---|---|
| hold-node step, 0.08 to 0.48 V (mV) | −1.415 | −1.805 | −1.618 | −2.152 | −0.728 | −2.768 | −2.495 |
| `range_mv` | 1.244 | 1.641 | 1.346 | 1.788 | 0.675 | 2.310 | 2.258 |
| switch release, growth over the swing (fC/µm) | 0.073 | 0.063 | 0.089 | 0.080 | 0.063 | 0.086 | 0.067 |
| dummy charge at 0.2 V, fall over the swing | 1.3 % | 6.9 % | 0.1 % | 4.0 % | 0.3 % | 4.0 % | 6.9 % |

The last two rows are from `kits/sky130.toml`. Two devices set the slope. The switch leaves more charge at a higher hold voltage, since its hold-side overlap sees the gate fall from the input plus the boosted gate-source voltage; the characterised release grows by 5 to 8 % over the swing at every corner, and more in absolute terms at the high supply, where the boosted gate is higher. The held-off dummy takes more charge at the bottom of the swing, where its gate-source voltage is largest: its channel holds weak-inversion charge that grows with temperature, 4 to 7 % of its charge at 125 °C against under 0.4 % at −40 °C on one 10 µm finger. Its gate level follows the supply through the divider, from 0.18 V at 1.62 V to 0.22 V at 1.98 V in the model, so at the hot corners the high supply adds to both. The sizing's rule for V_DH, a charge difference over the swing of at most 0.2 mV × C_H, is not met by any characterised level at the hot corners, and no lower level helps much: a lower level needs a wider dummy for the same charge, so the difference scales with the charge and falls only with the weak-inversion share.

The mend is the cross device (`slope_cancel`): an NMOS on each hold node, source and drain on the node and its gate on the other half's lower boost plate. In track the plate sits at the other half's input, and by the time the dummy gate rises it is at ground, so the charge the device gives back to this hold node follows the other input. The differential step gains a slope of the opposite sign to the one above, and the common-mode step goes to the dummy. The device stays below threshold: in track its gate-source voltage is the differential input, at most 0.4 V with its source at least 0.08 V above ground, and in hold its gate is at ground. Its own weak-inversion charge grows with temperature, at the end of the swing where the dummy's does. Devices of 5, 6 and 7 µm added to copies of the same extracted decks gave these `range_mv`, the 6 µm device at every corner. It took 0.29 mV per µm off at the fast hot corners against 0.21 at `slow_cold_low`, so it follows some of the dummy's growth.

| Cross device | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` |
|---|---|---|---|---|---|---|---|
| none | 1.244 | 1.641 | 1.346 | 1.788 | 0.675 | 2.310 | 2.258 |
| 5 µm | 0.023 | | | | 0.395 | 0.742 | 0.938 |
| 6 µm | 0.221 | 0.120 | 0.138 | 0.051 | 0.594 | 0.566 | 0.727 |
| 7 µm | 0.424 | | | | 0.792 | 0.382 | 0.519 |

A capacitor of 3 fF in its place gave 0.106, 0.940, 1.005 and 0.622 mV at `typical`, `fast_hot_high`, `slow_hot_high` and `slow_cold_low`, and the same capacitor from the other half's switch gate 0.314, 1.536, 1.542 and 0.339 mV, since the gate falls while this half's switch still conducts. The kit's smallest MIM plate, 2 µm square, is about 9 fF, three times what is needed, so the device is an NMOS. The sizing takes its width from the model (*Models*), 8.71 µm on the present design.

**Current.** Ammeters on every rail branch of copies of the five-corner design's extracted `dynamic` decks (not kept), whose totals equal signoff's `idd_ma` at all seven corners, gave the mean current of each branch over the sampled run:

| Branch (µA) | `typical` | `fast_cold_high` | `fast_hot_low` | `fast_hot_high` |
|---|---|---|---|---|
| reference | 236.9 | 236.9 | 236.9 | 236.9 |
| fold and p diode | 228.2 | 235.6 | 232.3 | 252.2 |
| each sink and its follower | 831.7 | 869.2 | 940.8 | 1135.9 |
| clock driver | 192.8 | 208.8 | 176.5 | 224.4 |
| bootstraps | 80.7 | 89.1 | 78.3 | 104.1 |
| total | 2402.0 | 2508.9 | 2605.5 | 3089.3 |

Of the 687 µA by which `fast_hot_high` exceeds `typical`, 608 µA is in the sinks. Leakage is about 5 µA. Fast and hot, the follower's threshold falls to 0.37 V, so the output sits lowest (0.753 V against 1.019 V at `typical`), while the p diode's own gate-source voltage is near its least; the 0.36 V of higher supply lands across the sink and the fold. The sink then sat 0.365 V further from its rail than its diode, and its output conductance at 0.2 µm (about 0.27 /V of its current, `kits/sky130.toml` at 0.2 µm) raised it 12.5 % over four times the diode's current; the fold's n mirror added 6.5 % one stage earlier. At `slow_cold_low` the same mirrors starve the sink to 2.96 times the diode's current, which is what keeps it in saturation at the top of the swing.

Each candidate mend was run on the five-corner design's sizes at the seven corners: the sink's margin from a DC run of the bias mirror and one follower on the schematic, and the other columns from the `dynamic` and `track` decks on copies of the extracted netlist edited for the mend (not kept).

| Mend | `idd_ma` at `fast_hot_high` | sink margin at `slow_cold_low`, top of the swing | least SFDR | bandwidth at `slow_hot_low` |
|---|---|---|---|---|
| none | 3.089 | 67 mV | 67.81 dBc | 1.185 GHz |
| sink and diode at 0.3 µm, same W/L | 2.872 | 57 mV | 66.93 | 1.171 |
| the same at 1.5 times the W/L | 2.919 | 83 mV | 68.28 | 1.159 |
| n pair at 1 µm | 2.989 | 51 mV | 65.58 | 1.198 |
| mirror ratio 8, half the reference | 2.845 | 67 mV | 66.54 | 1.185 |
| ratio 8 and the sink at 0.3 µm, 1.5 times the W/L | 2.676 | 83 mV | 66.88 | 1.159 |

A diode that sees the sink's drain voltage does not serve here, since the shift it needs changes sign from +0.37 V at `fast_hot_high` to −0.77 V at `slow_cold_low`. The design now has the sink and the bias mirror at 0.3 µm (`SINK_LENGTH`), whose output conductance is 0.14 to 0.17 /V against 0.23 to 0.30 /V at 0.2 µm, and a mirror ratio of 16 (`MIRROR_RATIO`), so the reference and the fold carry 69 µA each. The characterisation measures the output conductance of every length at each corner, and the sizing's current model carries both mirrors' drain voltages (*Models*), so it predicts the sink above its nominal current at the fast hot corners and below it at `slow_cold_low`. A ratio of 8 was tried first in the present sizing: its design (follower 1107.6 µA) drew 2.990 mA at `fast_hot_high` after extraction, with 2.842 mA predicted, and ammeters on its branches there showed the model's sinks 4.4 % low and its switched current, the clock driver and bootstraps, 12 % low (`hois:compare:supply_current`).

**Bias mirror fingers.** With a ratio of 16 the p diode of a small design came out narrower than one sink finger: `small_100m` drew a 0.93 µm diode against sink fingers of 3.71 µm, its `quiescent_current` row fell to 0.56 at `slow_cold_low`, and the `sink_doubled` fault reached only 1.44 and went uncaught (`make signoff-sizes`, 2026-12-23). A p device of this kit carries more current per drawn µm the narrower it is, so a narrow diode copies short. `benches/studies/mirror_fingers.sp` (`make study-devices`, 2026-12-23, on the schematic) holds one 4.775 µm sink finger at its diode's voltage, each diode at the sink's current density, and gives the finger's current over the width ratio:

| Diode | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` |
|---|---|---|---|---|---|---|---|
| 0.93 µm | 0.681 | 0.802 | 0.525 | 0.711 | 0.680 | 0.711 | 0.802 |
| 2.84 µm, the present design's diode finger | 0.926 | 0.990 | 0.853 | 0.973 | 0.888 | 0.973 | 0.990 |
| the shipped `bias` cell, four fingers of 2.84 µm | 0.897 | 0.950 | 0.840 | 0.947 | 0.801 | 0.993 | 0.997 |

The last row carries the n fold's drain voltage too. The mirror ratio is now the sink's finger count where that is less than 16 (`mirror_ratio`), so the diode is never narrower than one sink finger: `small_100m` and `slow_100m` mirror one finger, at ratios 4 and 8, and the present design keeps 16 and is drawn as before, byte for byte. Its diode fingers stay narrower than its sink's, so its sinks copy 0.80 to 0.99 of the width ratio, which the current model leaves out (`hois:miss:mirror_finger_width`); this is of the size of the model's error at `typical` and the cold corners (*Dynamic and stress benches*, Results).

**Feedthrough and the follower gain.** Once the range no longer bound the search, its closest trial widened the switch to 28.5 µm, whose extracted feedthrough was −50.42 dB at `fast_cold_high`, since the model counted no wiring. The sizing now counts the switch's wiring (`SWITCH_WIRING`), judges the feedthrough against an aim 2 dB inside its limit, and multiplies the range, the `dummy_removed` step and the feedthrough by the follower's gain, since their benches read the outputs.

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
