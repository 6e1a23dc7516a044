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
| bias_startup | 1.341 % (rf_level=0), 0.1812 % (rf_level=1) | 0.6642 % (rf_level=0), 1.439 % (rf_level=1) | 1.902 % (rf_level=0), 0.4038 % (rf_level=1) | 0.2678 % (rf_level=0), 1.573 % (rf_level=1) |
| cmp_hold | 2.709 ns | 2.081 ns | 2.814 ns | 2.182 ns |
| conduction_angle | 83.82 deg (fin=9000000000.0) | 89.42 deg (fin=9000000000.0) | 82.52 deg (fin=9000000000.0) | 90.16 deg (fin=9000000000.0) |
| dac_step | 0.03238 LSB | 0.02374 LSB | 0.03307 LSB | 0.02011 LSB |
| driver_stability | 1.001 | 1.001 | 1 | 1 |
| h1_rejection | 34.62 dB (fin=9000000000.0) | 35.01 dB (fin=9000000000.0) | 33.6 dB (fin=9000000000.0) | 35.36 dB (fin=9000000000.0) |
| p3_center | 0.8147 dBm (fin=9000000000.0) | 0.4332 dBm (fin=9000000000.0) | -0.7598 dBm (fin=9000000000.0) | 1.696 dBm (fin=9000000000.0) |
| sense_ratio_error | 0.02755 % | 0.03208 % | 0.03295 % | 0.02687 % |
| supply_power | 37.08 mW (fin=9000000000.0) | 32.3 mW (fin=9000000000.0) | 28.51 mW (fin=9000000000.0) | 41.68 mW (fin=9000000000.0) |
| vce_max | 1.39 V (fin=9000000000.0) | 1.294 V (fin=9000000000.0) | 1.274 V (fin=9000000000.0) | 1.48 V (fin=9000000000.0) |

## Verdicts of the run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conduction_angle | at least 80, at most 90 | 90.162 | deg | ff_passives_wcs fin=9000000000.0 | 82.525 | 90.162 | missed on the schematic |
| sense_ratio_error | at most 0.3 | 0.032952 | % | ss_passives_bcs | 0.026875 | 0.032952 | met |
| dac_step | at most 0.5 | 0.033072 | LSB | ss_passives_bcs | 0.020106 | 0.033072 | met on the schematic |
| cmp_hold | at least 1 | 2.081 | ns | fast_hot_low | 2.081 | 2.8142 | met |
| bias_startup | at most 10 | 1.9016 | % | ss_passives_bcs rf_level=0 | 0.18122 | 1.9016 | met on the schematic |
| driver_stability | at least 1 | 0.99999 |  | ss_passives_bcs | 0.99999 | 1.0012 | missed on the schematic |
| p3_center | at least -2 | -0.75978 | dBm | ss_passives_bcs fin=9000000000.0 | -0.75978 | 1.6959 | met on the schematic |
| h1_rejection | at least 25 | 33.597 | dB | ss_passives_bcs fin=9000000000.0 | 33.597 | 35.359 | met on the schematic |
| vce_max | at most 1.6 | 1.4801 | V | ff_passives_wcs fin=9000000000.0 | 1.2739 | 1.4801 | met on the schematic |
| supply_power | at most 40 | 41.685 | mW | ff_passives_wcs fin=9000000000.0 | 28.513 | 41.685 | missed on the schematic |
