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
| `bias` | the n input diode and the n fold device of equal size side by side in one ring on `vss`, and the p diode above them, a quarter of the sink width, so each sink carries four times the reference current |

The bias folds the reference current because the follower sinks are p devices and `ibias` is sunk by the block. The fold branch is counted in the predicted supply current as a second mirror branch.

## Floorplan

The halves are mirror images about the vertical centre line. From each side edge inward lie the sampler (switch and dummy on top, bootstrap under them, hold capacitor inward of both), then the follower, then six risers, then the centre column with the bias mirror at the bottom and the clock driver above it. A fourth-metal strap joins each hold capacitor's top plate to its follower's gate.

A channel of third-metal tracks under the row carries `track`, `trackb`, `late`, `vdd`, `vss` and `bias`, reached by second-metal stubs from the sampler's bottom pins, the follower's and bias's bottom pins and the risers beside the clock driver. A channel of fourth-metal tracks over the row carries `dummy_gate` and `vdd`, reached by third-metal stubs. The outputs and `ibias` run straight down on second metal to the bottom edge, and `clk` straight up on third metal to the top edge. No wire of another net passes over or under a MIM plate, which `tests/top.rs` checks on the shipped design and on one with an output capacitor.

On the shipped design the block is 182.5 µm by 58.1 µm, the follower cell 20.95 µm by 21.1 µm and the bias cell 4.5 µm by 17.8 µm.

## Results

`signoff run signoff/track_hold_sky130.toml` on 2026-12-22, on the design of `make sky130` (*Sizing*), gave the figures below on the extracted netlist. DRC, LVS, extraction and LEF pass on every drawn cell, `track_hold` included (438 devices and 8 ports match).

| Row | `typical` | `slow_hot_low` | `fast_cold_high` | Limit |
|---|---|---|---|---|
| `track.bw_ghz` | 1.801 | 1.205 | 2.637 | ≥ 1.0 GHz |
| `noise.out_uv` | 156.1 | 185.4 | 137.9 | ≤ 250 µV |
| `dynamic.sfdr_dbc` | 74.16 | 72.85 | 76.30 | ≥ 55 dBc |
| `dynamic.sndr_db` (stretch) | 62.77 | 60.90 | 64.41 | ≥ 56 dB |
| `dynamic.idd_ma` | 2.424 | 2.429 | 2.821 | ≤ 3 mA |
| `pedestal.diff_mv` | 0.0001 | 0.0001 | 0.0002 | ≤ 2 mV |
| `pedestal.range_mv` | 1.345 | 1.693 | 1.228 | ≤ 2 mV |
| `feedthrough.ft_db` | −50.17 | −50.56 | −50.09 | ≤ −50 dB |
| `stress.vmax_ratio` | 1.070 | 1.078 | 1.061 | ≤ 1.1 |
| `pedestal.dummy_lag_ps` | 257.8 | 437.8 | 179.4 | ≥ 0 ps |

Over 30 mismatch samples at `typical`, `pedestal.diff_mv` lies between 0.0025 and 0.177 mV. Over 10 samples, `feedthrough.ft_db` lies between −50.19 and −50.16 dB.

| Fault | Caught by | Figure |
|---|---|---|
| `switch_width_quarter` | `spec:bandwidth` | 0.450 GHz at `slow_hot_low`, two corners of three outside |
| `dummy_removed` | `spec:pedestal` | 22.8 to 30.8 mV, every corner outside |
| `cascode_removed` | `spec:device_stress` | 1.119 to 1.216, every corner outside |

Feedthrough meets its limit by 0.09 dB at `fast_cold_high`. It is set by 2.8 fF of coupling from input to hold node inside the extracted sampling switch, between its interleaved source and drain fingers. That coupling grows with the switch width and the hold node with the capacitance, and both are set by the switch pole, so a larger hold capacitor does not move it. The plan's `feedthrough_cancel` devices are the remedy, and the sizing leaves them out because its prediction does not count this wiring (`hois:miss:feedthrough_prediction`).

The first design, sized before the follower was drawn, measured 0.828 GHz at `slow_hot_low` after extraction, which led to the wiring and transconductance changes of *Sizing*.
