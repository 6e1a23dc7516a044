# Review runs

The runs below answer the review items that need a whole-circuit simulation outside CI
(R1, R10 and C4 of `doc/design_review.rst`). This page is written by
`scripts/review_table.py` from the run folders in `build/`, so edit the script, not the
page. Every run is at tt without mismatch unless a sample is named. The drawn blocks are
extracted as in the main configuration, except the core of the area-step runs.

## Drive sweep (R1)

The harmonics bench ran with the source at 1 dB below, at and 1 dB above 0 dBm available (rf_level 0.891, 1 and 1.122). Each half's DC current is its drop from vcc to ct_a or ct_b over the window, divided by rsense (50.08 ohm at tt). The change of P3 is taken against 0 dB at the same input frequency, and vb_core is the servo's output, averaged over the window.

| fin | Input | P3 | P3 change | H1 rejection | H2 rejection | Half a | Half b | Servo error | vb_core | Supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 GHz | -1 dB | 0.83 dBm | -0.54 dB | 38.1 dB | 77.5 dB | 3.021 mA | 3.015 mA | 0.22 % | 0.551 V | 32.1 mW |
| 8 GHz | +0 dB | 1.36 dBm | 0.00 dB | 38.6 dB | 79.2 dB | 3.026 mA | 3.020 mA | 0.40 % | 0.515 V | 32.6 mW |
| 8 GHz | +1 dB | 1.84 dBm | 0.48 dB | 39.0 dB | 77.0 dB | 3.032 mA | 3.026 mA | 0.61 % | 0.474 V | 33.1 mW |
| 9 GHz | -1 dB | -0.46 dBm | -0.55 dB | 33.8 dB | 67.8 dB | 3.021 mA | 3.014 mA | 0.23 % | 0.548 V | 33.2 mW |
| 9 GHz | +0 dB | 0.09 dBm | 0.00 dB | 34.3 dB | 67.9 dB | 3.026 mA | 3.020 mA | 0.41 % | 0.511 V | 33.8 mW |
| 9 GHz | +1 dB | 0.59 dBm | 0.50 dB | 34.8 dB | 68.4 dB | 3.033 mA | 3.026 mA | 0.60 % | 0.470 V | 34.4 mW |
| 10 GHz | -1 dB | 1.98 dBm | -0.55 dB | 33.6 dB | 62.8 dB | 3.020 mA | 3.013 mA | 0.21 % | 0.547 V | 37.7 mW |
| 10 GHz | +0 dB | 2.53 dBm | 0.00 dB | 34.1 dB | 62.8 dB | 3.026 mA | 3.019 mA | 0.42 % | 0.511 V | 38.8 mW |
| 10 GHz | +1 dB | 3.03 dBm | 0.50 dB | 34.5 dB | 63.0 dB | 3.032 mA | 3.025 mA | 0.62 % | 0.469 V | 39.9 mW |

The highest supply power is 39.9 mW, at 10 GHz with the input at +1 dB, against the 40 mW of supply_power.

With 1 dB less drive P3 moves by at most 0.55 dB, against under 1 dB that the review expects with the servo.

Made by `make drive_sweep`, 18.1 minutes of wall time and 30 CPU-minutes.

## Area step (R10)

The core is simulated from its schematic, a copy in `build/area_step_cells` in which the emitter area (Nx) of every device of half a is scaled by area_a, so it lacks the extracted core's wiring capacitance. Each run is one calibration. The bases are compared at fin over 36 periods at code 16 before enable (66 ns) and after done (188 ns). Ratio is base a over base b, and skew is the phase of base a against base b less 180 degrees. The drop difference is taken over 5 ns from 60 and 188 ns, so it is negative when half a draws less current. The run without a step is the reference for the copy itself.

| fin | Area step | Base a | Base b | Ratio at code 16 | Skew at code 16 | Drop a minus b at code 16 | End code | Ratio after trim | Skew after trim | Drop a minus b after trim | H2 rejection at code 16 | H2 rejection after trim | P3 after trim |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 9 GHz | +0 % | 368.7 mV | 368.6 mV | 0.0020 dB | 0.014 deg | 0.25 mV | 16 | 0.0029 dB | 0.017 deg | 0.25 mV | 66.3 dB | 70.4 dB | -1.12 dBm |
| 8 GHz | +5 % | 362.8 mV | 365.1 mV | -0.0553 dB | -0.087 deg | -1.32 mV | 16 | -0.0544 dB | -0.084 deg | -1.29 mV | 60.9 dB | 59.2 dB | 0.58 dBm |
| 9 GHz | +5 % | 367.6 mV | 369.8 mV | -0.0535 dB | -0.092 deg | -0.67 mV | 16 | -0.0527 dB | -0.088 deg | -0.67 mV | 54.3 dB | 53.7 dB | -1.07 dBm |
| 10 GHz | +5 % | 370.4 mV | 372.7 mV | -0.0519 dB | -0.092 deg | 1.08 mV | 16 | -0.0512 dB | -0.087 deg | 1.08 mV | 45.0 dB | 45.0 dB | 0.14 dBm |

Scaled linearly to a 1 sigma mismatch of 7 %, the imbalance between the bases is below. The review budget is 1 % of amplitude and 0.5 degree of phase. Without the step the copy reads +0.0020 dB and +0.014 degree at 9 GHz, and that is not subtracted.

| fin | Amplitude at 7 % | Skew at 7 % |
|---|---|---|
| 8 GHz | -0.888 % | -0.122 deg |
| 9 GHz | -0.860 % | -0.128 deg |
| 10 GHz | -0.834 % | -0.128 deg |

With the step, H2 after trim is at least 45.0 dB below H3, against the 30 dB that the review asks for. P3 is read here on the schematic core, so compare it with the reference run and not with the drive sweep.

The step runs were made by `make area_step`, 18.6 minutes of wall time and 27 CPU-minutes.

The reference run was made by `make area_step`, 8.4 minutes of wall time and 8 CPU-minutes.

## Second calibration (C4)

benches/recalibration.sp raises enable at 60 ns, lowers it at 182 ns after the first done, and raises it again at 210 ns, so it is low across the single clk edge at 201 ns. The second search starts on the edge at 241 ns. H2 is read over 36 periods of 9 GHz at 66 ns (code 16), 188 ns and 348 ns. Both fixed-seed mismatch samples are run, because sign-off draws them together, and the review asks for sample 1.

| Sample | First code | Second code | Change | done and cmp_en rises between | H2 rejection at code 16 | After the first | After the second |
|---|---|---|---|---|---|---|---|
| 1 | 16 | 16 | 0 LSB | 1 and 1 | 62.6 dB | 61.7 dB | 62.0 dB |
| 2 | 16 | 16 | 0 LSB | 1 and 1 | 55.0 dB | 53.7 dB | 53.6 dB |

Made by `make second_calibration`, 20.2 minutes of wall time and 36 CPU-minutes.

## H2 against the trim code

The harmonics bench ran with the code loaded through test_load during power-up at 9 GHz, on the nominal circuit, so the H2 null sits at the code where the halves balance. Unlike the harmonics bench the controller is out of reset here, so the comparator is clocked (cmp_en high) through the window. The drop difference is ct_b above ct_a over the window, so it is positive when half a draws more. The figures are also in `build/h2_vs_code/h2_vs_code.csv`.

| Code | H2 rejection | P3 | H1 rejection | Drop a minus drop b |
|---|---|---|---|---|
| 8 | 30.1 dB | 0.15 dBm | 34.3 dB | -25.36 mV |
| 12 | 36.2 dB | 0.15 dBm | 34.3 dB | -12.51 mV |
| 14 | 42.5 dB | 0.15 dBm | 34.3 dB | -6.04 mV |
| 15 | 49.1 dB | 0.14 dBm | 34.3 dB | -2.81 mV |
| 16 | 68.4 dB | 0.15 dBm | 34.3 dB | 0.32 mV |
| 17 | 47.1 dB | 0.14 dBm | 34.3 dB | 3.52 mV |
| 18 | 41.5 dB | 0.15 dBm | 34.3 dB | 6.74 mV |
| 20 | 35.8 dB | 0.15 dBm | 34.3 dB | 13.18 mV |
| 24 | 29.9 dB | 0.15 dBm | 34.3 dB | 25.99 mV |

Made by `make h2_vs_code`, 13.8 minutes of wall time and 24 CPU-minutes.
