# Review runs

The runs below answer the review items that need a whole-circuit simulation outside CI
(R1, R10, C4 and E2 of `doc/design_review.rst`), and the Monte Carlo of calibration. This page
is written by `scripts/review_table.py` from the run folders in `build/`, so edit the script,
not the page. A section whose runs are not in `build/` is kept as the page holds it. Every
run is at tt without mismatch unless a sample or a corner is named. The drawn blocks are
extracted as in the main configuration, except the core of the area-step runs.

## Drive sweep (R1)

The harmonics bench ran with the source at 1 dB below, at and 1 dB above 0 dBm available (rf_level 0.891, 1 and 1.122). Each half's DC current is its drop from vcc to ct_a or ct_b over the window, divided by rsense (50.08 ohm at tt). The change of P3 is taken against 0 dB at the same input frequency, and vb_core is the servo's output, averaged over the window.

| fin | Input | P3 | P3 change | H1 rejection | H2 rejection | Half a | Half b | Servo error | vb_core | Supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 GHz | -1 dB | 0.32 dBm | -0.52 dB | 37.5 dB | 75.5 dB | 3.022 mA | 3.013 mA | 0.21 % | 0.547 V | 31.7 mW |
| 8 GHz | +0 dB | 0.84 dBm | 0.00 dB | 38.0 dB | 73.7 dB | 3.027 mA | 3.018 mA | 0.39 % | 0.510 V | 32.1 mW |
| 8 GHz | +1 dB | 1.30 dBm | 0.46 dB | 38.4 dB | 75.8 dB | 3.033 mA | 3.025 mA | 0.61 % | 0.469 V | 32.6 mW |
| 9 GHz | -1 dB | -0.43 dBm | -0.52 dB | 33.8 dB | 65.0 dB | 3.022 mA | 3.013 mA | 0.22 % | 0.539 V | 33.2 mW |
| 9 GHz | +0 dB | 0.09 dBm | 0.00 dB | 34.3 dB | 65.8 dB | 3.028 mA | 3.020 mA | 0.42 % | 0.502 V | 33.8 mW |
| 9 GHz | +1 dB | 0.55 dBm | 0.46 dB | 34.7 dB | 66.4 dB | 3.034 mA | 3.026 mA | 0.65 % | 0.459 V | 34.4 mW |
| 10 GHz | -1 dB | 2.33 dBm | -0.54 dB | 33.9 dB | 60.3 dB | 3.022 mA | 3.013 mA | 0.24 % | 0.534 V | 38.4 mW |
| 10 GHz | +0 dB | 2.87 dBm | 0.00 dB | 34.4 dB | 61.4 dB | 3.029 mA | 3.018 mA | 0.45 % | 0.496 V | 39.6 mW |
| 10 GHz | +1 dB | 3.35 dBm | 0.48 dB | 34.8 dB | 62.0 dB | 3.035 mA | 3.025 mA | 0.66 % | 0.452 V | 40.7 mW |

The highest supply power is 40.7 mW, at 10 GHz with the input at +1 dB, against the 40 mW of supply_power.

With 1 dB less drive P3 moves by at most 0.54 dB, against under 1 dB that the review expects with the servo.

Made by `make drive_sweep`, 6.3 minutes of wall time and 11 CPU-minutes.

## Area step (R10)

The core is simulated from its schematic, a copy in `build/area_step_cells` in which the emitter area (Nx) of every device of half a is scaled by area_a, so it lacks the extracted core's wiring capacitance. Each run is one calibration. The bases are compared at fin over 36 periods at code 16 before enable (66 ns) and after done (188 ns). Ratio is base a over base b, and skew is the phase of base a against base b less 180 degrees. The drop difference is taken over 5 ns from 60 and 188 ns, so it is negative when half a draws less current. The run without a step is the reference for the copy itself.

| fin | Area step | Base a | Base b | Ratio at code 16 | Skew at code 16 | Drop a minus b at code 16 | End code | Ratio after trim | Skew after trim | Drop a minus b after trim | H2 rejection at code 16 | H2 rejection after trim | P3 after trim |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 9 GHz | +0 % | 378.1 mV | 377.9 mV | 0.0031 dB | 0.027 deg | 0.36 mV | 16 | 0.0036 dB | 0.029 deg | 0.37 mV | 63.7 dB | 65.7 dB | -1.37 dBm |
| 8 GHz | +5 % | 366.9 mV | 370.5 mV | -0.0860 dB | -0.149 deg | -5.27 mV | 18 | -0.0955 dB | -0.061 deg | 0.72 mV | 49.8 dB | 70.8 dB | -0.05 dBm |
| 9 GHz | +5 % | 376.5 mV | 380.2 mV | -0.0865 dB | -0.149 deg | -5.07 mV | 18 | -0.0948 dB | -0.071 deg | 0.73 mV | 42.2 dB | 59.7 dB | -1.29 dBm |
| 10 GHz | +5 % | 384.5 mV | 388.4 mV | -0.0866 dB | -0.143 deg | -4.31 mV | 17 | -0.0900 dB | -0.106 deg | -1.41 mV | 40.2 dB | 49.5 dB | 0.45 dBm |

Scaled linearly to a 1 sigma mismatch of 7 %, the imbalance between the bases is below. The review budget is 1 % of amplitude and 0.5 degree of phase. Without the step the copy reads +0.0031 dB and +0.027 degree at 9 GHz, and that is not subtracted.

| fin | Amplitude at 7 % | Skew at 7 % |
|---|---|---|
| 8 GHz | -1.379 % | -0.209 deg |
| 9 GHz | -1.388 % | -0.208 deg |
| 10 GHz | -1.390 % | -0.200 deg |

With the step, H2 after trim is at least 49.5 dB below H3, against the 30 dB that the review asks for. P3 is read here on the schematic core, so compare it with the reference run and not with the drive sweep.

The step runs were made by `make area_step`, 7.7 minutes of wall time and 11 CPU-minutes.

The reference run was made by `make area_step`, 3.9 minutes of wall time and 4 CPU-minutes.

## Second calibration (C4)

benches/recalibration.sp raises enable at 60 ns, lowers it at 182 ns after the first done, and raises it again at 210 ns, so it is low across the single clk edge at 201 ns. The second search starts on the edge at 241 ns. H2 is read over 36 periods of 9 GHz at 66 ns (code 16), 188 ns and 348 ns. Both fixed-seed mismatch samples are run, because sign-off draws them together, and the review asks for sample 1.

| Sample | First code | Second code | Change | done and cmp_en rises between | H2 rejection at code 16 | After the first | After the second |
|---|---|---|---|---|---|---|---|
| 1 | 17 | 17 | 0 LSB | 1 and 1 | 53.4 dB | 53.7 dB | 53.7 dB |
| 2 | 20 | 20 | 0 LSB | 1 and 1 | 37.5 dB | 63.9 dB | 64.0 dB |

Made by `make second_calibration`, 7.0 minutes of wall time and 14 CPU-minutes.

## LO after the supply at 10 GHz (E2)

benches/lo_late.sp ramps the supply with the LO off and starts a 10 GHz LO at 60 ns. The collector peak is the highest of the core's and the driver's collectors over the whole run, and the settling time runs from the LO's start until the mean half current stays within 1 % of its level over the last 10 ns. CI runs the same bench at 8 GHz, where the peak is highest.

| Corner | Highest collector | Settled after the LO | Peak half current | Current error |
|---|---|---|---|---|
| tt | 1.385 V | 31.4 ns | 17.90 mA | 0.48 % |
| slow_cold | 1.435 V | 45.0 ns | 17.31 mA | 0.61 % |
| fast_hot | 1.415 V | 38.5 ns | 18.81 mA | 2.61 % |

Made by `make lo_late_10g`, 6.3 minutes of wall time and 6 CPU-minutes.

## H2 against the trim code

The harmonics bench ran with the code loaded through test_load during power-up at 9 GHz, on the nominal circuit, so the H2 null sits at the code where the halves balance. Unlike the harmonics bench the controller is out of reset here, so the comparator is clocked (cmp_en high) through the window. The drop difference is ct_b above ct_a over the window, so it is positive when half a draws more. The figures are also in `build/h2_vs_code/h2_vs_code.csv`.

| Code | H2 rejection | P3 | H1 rejection | Drop a minus drop b |
|---|---|---|---|---|
| 8 | 31.3 dB | 0.14 dBm | 34.3 dB | -22.87 mV |
| 12 | 37.5 dB | 0.14 dBm | 34.3 dB | -11.13 mV |
| 14 | 44.0 dB | 0.14 dBm | 34.3 dB | -5.27 mV |
| 15 | 51.0 dB | 0.13 dBm | 34.3 dB | -2.32 mV |
| 16 | 65.8 dB | 0.14 dBm | 34.3 dB | 0.42 mV |
| 17 | 47.9 dB | 0.13 dBm | 34.3 dB | 3.36 mV |
| 18 | 42.6 dB | 0.14 dBm | 34.3 dB | 6.26 mV |
| 20 | 36.8 dB | 0.14 dBm | 34.3 dB | 12.19 mV |
| 24 | 31.0 dB | 0.14 dBm | 34.3 dB | 23.80 mV |

Made by `make h2_vs_code`, 6.1 minutes of wall time and 11 CPU-minutes.

## Monte Carlo of calibration

The calibration bench ran at slow_cold with a 10 GHz input on 16 mismatch draws, sign-off's samples 70001 to 70016 (seed 7), none of which is a fixed sample of CI. H2 rejection is how far H2 lies below H3 at the output, read over 36 input periods at code 16 before enable (66 ns) and after done (188 ns).

| Sample | H2 rejection at code 16 | H2 rejection after calibration | End code |
|---|---|---|---|
| 70001 | 35.1 dB | 41.9 dB | 19 |
| 70002 | 37.6 dB | 41.8 dB | 18 |
| 70003 | 54.3 dB | 53.6 dB | 16 |
| 70004 | 56.8 dB | 57.2 dB | 16 |
| 70005 | 47.5 dB | 45.8 dB | 17 |
| 70006 | 35.8 dB | 44.7 dB | 14 |
| 70007 | 34.9 dB | 39.9 dB | 13 |
| 70008 | 43.8 dB | 46.7 dB | 15 |
| 70009 | 49.0 dB | 49.1 dB | 16 |
| 70010 | 37.4 dB | 45.6 dB | 14 |
| 70011 | 60.9 dB | 61.6 dB | 16 |
| 70012 | 44.7 dB | 52.1 dB | 15 |
| 70013 | 44.5 dB | 46.9 dB | 17 |
| 70014 | 29.8 dB | 36.0 dB | 12 |
| 70015 | 53.1 dB | 53.1 dB | 16 |
| 70016 | 39.0 dB | 43.4 dB | 14 |

| Over the draws | At code 16 | After calibration |
|---|---|---|
| Median | 44.2 dB | 46.2 dB |
| Under 30 dB | 1 of 16 | 0 of 16 |
| Under 40 dB | 7 of 16 | 2 of 16 |

Made on commit a8475bb by `make monte_carlo MC_DRAWS=16`, 19.2 minutes of wall time and 79 CPU-minutes.
