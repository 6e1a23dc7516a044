# Crossings

These runs hold each block's shortest bench at the crossings of the specification's
ranges that the three sign-off corners leave out. They are not part of CI. This page is
written by `scripts/crossings_table.py` from the values of one run of `make crossings`
(`signoff sim runs/crossings.toml`, schematic blocks not drawn, drawn blocks extracted).

| Corner | Process | Supply | Temperature | Resistors and MIMs | HBT |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs | bcs |
| ss_passives_bcs | ss | 1.14 V | -40 C | bcs | wcs |
| ff_passives_wcs | ff | 1.26 V | 85 C | wcs | bcs |
| typical_hot_low | tt | 1.14 V | 85 C | typical | typical |
| slow_hot_low | ss | 1.14 V | 85 C | wcs | wcs |

Each cell gives the value and whether the row's limit is met. A row not met here is on the
project's pending list.


| Row | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs | typical_hot_low | slow_hot_low |
|---|---|---|---|---|---|---|
| bias_startup | 0.3865 % (rf_level=0), 0.5489 % (rf_level=1) | 0.827 % (rf_level=0), 1.286 % (rf_level=1) | 1.409 % (rf_level=0), 0.06587 % (rf_level=1) | 0.2497 % (rf_level=0), 1.608 % (rf_level=1) | 0.757 % (rf_level=0), 0.9038 % (rf_level=1) | 1.032 % (rf_level=0), 0.2224 % (rf_level=1) |
| cmp_hold | 3.407 ns | 2.628 ns | 3.691 ns | 2.644 ns | 3.197 ns | 3.824 ns |
| conduction_angle | 81.45 deg (fin=9000000000.0) | 89.51 deg (fin=9000000000.0) | 81.47 deg (fin=9000000000.0) | 89.07 deg (fin=9000000000.0) | 90.87 deg (fin=9000000000.0) | 92.83 deg (fin=9000000000.0) |
| dac_step | 0.03238 LSB | 0.02374 LSB | 0.03307 LSB | 0.02011 LSB | 0.03035 LSB | 0.04091 LSB |
| driver_stability | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 |
| h1_rejection | 37.37 dB (fin=8000000000.0), 34.01 dB (fin=9000000000.0), 34.39 dB (fin=10000000000.0) | 37.56 dB (fin=8000000000.0), 33.91 dB (fin=9000000000.0), 31.73 dB (fin=10000000000.0) | 36.47 dB (fin=8000000000.0), 32.85 dB (fin=9000000000.0), 30.89 dB (fin=10000000000.0) | 38.36 dB (fin=8000000000.0), 34.51 dB (fin=9000000000.0), 35.3 dB (fin=10000000000.0) | 36.68 dB (fin=8000000000.0), 32.77 dB (fin=9000000000.0), 31.88 dB (fin=10000000000.0) | 35.35 dB (fin=8000000000.0), 32.05 dB (fin=9000000000.0), 32.27 dB (fin=10000000000.0) |
| p3_band_edges | 0.8772 dBm (fin=8000000000.0), 3.568 dBm (fin=10000000000.0) | 0.09018 dBm (fin=8000000000.0), 0.07383 dBm (fin=10000000000.0) | -0.6348 dBm (fin=8000000000.0), -0.5818 dBm (fin=10000000000.0) | 1.644 dBm (fin=8000000000.0), 4.815 dBm (fin=10000000000.0) | -1.729 dBm (fin=8000000000.0), -0.7157 dBm (fin=10000000000.0) | -4.164 dBm (fin=8000000000.0), -1.414 dBm (fin=10000000000.0) |
| p3_center | 0.481 dBm (fin=9000000000.0) | -0.6038 dBm (fin=9000000000.0) | -1.277 dBm (fin=9000000000.0) | 0.9361 dBm (fin=9000000000.0) | -2.63 dBm (fin=9000000000.0) | -4.42 dBm (fin=9000000000.0) |
| sense_ratio_error | 0.02755 % | 0.03208 % | 0.03295 % | 0.02687 % | 0.02937 % | 0.02703 % |
| supply_power | 36.62 mW (fin=9000000000.0) | 31.44 mW (fin=9000000000.0) | 28.29 mW (fin=9000000000.0) | 40.03 mW (fin=9000000000.0) | 28.97 mW (fin=9000000000.0) | 26.18 mW (fin=9000000000.0) |
| vce_max | 1.426 V (fin=8000000000.0), 1.385 V (fin=9000000000.0), 1.495 V (fin=10000000000.0) | 1.348 V (fin=8000000000.0), 1.276 V (fin=9000000000.0), 1.268 V (fin=10000000000.0) | 1.33 V (fin=8000000000.0), 1.265 V (fin=9000000000.0), 1.258 V (fin=10000000000.0) | 1.441 V (fin=8000000000.0), 1.392 V (fin=9000000000.0), 1.533 V (fin=10000000000.0) | 1.281 V (fin=8000000000.0), 1.232 V (fin=9000000000.0), 1.263 V (fin=10000000000.0) | 1.23 V (fin=8000000000.0), 1.21 V (fin=9000000000.0), 1.272 V (fin=10000000000.0) |

## Verdicts of the run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conduction_angle | at least 80, at most 90 | 92.827 | deg | slow_hot_low fin=9000000000.0 | 81.451 | 92.827 | missed on the schematic |
| sense_ratio_error | at most 0.3 | 0.032952 | % | ss_passives_bcs | 0.026875 | 0.032952 | met |
| dac_step | at most 0.5 | 0.040913 | LSB | slow_hot_low | 0.020106 | 0.040913 | met on the schematic |
| cmp_hold | at least 1 | 2.6279 | ns | fast_hot_low | 2.6279 | 3.8245 | met |
| bias_startup | at most 10 | 1.6084 | % | ff_passives_wcs rf_level=1 | 0.065869 | 1.6084 | met on the schematic |
| driver_stability | at least 1 | 1.0011 |  | ff_passives_wcs | 1.0011 | 1.0012 | met |
| p3_center | at least -2 | -4.42 | dBm | slow_hot_low fin=9000000000.0 | -4.42 | 0.93614 | missed on the schematic |
| p3_band_edges | at least -5 | -4.1636 | dBm | slow_hot_low fin=8000000000.0 | -4.1636 | 4.8151 | met on the schematic |
| h1_rejection | at least 25 | 30.889 | dB | ss_passives_bcs fin=10000000000.0 | 30.889 | 38.363 | met on the schematic |
| vce_max | at most 1.6 | 1.5328 | V | ff_passives_wcs fin=10000000000.0 | 1.2096 | 1.5328 | met on the schematic |
| supply_power | at most 40 | 40.027 | mW | ff_passives_wcs fin=9000000000.0 | 26.178 | 40.027 | missed on the schematic |
