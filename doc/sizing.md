# Sizing

Hois sizes one half of the track/hold from the specification in `specs/track_hold_250m.toml` and the device constants in `kits/KIT.toml`. The other half is its mirror image. The sizing works at the kit's three signed-off corners, and every step judges the quantity it sizes at the corner where it is worst. It always returns its best design. It refuses only a specification or a constants file that cannot be read, a kit it does not know, or constants written for another kit.

```
hois size specs/track_hold_250m.toml --kit sky130 [--constants FILE] [--out DIR]
```

The command prints each step with its numbers and writes `design.toml` and `predicted.toml` into `DIR` (`build/KIT` by default). `make sky130` runs it and then builds the views from `build/sky130/design.toml`. Both files name the command in their first line.

## Steps

| Step | Sets | Corner |
|---|---|---|
| 1. Headroom | follower type and length, input common mode | every corner |
| 2. Search | hold capacitor, own output capacitor, switch pole, follower overdrive | every corner |
| 3. Noise budget | three terms of the output noise | every corner, worst taken |
| 4. Bandwidth split | switch and follower poles by the exact two-pole condition | `slow_hot_low` |
| 5. Switch | switch width, boost capacitor | `slow_hot_low` |
| 6. Pedestal | dummy gate level V_DH and dummy width | `typical` for the width, every corner for V_DH |
| 7. Feedthrough | cancellation devices or none | `typical` |
| 8. Follower | follower and sink widths, follower current, reference current | `slow_hot_low` |
| 9. Current | mean supply current | every corner |

**Headroom.** For each follower type (P with its body on its source, N with its body on ground) and each characterised length (0.15 and 0.5 µm), the common mode is stepped in 5 mV from 0 to the lowest supply. A common mode is in the window when every condition below holds with 50 mV of margin at every corner, over the whole swing of ±0.2 V on each side. The widest window is taken, at its middle. Where no type has a window, the common mode of least shortfall is taken and the shortfall is a predicted miss.

| Condition | Test |
|---|---|
| input above ground | lowest input ≥ 0 |
| input below the supply | highest input ≤ vdd |
| switch in triode with its overdrive | 8/9 · vdd − Vth(highest input) ≥ 0.3 V |
| dummy below threshold | V_DH − lowest input ≤ Vth(lowest input), V_DH the lowest characterised level |
| sink in saturation | 0.2 V across the sink at the highest output (P) or lowest output (N) |
| follower in saturation | its overdrive across the follower at the extreme output |

The follower is assumed at 0.15 V of overdrive here. Once it is sized, the headroom is worked again with its own overdrive and written to the predictions.

**Search.** Each trial fixes the hold capacitor (0.4 to 1.8 pF in 0.1 pF), the own output capacitor (0 to 2 pF in 0.1 pF), the switch pole (1.1 to 4 times the bandwidth aim, 16 steps), the follower overdrive (0.15, 0.1 and 0.07 V) and the bandwidth aim (1.00, 1.02 and 1.05 times 1.1 GHz). The follower pole follows from the exact two-pole condition. The switch width, boost capacitor, follower, sink and dummy are then found together in twelve passes, since each loads the nodes the others see. Every trial is drawn on the grid and judged as drawn. A trial is met when, at every corner, each figure is within its aim.

| Figure | Aim |
|---|---|
| bandwidth | ≥ 1.0 GHz × 1.10 |
| noise | ≤ 250 µV / 1.10 |
| pedestal range | ≤ 2 mV / 1.15 |
| `dummy_removed` step | ≥ 1.5 × 2 mV |
| supply current | ≤ 3 mA / 1.10 |

The met trial of least supply current is taken. Where none is met, the trial whose worst figure falls least short of its aim is taken, and the step says which figure and by how much.

## Models

| Quantity | Model |
|---|---|
| switch gate-source voltage | vdd · C_B / (C_B + 1.5 C_gate), C_gate = W (L Cox + 2 C_ov), C_B = 8 · 1.5 C_gate |
| switch on-resistance | `ron_width` at the hold voltage over W, times (vdd − Vth) / (Vgs − Vth) |
| hold node | C_H + switch diffusion and overlap + 2 × dummy diffusion and overlap + follower gate load |
| output node | load + own capacitor + follower drain diffusion + follower n-well for a P follower (its drawn area per width, from twenty fingers in their tap ring, times 0.12 fF/µm², the extraction rules' value) + sink diffusion and overlap |
| switch charge on the hold node | k W L Cox · max(0, Vgs − Vth(V_hold)) + W C_ov,r (V_hold + Vgs), k and C_ov,r from the characterised release |
| dummy charge | W_dummy × `dummy` charge per width at V_DH and the hold voltage |
| step of one half | (dummy charge − switch charge) / hold node |
| pedestal range | worst \|step(V_cm + v/2) − step(V_cm − v/2)\| over v = −0.4, 0 and +0.4 V |
| `dummy_removed` step | \|step without the dummy − step with it\| at the common mode |
| follower transconductance | √(2 µCox W/L I), at most I / (1.3 kT/q) |
| noise of one side | kT/C_hold · R_on/(R_on + 25 Ω) + γ(1 + g_m,sink/g_m) kT/C_out + 1/f of follower and sink from 10 kHz to the follower pole |
| feedthrough | \|W C_ds\| / (hold node + \|W C_ds\|) |
| supply current | 2 I + I/4 per mirror branch (two for a P follower) + f_s · vdd · 2 (3 C_gate + 2 W_dummy C_ov V_DH / vdd), the clock driver and bootstrap gates taken as much again as the switch gate |
| droop | W `off_current` × hold time / hold node |
| settling | exp(−track time / Σ 1/(2π f_pole)) |
| slew | I / C_out / (2π · 99.6 MHz), at least the 0.2 V swing |

The switch charge counts the hold-side overlap over the whole fall of the gate, because the gate falls faster than the channel can hand back the overlap charge taken while it still conducts. The channel share k and the overlap C_ov,r are fitted at each corner to the charge that a 10 µm switch leaves on 1 pF as its gate falls from the input plus vdd to ground in 50 ps (*Device characterisation*). On SKY130 they come out at 0.56 to 0.57 and 0.25 to 0.29 fF/µm. With half the channel and the off-state overlap instead, the model read the study's steps 11 % low. The dummy width makes the step of one half zero at the common mode at the typical corner. V_DH is the highest characterised level at which the dummy charges at the lowest and highest hold voltage differ by at most 0.2 mV × C_H at every corner and the dummy stays below threshold at the lowest hold voltage.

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
| `BOOT_PARASITIC` | 0.5 | bootstrap devices on the switch gate, as a part of the switch gate, until the bootstrap is drawn |
| `BOOST_RATIO` | 8 | boost capacitor over all it drives |
| `SWITCH_OVERDRIVE` | 0.3 V | least switch overdrive at the top of the swing |
| `HEADROOM_MARGIN` | 50 mV | region margin of every device |
| `SINK_OVERDRIVE` | 0.2 V | sink overdrive at `slow_hot_low` |
| `SLEW_FACTOR` | 4 | follower current over the peak current of the full-scale tone into the output |
| `MIRROR_RATIO` | 4 | follower current over reference current |
| `DUMMY_SPREAD` | 0.1 | dummy charge spread over the swing, as a part of the pedestal limit |
| `DUMMY_REMOVED_FACTOR` | 1.5 | how far the `dummy_removed` step must clear the pedestal limit |
| `FEEDTHROUGH_GUARD` | 6 dB | a feedthrough closer than this to its limit adds cancellation devices |

## Predictions

`predicted.toml` holds a table for each corner with the figures under the names signoff reports them (`track.bw_ghz`, `noise.out_uv`, `pedestal.diff_mv`, `pedestal.range_mv`, `feedthrough.ft_db`, `dynamic.idd_ma`) and the sizing's own (`noise.switch_uv`, `noise.thermal_uv`, `noise.flicker_uv`, `pedestal.dummy_removed_mv`, `slew.swing_v`, `settling.error_ppm`, `droop.hold_uv`, `headroom.margin_mv`). A `[[miss]]` table follows for each predicted figure outside the specification's limit, for a `dummy_removed` step below 3 mV, a slew swing below 0.2 V and negative headroom. Rows over mismatch samples and stretch rows are not predicted. The differential pedestal at zero input is predicted as zero, because the halves are identical without mismatch.

## SKY130

One run of `make sky130` from this commit gave the design and figures below.

| Part | Size |
|---|---|
| follower | P, 410 µm by 0.15 µm in 82 fingers, body on its source, 887.2 µA |
| sink | P, 516.36 µm by 0.5 µm in 104 fingers |
| input common mode | 0.33 V (window 0.255 to 0.405 V) |
| switch | 10.2 µm by 0.15 µm in 6 fingers |
| dummy | 101.85 µm by 0.15 µm in 42 fingers, gate from 0 to 0.2 V |
| hold capacitor | 0.4 pF |
| boost capacitor | 181.1 fF |
| own output capacitor | none |
| reference current | 221.8 µA |
| feedthrough cancellation | none |

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | Limit |
|---|---|---|---|---|
| `track.bw_ghz` | 1.584 | 1.097 | 2.044 | ≥ 1.0 |
| `noise.out_uv` | 190.6 | 214.2 | 192.5 | ≤ 250 |
| `pedestal.range_mv` | 1.450 | 1.811 | 1.554 | ≤ 2 |
| `pedestal.dummy_removed_mv` | 21.41 | 20.30 | 22.79 | ≥ 3 |
| `feedthrough.ft_db` | −107.0 | −83.7 | −127.0 | ≤ −50 |
| `dynamic.idd_ma` | 2.265 | 2.260 | 2.270 | ≤ 3 |
| `headroom.margin_mv` | 80 | 75.3 | 80 | ≥ 0 |

No figure is predicted outside its limit. No trial of the search meets every aim. Pedestal range and bandwidth trade against each other through the switch width over the hold capacitance, and the design taken has a pedestal range at `slow_hot_low` 4.2 % above its 1.74 mV aim.

The predicted feedthrough counts only the off switch's drain-source capacitance, which the models give close to zero and of either sign, so it reads −84 to −127 dB. Coupling between the input and hold wiring is not in it, and the prediction is listed as a miss until extraction gives it.
