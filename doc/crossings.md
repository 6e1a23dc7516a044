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

Each cell gives the value and whether the row's limit is met. A row not met here is on the
project's pending list.


| Row | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| bias_startup | 1.341 % (rf_level=0), 0.2141 % (rf_level=1) | 0.6642 % (rf_level=0), 1.523 % (rf_level=1) | 1.902 % (rf_level=0), 0.3403 % (rf_level=1) | 0.2678 % (rf_level=0), 1.632 % (rf_level=1) |
| cmp_hold | 2.709 ns | 2.081 ns | 2.814 ns | 2.182 ns |
| conduction_angle | 82.27 deg (fin=9000000000.0) | 87.95 deg (fin=9000000000.0) | 81.06 deg (fin=9000000000.0) | 88.55 deg (fin=9000000000.0) |
| dac_step | 0.03238 LSB | 0.02374 LSB | 0.03307 LSB | 0.02011 LSB |
| driver_stability | 1.001 | 1.001 | 1.001 | 1.001 |
| h1_rejection | 34.46 dB (fin=9000000000.0) | 34.63 dB (fin=9000000000.0) | 33.38 dB (fin=9000000000.0) | 35.06 dB (fin=9000000000.0) |
| p3_center | 0.6872 dBm (fin=9000000000.0) | 0.09311 dBm (fin=9000000000.0) | -0.9199 dBm (fin=9000000000.0) | 1.418 dBm (fin=9000000000.0) |
| sense_ratio_error | 0.02755 % | 0.03208 % | 0.03295 % | 0.02687 % |
| supply_power | 36.86 mW (fin=9000000000.0) | 32 mW (fin=9000000000.0) | 28.4 mW (fin=9000000000.0) | 41.14 mW (fin=9000000000.0) |
| vce_max | 1.389 V (fin=9000000000.0) | 1.289 V (fin=9000000000.0) | 1.272 V (fin=9000000000.0) | 1.491 V (fin=9000000000.0) |

## Verdicts of the run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conduction_angle | at least 80, at most 90 | 81.056 | deg | ss_passives_bcs fin=9000000000.0 | 81.056 | 88.551 | met on the schematic |
| sense_ratio_error | at most 0.3 | 0.032952 | % | ss_passives_bcs | 0.026875 | 0.032952 | met |
| dac_step | at most 0.5 | 0.033072 | LSB | ss_passives_bcs | 0.020106 | 0.033072 | met on the schematic |
| cmp_hold | at least 1 | 2.081 | ns | fast_hot_low | 2.081 | 2.8142 | met |
| bias_startup | at most 10 | 1.9016 | % | ss_passives_bcs rf_level=0 | 0.2141 | 1.9016 | met on the schematic |
| driver_stability | at least 1 | 1.0006 |  | ff_passives_wcs | 1.0006 | 1.0012 | met on the schematic |
| p3_center | at least -2 | -0.91989 | dBm | ss_passives_bcs fin=9000000000.0 | -0.91989 | 1.4178 | met on the schematic |
| h1_rejection | at least 25 | 33.385 | dB | ss_passives_bcs fin=9000000000.0 | 33.385 | 35.063 | met on the schematic |
| vce_max | at most 1.6 | 1.491 | V | ff_passives_wcs fin=9000000000.0 | 1.2718 | 1.491 | met on the schematic |
| supply_power | at most 40 | 41.143 | mW | ff_passives_wcs fin=9000000000.0 | 28.403 | 41.143 | missed on the schematic |
