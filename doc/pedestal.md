# Pedestal

Each half of the track/hold samples through a bootstrapped NMOS switch onto its MIM hold capacitor. When the switch turns off, its channel and overlap charge land on the hold node as a step, the pedestal. A dummy NMOS with source and drain on the hold node, held below threshold, takes back the charge at its common-mode value with its overlap capacitance. Its gate rises from ground to a low level V_DH once the switch is off and falls when the next track phase starts. A cross device, another held-off NMOS on the hold node whose gate is the other half's lower boost plate, gives back a charge that follows the other half's input, which takes out the part of the step that follows this half's own (*Sizing*, Seven corners).

## Sampler

| Cell | Ports | Contents |
|---|---|---|
| `bootstrap` | `in`, `gate`, `bottom`, `track`, `trackb`, `late`, `vdd`, `vss` | boost MIM between `top` and `bottom`, the p devices `turn_on` and `charge_top` in an n-well on `top`, `release` (p), `start`, `input_side`, `charge_bottom`, and the `cascode` over `pull_down`; `bottom` leaves on the MIM's lower-plate tab |
| `slope_cancel` | `hold`, `cross`, `vss` | the cross device in fingers of at most 10 µm, source and drain on `hold`, gate on `cross`, in a tap ring on `vss` |
| `clock_driver` | `clk`, `track`, `trackb`, `late`, `dummy_gate`, `vdd`, `vss` | input inverter, the `track` and `trackb` drivers, four delay inverters, the nor that makes `late`, the dummy gate divider (`xcouple` from `late`, `xground` to `vss`) and its reset device |
| `sampler` | `in`, `hold`, `gate`, `plate`, `cross`, `track`, `trackb`, `late`, `dummy_gate`, `vdd`, `vss` | one half: `bootstrap`, `sampling_switch` (switch and dummy), `hold_capacitor` and `slope_cancel`; `plate` is the bootstrap's `bottom`, and `cross` comes from the other half's |

In track the boost capacitor sits between the input and the switch gate, so the gate-source voltage is the capacitor's charge, a fixed part of the supply whatever the input. In hold the `trackb` phase pulls the gate down through the cascode, whose gate is on `vdd`, so no device sees the boosted gate across it. The lower plate is taken to ground by `charge_bottom` only on the `late` phase. It sits at the input in track and at ground in hold, so it serves as the other half's cross gate: as the switch opens, the top plate is pulled to `vdd` and the lower plate falls by the input less a fixed part of the supply, and on `late` the rest of the way to ground. Were it taken down on `trackb`, the plate would be pulled down while `input_side` still joins it to the input, and the input would dip as the switch opens. An unkept check deck (the earlier design of a 10.2 µm switch, ideal clock phases, steps read on the hold nodes at the typical corner) gave a gate-source voltage of 0.87 of the supply, and a step difference over the range of 2.65 mV with `charge_bottom` on `trackb` against 1.17 mV with it on `late`.

The clock driver makes three phases from `clk` (high in track). `track` follows `clk` through two inverters and `trackb` is its inverse, from an inverter twice the size of the `track` driver. `late` is the nor of `track` and `track` delayed by four inverters, so it rises once the delay stages have followed `track` down and falls as soon as `track` rises. The last delay stage is the size of the input stage, so that the nor's gate-drain capacitance cannot pull its node past the rails (*Dynamic and stress benches*). It drives `charge_bottom` in both halves and the divider that lifts the dummy gates, shared by both halves so that their levels are equal.

V_DH is made without a resistor. The divider's coupling capacitor and its capacitor to ground, with the dummy gates' own capacitance, set V_DH as a fixed part of the supply, and the reset device holds the dummy gates at ground in track. The sizing takes the capacitor to ground as large as both dummies' gate capacitance and chooses the coupling capacitor for the typical level. The dummy's gate charge per width comes from the characterisation at each level, so V_DH at the other corners follows from the same divider.

## Bench

`benches/pedestal.sp` drives the `track_hold` top cell from DC inputs through the 25 Ω source resistors, with each output into the 200 fF load and the reference current from an ideal source. It reads the positive half's boosted gate and hold node and the shared dummy gate as nets of the top cell (`xdut.gatep`, `xdut.holdp`, `xdut.dummy_gate`). The common mode and the reference current come from `build/KIT/operating.spice`, written by `hois views` and included by the configuration's `[spice]` table.

An earlier form of the bench, on which the results below were run, drove two `sampler` halves and the `clock_driver`, with each hold node buffered by a follower stand-in (`build/KIT/follower_stand_in.spice`: the sized follower and sink as kit devices, fingers as a multiplier, and a diode of the sink fed by an ideal reference current).

The deck runs three transients, with the differential input at −vid/2, 0 and +vid/2 set by `alterparam`. Each is four clock periods long: three opening cycles, then the measured track-to-hold edge and its hold phase. It writes `pedestal_neg.txt`, `pedestal_zero.txt` and `pedestal_pos.txt` (time, `clk`, `outp`, `outn`), and signoff then runs `hois measure pedestal` on them as the bench's post command.

`hois measure pedestal` finds the last falling clock crossing that has a rising one after it, and requires three falling crossings before it. The step of one input is the differential output 10 ps before the rising crossing less the differential output 10 ps before the falling crossing.

| Figure | Meaning |
|---|---|
| `pedestal.diff_mv` | \|step\| at zero differential input, mV |
| `pedestal.range_mv` | largest \|step\| over the three inputs, mV |
| `pedestal.dummy_lag_ps` | least time over the three inputs from the switch gate falling to 0.3 V above its hold node to the dummy gate reaching 20 mV |
| `pedestal.dummy_level_mv` | dummy gate level near the end of the hold phase |
| `pedestal.switch_vgs_mv` | switch gate-source voltage of the positive half at the end of the last track phase, zero input |

`dummy_timing` is the project's own row on `dummy_lag_ps`, at least 0 ps, so that the dummy never starts to take charge while the switch still conducts.

## Results on the top cell

`signoff run signoff/track_hold_sky130.toml` on 2026-12-23 ran the bench at the seven corners of the locked limits on the extracted `track_hold` of the current design (switch 17.76 µm in 8 fingers with its hold side drawn quiet, dummy 187.8 µm in 20 fingers, cross device 8.71 µm, boost capacitor 543.4 fF, hold capacitor 0.4 pF, divider 79.8 fF and 319.3 fF, *Sizing*).

| Figure | `typical` | `slow_hot_low` | `fast_cold_high` | `fast_hot_low` | `slow_cold_low` | `fast_hot_high` | `slow_hot_high` | Limit |
|---|---|---|---|---|---|---|---|---|
| `pedestal.diff_mv` | 0.0743 | 0.0453 | 0.1074 | 0.0579 | 0.0553 | 0.0904 | 0.0721 | ≤ 2 |
| `pedestal.range_mv` | 0.949 | 0.528 | 0.963 | 0.595 | 1.198 | 0.117 | 0.251 | ≤ 2 |
| predicted | 0.413 | 0.014 | 0.302 | 0.236 | 0.651 | 0.362 | 0.705 | |
| `pedestal.dummy_lag_ps` | 235.1 | 428.9 | 158.9 | 241.3 | 455.1 | 158.8 | 255.9 | ≥ 0 |
| `pedestal.dummy_level_mv` | 168.7 | 121.9 | 182.5 | 139.2 | 110.7 | 178.0 | 185.0 | |
| predicted | 199.9 | 182.0 | 217.4 | 178.7 | 180.6 | 218.7 | 222.8 | |
| `pedestal.switch_vgs_mv` | 1571 | 1415 | 1701 | 1384 | 1417 | 1683 | 1739 | |

The bench reads the fourth track-to-hold edge. At `slow_hot_high` the step is still growing there, so its `range_mv` is not the settled step.

Over 30 mismatch samples at `typical`, `diff_mv` lies between 0.002 and 0.203 mV. The `dummy_removed` fault, the negative half built without its dummy, gives `diff_mv` of 26.1 to 42.1 mV over the seven corners against 27.9 to 37.0 mV predicted. The step at zero input is 0.045 to 0.107 mV without mismatch, where it was zero: the two plate tracks lie at different places in the channel, so the halves' cross devices see unequal coupling. The range now sits where the cross device leaves it: highest at `slow_cold_low`, where the dummy's slope is least and the device takes a little more than the switch adds, and lowest at `fast_hot_high`. It is 0.25 to 0.66 mV off its prediction, outside the bound of ±(0.3 mV + 30 %) at `typical`, `slow_hot_low`, `fast_cold_high` and `slow_cold_low` (`hois:compare:pedestal_range`). The dummy gate level is 16 to 39 % below the prediction, most at the slow corners. The `dummy_gate` net runs across the block in the channel over the row and adds to the divider's lower side; whether the level also falls short of settling at the slow corners was not run here, and the clock-phase repair's figure is to hold it.

With the two new corners the range of the earlier design reached 2.481 mV at `fast_hot_low` (ff, 1.62 V, 125 °C). Its positive half, held at 0.08 V, stepped −0.26 mV and its negative half, at 0.48 V, −2.74 mV: the switch left 18.0 and 20.3 mV on the two hold nodes, and the dummy took back 17.7 and 16.8 mV, more at the low hold voltage, where its 2.47 µm fingers took charge that followed the hold voltage. The dummy is now drawn in fingers of up to 10 µm, whose charge follows the hold voltage about a third as much at that corner (*Sizing*, Five corners), and the range there is 1.790 mV. The `dummy_lag_ps` figures are shorter than before because the delay stages are larger (*Dynamic and stress benches*).

At three corners, before the clock driver's `trackb` and last delay stages were enlarged, the run of the earlier design gave `range_mv` of 1.239, 1.506 and 1.229 mV, `dummy_lag_ps` of 176.8, 358.6 and 105.5 ps and `switch_vgs_mv` of 1517, 1376 and 1625 mV. The switch gate-source voltage rose by 3 to 5 %. The faster `trackb` releases the pull-down sooner at the start of track, while the turn-on device is already charging the gate, which is the likely cause; the two stage changes were not run apart. The larger last delay stage delays `late`, which lengthens the dummy lag.

## Earlier results

The runs below were made at commit 90dd435, on the earlier bench of two `sampler` halves with follower stand-ins, and on the design of `make sky130` (switch 11.91 µm, dummy 118.8 µm, boost capacitor 365.1 fF, input-side device 7.16 µm, hold capacitor 0.4 pF, divider 50.7 fF and 202.7 fF), with these commands:

```
make sky130
signoff sim signoff/track_hold_sky130.toml pedestal --samples 0 --schematic
signoff sim signoff/track_hold_sky130.toml pedestal --samples 0
make study-pedestal SIM=--schematic
make study-pedestal
signoff sim signoff/track_hold_sky130.toml pedestal --corner typical
```

At that commit `make study-pedestal` copied the benches, the configuration and the built views into `build/studies/one_dummy_idle/`, applied a patch to the bench that held the negative half's dummy gate at ground, and ran the same bench there. An idle dummy takes back no charge, as a removed one would, but keeps its capacitance on the hold node, and the divider then lifts only one dummy, so the other one rises to a higher level. Its rows fail by design, so the command ends with signoff's failure status.

The study now runs on the top cell. `make study-pedestal` copies the crate, the benches, the configuration and the built views into the same folder, applies `benches/studies/one_dummy_idle.patch` (a deliberate test bug that ties the negative half's dummy gate to `vss` in the `track_hold` netlist), rebuilds `hois` there and writes the views again, then runs the bench on the schematic. The patch leaves the layout alone, so the study has no extracted run. On the current design one run of `make study-pedestal` on 2026-12-21 gave a `diff_mv` of 25.89, 23.31 and 27.48 mV at `typical`, `slow_hot_low` and `fast_cold_high`, against 25.6 to 33.1 mV predicted for the `dummy_removed` step. Its rows fail by design, so the command ends with signoff's failure status. On the first design, before the follower was drawn, one run of the target's steps at `typical` gave 22.40 mV, against 22.26 mV on the earlier bench.

| Figure | Netlist | `typical` | `slow_hot_low` | `fast_cold_high` | Limit |
|---|---|---|---|---|---|
| `pedestal.diff_mv` | schematic, extracted | 0 | 0 | 0 | ≤ 2 |
| `pedestal.range_mv` | schematic | 1.319 | 1.619 | 1.315 | ≤ 2 |
| | extracted | 1.147 | 1.368 | 1.173 | ≤ 2 |
| | predicted | 1.504 | 1.710 | 1.640 | |
| `pedestal.diff_mv`, one dummy idle | schematic | 22.26 | 19.66 | 23.96 | > 2 |
| | extracted | 20.31 | 17.46 | 22.27 | > 2 |
| `pedestal.dummy_removed_mv` | predicted | 22.48 | 19.91 | 25.51 | ≥ 3 |
| `pedestal.dummy_lag_ps` | schematic | 97.5 | 160.4 | 67.4 | ≥ 0 |
| | extracted | 271.8 | 429.1 | 189.1 | ≥ 0 |
| `pedestal.dummy_level_mv` | schematic | 195.9 | 185.4 | 197.0 | |
| | extracted | 183.9 | 169.7 | 186.5 | |
| | predicted | 200.1 | 182.0 | 217.9 | |
| `pedestal.switch_vgs_mv` | schematic | 1618 | 1469 | 1753 | |
| | extracted | 1564 | 1412 | 1696 | |
| | predicted | 1595 | 1435 | 1754 | |

Over 30 mismatch samples at `typical` on the extracted cells, `diff_mv` lies between 0.0089 and 0.165 mV, against 2 mV.

The two halves are identical without mismatch, so the step at zero input cancels exactly. The predictions are the sizing's, from `build/sky130/predicted.toml`, and every predicted range and `dummy_removed` step is within the plan's bound of ±(0.3 mV + 30 %) of the runs on both netlists. The predicted figures are steps of the hold node, while the bench measures after the follower stand-in, whose gain is about 0.87. The extracted gate-source voltage of the switch is 2 to 3 % below the prediction. The extracted dummy gate level is 7 to 14 % below the prediction, because the wiring of the `dummy_gate` net adds to the divider's lower side, which the sizing does not count. The dummy timing lag grows in extraction because the wiring slows the delay stages more than the switch's turn-off, and the dummy stays clear of the switch at every corner. The per-side step at the common mode is not cancelled exactly. A copy of the bench that also wrote the hold nodes gave about −0.5, +1.3 and −3.8 mV on the extracted cells at the three corners, which the differential figures do not see.

A first extracted run, of the design sized with `BOOT_PARASITIC` at 0.5 and a boost capacitor of 210.6 fF, gave `range_mv` of 0.792, 1.107 and 0.675 mV, outside the bound at `typical` and `fast_cold_high`, and a switch gate-source voltage 8 % below the model's. The model's bootstrap parasitic was then taken from that extraction (*Sizing*), which brought the gate-source voltage within 1 to 2 % and the figures within the bound. The input-side and `charge_bottom` devices were then doubled for the device voltages below, which added load on the gate and left the gate-source voltage 2 to 3 % below the model.

## Device voltages

The bootstrap keeps every settled voltage across a device within the supply: the cascode takes the boosted gate's excess over the supply off the pull-down, the turn-on device's gate follows the lower plate in track, and the boosted plate's p devices sit in a well on that plate. Edges add brief excursions. An unkept copy of the bench that wrote every bootstrap node, on the schematic over the three cycles after the first, gave these largest \|Vgs\|, \|Vgd\| or \|Vds\| over the corner's supply.

| Device | `typical` | `slow_hot_low` | `fast_cold_high` |
|---|---|---|---|
| `release` | 1.073 | 1.073 | 1.062 |
| `pull_down` | 1.050 | 1.052 | 1.045 |
| `turn_on` | 1.048 | 1.050 | 1.043 |
| `start` | 1.046 | 1.047 | 1.041 |
| `cascode` | 1.029 | 1.037 | 1.024 |
| `charge_top` | 1.024 | 1.027 | 1.017 |
| `charge_bottom` | 1.011 | 1.012 | 1.011 |
| switch | 0.911 | 0.926 | 0.894 |

At the start of track the lower plate dips below ground while the turn-on device shares the boost charge with the gate, and `turn`, which follows the plate, takes `release` past the supply. With the input-side and `charge_bottom` devices at 0.3 and 0.2 of the switch width the dip gave 1.12 on `release`. At twice those widths it gives 1.07. The other excursions are edges of `track` and `trackb` coupled past the rails, about 90 mV at `typical`. These figures were taken before the `stress` bench existed and stood as a listed miss against the supply itself. The project's `device_stress` row allows 1.1, and the `stress` bench now holds every device of the extracted block to it at each corner (*Dynamic and stress benches*).

## Time

One pedestal run of the extracted `track_hold` at `typical`, three transients and the SKY130 model loading included, took 21.8 s of wall time, and 24.2 s pinned to one core (`taskset -c 0`), against the budget of 25 s (*CI budget*). On the earlier bench of two extracted `sampler` halves with follower stand-ins it took 7.4 s and 8.9 s. The measurement adds under 0.01 s.
