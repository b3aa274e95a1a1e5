# Device characterisation

The sizing takes its device constants from `kits/KIT.toml`, which is compiled into `hois` and which `hois characterise KIT` writes from ngspice runs on single devices at each signed-off corner of the kit. Every corner is one ngspice process, single-threaded, and the corners run at the same time. The process loads the kit's model library at the corner's process section, reads the capacitor and resistor parameter files of the corner's passives over it (`high` or `low`, nothing for `nom`), and sets the temperature and `vdd`. The measurements are six deck bodies in `benches/characterise/`, which a short header written by Hois includes together with the device sizes. Each body prints its figures as `name = value ...` lines, and Hois fits the constants from them.

The corners are the `[[corner]]` tables of the kit's locked limits (`signoff/track_hold_sky130.limits.toml` on SKY130), which are compiled into `hois` as well. Each table gives the process section, `vdd`, the temperature and the passives. On SKY130 `res` and `cap` must be equal, because one pair of parameter files moves both, and a corner without them takes the nominal passives. A limits file without a corner, a corner that lacks its name, process, `vdd` or temperature, or unequal `res` and `cap` stops `hois` with a message that names the corner. The sizing and `hois measure stress` take their corners from the same tables.

## Devices

Each MOS constant is measured on six devices at every corner, and the dummy's charge on one finger of a seventh.

| Device | Model | W (µm) | L (µm) | Used for |
|---|---|---|---|---|
| nfet, short | `sky130_fd_pr__nfet_01v8` | 2.5 | 0.15 | switch, dummy, bootstrap, clock driver |
| nfet, long | `sky130_fd_pr__nfet_01v8` | 5 | 0.2 | follower candidates |
| nfet, sink | `sky130_fd_pr__nfet_01v8` | 5 | 0.3 | the bias mirror's n input and fold |
| pfet, short | `sky130_fd_pr__pfet_01v8` | 2.5 | 0.15 | bootstrap, clock driver |
| pfet, long | `sky130_fd_pr__pfet_01v8` | 5 | 0.2 | follower candidates |
| pfet, sink | `sky130_fd_pr__pfet_01v8` | 5 | 0.3 | the current sink and the bias mirror's p diode |
| nfet, dummy | `sky130_fd_pr__nfet_01v8` | 10 | 0.15 | the held-off dummy's charge, one finger as drawn |

The bulk is at ground for the nfet and at `vdd` for the pfet, and voltages are magnitudes. Every diffusion is drawn as the end diffusion of a finger from the MOS generator, which extends max(diffusion extension, contact to gate + contact + contact enclosure) = 0.265 µm beyond the gate on SKY130. Each device therefore has AD = AS = W × 0.265 µm and PD = PS = 2 (W + 0.265 µm). The perimeter includes the gate edge because the SKY130 models use BSIM4 perimeter mode 1.

## Constants

Capacitances are taken from the current into a held terminal in `.ac` at 1 MHz with 1 V on the driven terminal.

| Constant | Unit | Method | Bias |
|---|---|---|---|
| `vth0` | V | model threshold (`vth` of the device in `.dc`) at zero source voltage | \|Vgs\| = vdd, \|Vds\| = 1 mV |
| `body`, `phi` | V^0.5, V | least-squares fit of vth = vth0 + body (√(phi + vsb) − √phi) to the thresholds at \|Vsb\| = 0, 0.2, 0.4, 0.6 and 0.8 V, with vth0 held at the zero-bias point and phi searched from 0.4 to 1.2 V | as `vth0` |
| `mu_cox` | A/V² | 2 (√I₂ − √I₁)² / (0.15 V)² · L/W from the drain currents I₁ and I₂ at \|Vgs\| = vth0 + 0.15 V and vth0 + 0.3 V | \|Vds\| = vdd/2, Vsb = 0 |
| `output_conductance` | 1/V | (I₃ − I₂) / (I₂ · 0.25 V), I₃ the drain current with the drain 0.25 V further from the source | \|Vgs\| = vth0 + 0.3 V, \|Vds\| = vdd/2 and vdd/2 + 0.25 V, Vsb = 0 |
| `cox` | F/µm² | gate capacitance with the gate driven, less 2 × `overlap` × W, over W × L | \|Vgs\| = vdd, Vds = 0 |
| `overlap` | F/µm | current into the held gate with the drain driven, over W | gate at the bulk level, source and drain 0.4 V reverse biased |
| `drain_source` | F/µm | current into the held source with the drain driven, over W | as `overlap` |
| `junction` | F/µm | current into the held bulk with the drain driven, over W | as `overlap` |
| `gamma` | | S_th / (4kT gm), with S_th the thermal drain current noise density | \|Vds\| = vdd/2, \|Vgs\| = vth0 + 0.2 V, Vsb = 0 |
| `flicker_exponent` | | slope of the model's own 1/f generator between 10 kHz and 100 kHz, so that the density falls as 1/f^exponent | as `gamma` |
| `flicker` | V²·µm² | (S(10 kHz) − S_th) / gm² × (10 kHz)^exponent × W × L, the gate-referred density at 1 Hz times the gate area | as `gamma` |
| `off_current` | A/µm | drain current over W, with gmin lowered to 1e-18 S | \|Vgs\| = 0, \|Vds\| = 0.4 V, \|Vsb\| = 0 |
| `ron_source`, `ron_width` | V, Ω·µm | 1 mV over the drain current, times W | \|Vgs\| = vdd, \|Vds\| = 1 mV, \|Vsb\| = 0 to 1 V in steps of 0.1 V |
| `dummy` | C/µm | charge drawn from the hold source by the dummy nfet (`meas integ` of its current from 0 to 1 ns), over W, as the gate rises from 0 to `gate_high` in 50 ps | source and drain on one source at the hold voltage, bulk at 0, `gate_high` 0.2 to 0.8 V and hold 0 to 1.2 V in steps of 0.1 V |
| `dummy` `gate` | C/µm | charge drawn from the gate source in the same runs, over W and over the thirteen hold voltages that share it | as above |
| `release` `channel_share`, `overlap` | ratio, F/µm | the charge per width that four fingers of the short nfet leave on 1 pF as the gate falls from the input plus vdd to ground in 50 ps, fed from 25 Ω, is (1 pF + junction) × step / W; share and overlap are fitted to q = share · L Cox (vdd − Vth(v)) + overlap (v + vdd) by least squares | input v = 0 to 1 V in steps of 0.1 V, every point within 3 % of the fit |
| `mim` `area`, `perimeter` | F/µm², F/µm | C = area · s² + perimeter · 4s solved for plates of 10 × 10 µm and 25 × 25 µm | 0 V bias |

The dummy charge is positive when the dummy takes charge from the hold node, which is the sign that cancels the charge an nfet switch releases at turn-off. It is measured on one 10 µm finger because the models make a narrow finger's charge follow the hold voltage up to three times as much (*Sizing*, Five corners). At the typical corner a dummy with `gate_high` 0.4 V and hold 0.3 V draws 0.198 fC/µm. Its gate draws 0.170 fC/µm at 0.2 V, of which the two overlaps of the short nfet (0.247 fF/µm each) account for 0.099 fC/µm, and the rest is gate-to-bulk charge under the channel, which is off. The sizing reads this gate charge for the divider that lifts the dummy gates (*Sizing*), and the pedestal bench's dummy gate level checks it (*Pedestal*).

The thermal density S_th is the drain current noise density less the model's own 1/f generator, which the noise analysis reports for each device. It is read at 1 MHz and must agree with the same figure at 10 MHz within 1 %. The total density is not used for S_th because the nfet flicker noise falls as f^−0.84, so at L = 0.15 µm it still adds several percent near 10 GHz, where the body-resistor network already raises the density.

The pfet models give an exponent of 1.0 and the nfet models 0.84. The sizing integrates the gate-referred density S(f) = flicker / (W L f^exponent) between its limits.

The off-state capacitances of the short devices at the 125 °C corners sit near the floor of the `.ac` measurement. Adding the 0.3 µm devices to the decks moved them by up to 65 % (pfet `overlap` at `fast_hot_low` from 5.75e-17 to 9.48e-17 F/µm, the two values trading places with `fast_hot_high`), with the threshold, square-law and noise constants unchanged and the release fit moved with them. The committed file is the run with every device in place.

The models give a drain-source capacitance of an off channel slightly below zero at most corners (down to −5.8 % of the overlap, pfet at L = 0.2 µm, `fast_hot_low`). The value is written with its sign, and the feedthrough prediction takes its magnitude. A value below −25 % of the overlap fails the run. An off current below 1e-18 A, the resolution of the lowered gmin across 0.4 V, reads as zero (pfet at L = 0.2 µm, `fast_cold_high` and `slow_cold_low`), and a negative one beyond it fails the run.

## Checks

A corner fails, and no file is written, when ngspice exits with an error status, when its log has a line reporting an error, an aborted or interrupted analysis, a missing vector or input, or a singular matrix, or when a figure is missing, printed twice, garbled, not a number, of the wrong length or of the wrong sign. The message names the kit, the corner and the figure. The fits fail when a threshold point lies more than 10 mV from the fitted curve, when the two thermal densities differ by more than 1 %, when the saturation deck's own threshold differs from the triode deck's by more than 0.1 mV, when the 1/f exponent falls outside 0.5 to 1.5, or when `cox`, `gamma` or `flicker` comes out not positive. ngspice writes its figures to `characterise.log` and its messages to `characterise.err`, and both are checked. The figures are read from the first alone, because a warning written between two blocks of buffered output splits a figure's line when both streams share one file.

Three tests hold the constants against single-device runs at other sizes, all at the typical corner. The on-resistance of a 7.5 µm nfet at 0.35 V, worked by hand from its current, is within 3 % of `ron_width`, and the capacitance of a 22.21 µm MIM square from its current at 1 MHz is within 2 % of the fitted area and perimeter. The gate noise of five devices by `.noise` from 10 kHz to 1 MHz (pfet 20/0.2, 20/0.3 and 40/0.15, nfet 20/0.2 and 10/0.15, at |Vgs| = vth0 + 0.15 V) is within 25 % of the fitted 1/f term plus the thermal term. The output conductance of the p sink device at `typical` is held against its two drain currents in the stored log by hand, and a drain current that falls as the drain rises fails the run.

## Command

```
make characterise
```

This runs `hois characterise sky130`, which writes `kits/sky130.toml` (the output file can be changed with `--out FILE`). The first line of the file names the command that generated it. `hois size` reads the new constants once `hois` is built again, which `make sky130` does first. Models are loaded from `$PDK_ROOT`, `/opt/pdk` where it is not set. The header, the deck bodies and the ngspice output of each corner are written to `build/characterise/sky130/CORNER/`. One run of `hois characterise sky130` for the seven SKY130 corners on an 8-core machine shared with other work took 13.2 s of wall time and 88 s of processor time (2026-12-23). ngspice is deterministic, so a repeated run gives the committed file exactly. The corners of the committed file must be those of the locked limits, which `tests/characterise.rs` checks, so a new copy of the limits that changes a corner is followed by `make characterise`.
