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
| bias_startup | 0.2382 % (rf_level=0), 0.2221 % (rf_level=1) | 0.6576 % (rf_level=0), 1.494 % (rf_level=1) | 1.885 % (rf_level=0), 0.3606 % (rf_level=1) | 0.2689 % (rf_level=0), 1.611 % (rf_level=1) |
| cmp_hold | 2.709 ns | 2.081 ns | 2.814 ns | 2.182 ns |
| conduction_angle | 81.45 deg (fin=9000000000.0) | 89.51 deg (fin=9000000000.0) | 81.47 deg (fin=9000000000.0) | 89.07 deg (fin=9000000000.0) |
| dac_step | 0.03238 LSB | 0.02374 LSB | 0.03307 LSB | 0.02011 LSB |
| driver_stability | 1.001 | 1.001 | 1.001 | 1.001 |
| h1_rejection | 34.79 dB (fin=9000000000.0) | 34.67 dB (fin=9000000000.0) | 33.67 dB (fin=9000000000.0) | 35.16 dB (fin=9000000000.0) |
| p3_center | 1.006 dBm (fin=9000000000.0) | 0.09838 dBm (fin=9000000000.0) | -0.6727 dBm (fin=9000000000.0) | 1.536 dBm (fin=9000000000.0) |
| sense_ratio_error | 0.02755 % | 0.03208 % | 0.03295 % | 0.02687 % |
| supply_power | 37.42 mW (fin=9000000000.0) | 32.02 mW (fin=9000000000.0) | 28.58 mW (fin=9000000000.0) | 41.36 mW (fin=9000000000.0) |
| vce_max | 1.393 V (fin=9000000000.0) | 1.288 V (fin=9000000000.0) | 1.276 V (fin=9000000000.0) | 1.4 V (fin=9000000000.0) |

## Verdicts of the run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conduction_angle | at least 80, at most 90 | 89.514 | deg | fast_hot_low fin=9000000000.0 | 81.451 | 89.514 | met on the schematic |
| sense_ratio_error | at most 0.3 | 0.032952 | % | ss_passives_bcs | 0.026875 | 0.032952 | met |
| dac_step | at most 0.5 | 0.033072 | LSB | ss_passives_bcs | 0.020106 | 0.033072 | met on the schematic |
| cmp_hold | at least 1 | 2.081 | ns | fast_hot_low | 2.081 | 2.8142 | met |
| bias_startup | at most 10 | 1.8846 | % | ss_passives_bcs rf_level=0 | 0.22212 | 1.8846 | met on the schematic |
| driver_stability | at least 1 | 1.0006 |  | ff_passives_wcs | 1.0006 | 1.0012 | met on the schematic |
| p3_center | at least -2 | -0.67269 | dBm | ss_passives_bcs fin=9000000000.0 | -0.67269 | 1.5356 | met on the schematic |
| h1_rejection | at least 25 | 33.667 | dB | ss_passives_bcs fin=9000000000.0 | 33.667 | 35.159 | met on the schematic |
| vce_max | at most 1.6 | 1.4005 | V | ff_passives_wcs fin=9000000000.0 | 1.276 | 1.4005 | met on the schematic |
| supply_power | at most 40 | 41.361 | mW | ff_passives_wcs fin=9000000000.0 | 28.585 | 41.361 | missed on the schematic |
