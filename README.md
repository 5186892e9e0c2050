# Capacitive-feedback TIA for IHP SG13G2

This IP is a low-noise transimpedance amplifier for the receiver of an optical time-domain reflectometer. It converts the photocurrent of a 0.4 to 1.0 pF photodiode into a voltage for a 0.5 pF ADC input, with two ranges of 10 kOhm and 100 kOhm chosen by a static pin. It runs from one supply of 1.14 to 1.26 V on IHP SG13G2, with sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only. The transimpedance is set by a capacitor ratio and one resistor, so the feedback network adds almost no noise: the schematic reads 0.57 to 0.78 pA/rtHz over 1 to 40 MHz in the 100 kOhm range over the corners, against a limit of 2.5 pA/rtHz.

The circuit is the capacitive-feedback TIA with a PMOS-transistor bias for its source follower (A. Romanova, "Design of Transimpedance Amplifiers for Broadband Time-Domain Optical Reflectometer Systems", doctoral dissertation, sections 2.2 to 2.5), carried from 1.8 V to 1.2 V. Every block is transistor level. The DC servo has a track and an acquire mode and a latched start-up, and both signal paths are sized for their full-scale swing. On the schematic, both transimpedances, both bandwidths, the noise, the 10 kOhm step, the pulse figure and every loop margin are met at all five locked corners, and the DC servo stays in track mode once it has acquired. The rows still open are listed in `signoff/pending`. Layout, the model and the datasheet come next.

## Block diagram

```
                 +-------------- tia_bias (iref 20 uA in) --------------+
                 | bias_bleed   bias_vd     bias_source(_cascode)  bias_buffer
                 v              v           v                       v
 photodiode -> in --+-> tia_core ---- vd --CC--> tia_follower ---- vo ----> tia_buffer --> out (0.5 pF)
                    |   M1, regulated M4,         M2a (10 kOhm)       R2        PMOS follower
                    |   bleed, R1, Ccomp,         M2b + RSb (100 kOhm)
                    |   two-mode DC servo,        M22A/M22 gate bias,
                    |   ready latch               start-up short
                    |                                |vsa  |vsb
                    +------------ tia_feedback <-----+-----+
                                  C2a/C1a, C2b/C1b
```

The loop holds `in` near AC ground, so the photocurrent flows through C2 of the selected path, C1 carries C1/C2 times as much, and both currents return through the follower into R2. The 10 kOhm path is compensated by Ccomp at `vd`. The 100 kOhm path places its capacitors behind RSb, whose pole with C1b is dominant. The range pin only switches the follower sources at `vdd` and Ccomp's switch at `vss`, so no switch sits in a signal path or at the input. A servo in the core holds `vd` at `bias_vd` and sinks the DC photocurrent, from zero to 1 uA, through Mdc. It acquires fast after power-up, an overload or a range change, and then tracks slowly so that it stays out of the signal band. Once it has acquired, it stays in track mode. Its track-mode null lies within about 11 mV of `bias_vd` at every corner, well inside the window that it leaves only at 74 to 126 mV, and the change to track mode is made slowly enough that it moves no current into Mdc. The follower gate is held through a start-up short until the servo has settled and the `ready` latch is set.

## Results

Figures come from the schematic (no block is drawn yet), from the `signoff run signoff/tia.toml` inside `.ci/run` on a fresh clone of this release, at the locked corners. "Worst" is the worst value over the corners or samples that the row covers, and "no value" counts the runs whose measurement refused a broken run (an amplifier off its operating point), which fail the row. Rows marked pending stand in `signoff/pending` with their reason. The project's own rows follow the locked ones. Overshoot and settling use a 0.5 uA photocurrent step with a 1 ns edge. Settling is the time from the step until the output stays within 1 % of the step around its mean 50 to 60 ns after the step, read to 70 ns after the step. At the ss corners the output still rises slowly after that, through the follower sources' output resistance that also gives the open `ripple_10k` and `lf_peak_10k` rows, so a final value read later gives a longer time.

| Row | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| zt_10k | 79 to 81 dBOhm | 79.94 | 79.02 | fast_cold | schematic | met |
| zt_100k | 99 to 101 dBOhm | 100.05 | 100.88 | slow_hot | schematic | met |
| bw_10k | at least 150 MHz | 222.9 | 184.2 | slow_hot | schematic | met |
| bw_100k | at least 40 MHz | 75.6 | 62.0 | slow_hot | schematic | met |
| ripple_10k | at most 1 dB | 0.68 | 1.15 | slow_cold | schematic | pending |
| ripple_100k | at most 1 dB | 0.74 | 0.91 | slow_cold | schematic | met |
| noise_100k | at most 2.5 pA/rtHz | 0.65 | 0.79 | fast_hot | schematic | met |
| overshoot_10k | at most 10 % | 7.0 (0.4 pF) | 8.2 | fast_hot, 0.4 pF | schematic | met |
| settling_10k | at most 20 ns | 8.5 (0.4 pF) | 16.0 | slow_cold, 1.0 pF | schematic | met |
| linearity_10k | at most 1 % | not run there | fails: more than 1 % off a fitted sine (run outside CI); the CI deck gives no value | slow_cold | schematic | pending |
| linearity_100k | at most 1 % | not run there | no valid figure yet: the deck feeds the sine's peak as DC through power-up | slow_cold | schematic | pending |
| power | at most 10 mW | 2.86 | 2.86 | typical | schematic | met |
| function_typical | at most 1 dB | 0.14 | 0.14 | typical | schematic | met |
| function | at most 1 dB | 0.14 | 0.96 | slow_hot | schematic | met |
| stability_10k | at least 45 deg | 60.4 (0.4 pF) | 59.3 | fast_hot, 0.4 pF | schematic | met |
| stability_100k | at least 45 deg | 64.9 (0.4 pF) | 63.5 | fast_hot, 0.4 pF | schematic | met |
| stability_servo | at least 45 deg | 81.5 (1 nA) | 78.9 | slow_cold, 1 uA | schematic | met |
| model_noise | at most 1.5 dB | no model yet | | | none | pending |
| zt_10k_mismatch | 79 to 81 dBOhm | 79.86 to 80.03 | 79.86 | 16 samples | schematic | met |
| zt_100k_mismatch | 99 to 101 dBOhm | 99.93 to 100.17 | 100.17 | 16 samples | schematic | met |
| bw_10k_stretch | at least 250 MHz | 222.9 | 184.2 | slow_hot | schematic | stretch, missed |
| output_dc_sigma | at most 20 mV | 9.9 mV | 9.9 mV | 16 samples | schematic | stretch, met |
| lf_peak_10k | at most 1 dB | 0.61 | 6.62 | slow_cold | schematic | pending |
| lf_peak_100k | at most 1 dB | 0.70 | 0.80 | fast_cold | schematic | met |
| stability_servo_10k | at least 45 deg | 82.1 (1 nA) | 79.5 | slow_cold, 1 uA | schematic | met |
| dcstep_recovery | at most 50 us | 79 | 99 | slow_hot | schematic | pending |
| overload_recovery | at most 20 us | 149 (10 kOhm), 67 (100 kOhm) | not back within 1 dB in the run (150 us) | slow_cold, slow_hot, 100 kOhm | schematic | pending |
| overload_input_high | in at most VDD + 0.3 V | 1.77 V at 10 kOhm | 1.73 V (limit 1.44 V) | slow_cold, 10 kOhm | schematic | pending |
| overload_input_low | in at least -0.3 V | 0.46 V | 0.41 V | fast_hot, 10 kOhm | schematic | met |
| startup | at most 100 us | not settled in the 300 us run | not settled | every corner | schematic | pending |
| startup_mismatch | at most 100 us | not settled | not settled | 16 samples | schematic | pending |
| servo_hold | vd within 50 mV of bias_vd | 6.5 mV (10 kOhm), 10.9 mV (100 kOhm) | 13.5 mV | slow_hot, 100 kOhm | schematic | met |
| servo_hold_exits | no exit from track mode | 0 | 0 | every corner, both ranges | schematic | met |
| servo_hold_mismatch | vd within 50 mV of bias_vd | 6.2 to 21.3 mV | 21.3 mV | sample 7 of 8, 100 kOhm | schematic | met |
| servo_hold_exits_mismatch | no exit from track mode | 0 | 0 | 8 samples in each range | schematic | met |

The DC servo acquires `vd` at every corner and then holds track mode (the `hold` rows), so the AC, step, pulse, loop and noise rows hold over the corners. Among the rows that stay open, three causes stand out: a broad low-frequency peak at the ss corners in the 10 kOhm range (6.6 dB at slow_cold and 5.1 dB at slow_hot between 1 and 30 kHz), set by the follower sources' output resistance; nodes that still drift by more than 1 mV after the start-up short opens; and the linearity decks, which feed the sine's peak as DC through the power-up, so their runs at slow_cold give no value. With that source corrected (a run outside CI) the amplifier keeps its operating point there and `linearity_10k` fails; `linearity_100k` has no valid figure until the deck is corrected. `doc/design_notes.rst` ("Corners on the schematic") gives the detail. The recovery rows and the level of `in` under overload stand in `signoff/pending` with their figures. The op benches take their operating point from 300 us of power-up transient, because ngspice's operating-point search does not find the servo's run state. The signoff report notes this for each of them. `doc/design_notes.rst` records each design failure, and `doc/design_review.rst` maps every fault of the plan's reviews to its fix and result.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `in` | input | photodiode anode, photocurrent flows into the pin |
| `out` | output | transimpedance output, 0.65 V DC at typical, drives 0.5 pF |
| `iref` | input | 20 uA reference current, sunk by the IP |
| `high_gain` | input | static 1.2 V CMOS level, high selects 100 kOhm and low 10 kOhm |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |

Between the blocks, the core passes `ready` to the follower, which keeps the follower's pseudo-resistor shorted until `vd` sits inside its window. The bias block reports `bias_good` once the bleed line has come up, for the `ready` latch of the rebuilt servo. The core regulates its own cascode, so there is no `bias_cascode` line. `bias_source` and `bias_source_cascode` are generated at the follower's own current density.

## Getting started

You need these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every locked corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in `signoff/pending`. |
| ngspice 45 with the OSDI models | the simulator behind every bench |
| IHP SG13G2 under `$PDK_ROOT` | device models (`ihp-sg13g2`) |
| Python 3 with pip | the measurement module, the gm/ID tables and the tests |

Two commands do all the set-up on a fresh machine. The first runs the main bench, the pulse bench at typical from power-up through a range change, and prints the transimpedance of both ranges (`zt10k_dbohm`, `zt100k_dbohm`). The second is the project's test command, which CI runs.

```
make main
make check
```

`make check` installs the Python packages, builds the gm/ID tables, runs pytest on the measurement module and then `signoff run signoff/tia.toml`. It fails on SIGNOFF FAIL. While designing, `make sim BENCH=ac10k CORNER=typical` runs one bench at one corner, and `python3 tools/gmid.py --show nmos 0.2 12` prints a gm/ID table point at typical, slow_cold and fast_cold. `make crossings` runs `signoff/crossings.toml`, the `ac10k`, `ac100k`, `dc` and `loop10k` benches at the crossings of the specification's ranges (ss with low-resistance passives at -20 C, ff at 1.14 V and 85 C, ss at 1.26 V and -20 C, tt at -20 C and at 85 C). It is a sweep outside CI, and its results are recorded in `doc/design_review.rst`.

A whole `.ci/run` took 1679 s (about 28 minutes) on an 8-core machine in a fresh clone with the lock beside it, with no other simulation running. Most of it is the power-up transients of 300 us that every op bench and the transient benches start with, and the 1.5 ms runs of `hold`.

## Project layout

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file, and `tia.spice` that connects them |
| `benches/` | ngspice decks, the photodiode model, the open-loop wiring that the loop benches share (`tia_open_vd.spice`, `tia_open_gate.spice`), the power-up step control (`power_up.spice`) and `measure.py` |
| `tools/` | `gmid.py`, the gm/ID table builder |
| `signoff/` | `tia.toml`, the locked `tia.limits.toml`, `crossings.toml` for the crossings sweep, and `pending` |
| `tests/` | pytest for the measurement module, own inputs in `tests/cases/`, the planted circuit fault in `tests/faults/` |
| `doc/` | design notes and the design review |
