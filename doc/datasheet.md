# saptrim-tripler datasheet

saptrim-tripler multiplies an 8 to 10 GHz differential LO by three and delivers 24 to 30 GHz into a 100 ohm differential load, on IHP SG13G2 from a 1.2 V supply. A differential npn13G2 pair runs near class C, so its collector pulses are rich in the third harmonic, and the pair's odd harmonics add at the differential output while the even ones cancel. How well the second harmonic cancels depends on the balance between the two halves, which device mismatch upsets. After you raise enable, the IP senses the halves' average currents, and a 5-bit successive-approximation search sets a trim DAC that moves the base bias of one half against the other until the currents match. The code is then held.

## Features

- 24 to 30 GHz output from an 8 to 10 GHz LO, 0 dBm available from a 100 ohm differential source
- Second harmonic at least 30 dB below the third after calibration, at every corner, with fixed-seed mismatch
- Calibration in 7 clocks of a 50 MHz clock, ending within one LSB of the static balance
- A common-mode servo that holds the halves' mean current at a drop set by a 100 uA reference, so drive level and temperature move the third harmonic little
- Supply 1.2 V ± 5 %, −40 to 85 °C

## Block diagram

```
     vcc --+-- rsense_a -- ct_a --+   +-- sense filter -- comparator -- cmp_out --> sar_ctrl
           +-- rsense_b -- ct_b --+   |                      ^ clk, cmp_en          | code, code_n,
                                  | sense_a, sense_b -- servo (mean) --+            | round_en, done
rf_in --> input_balun --> tripler_core --> tripler_load --> driver --> output_transformer --> rf_out
(100 ohm diff, 0 dBm)  ^ bias_a, bias_b (split centre tap)                              (100 ohm diff)
                       +-- rtrim_a/b <-- vb_core <-- bias_gen (servo, iref) <-----------+
                          trim_dac sinks at bias_a, bias_b <---------------------------- code
```

The input balun steps the 100 ohm source up to about 0.38 V a side at the core's bases. Its secondary's centre tap is split into bias_a and bias_b, so the DAC can pull each half's base bias through its own 250 ohm trim resistor. The interstage transformer feeds each half's collector current through its own 50 ohm sense resistor, and the filtered drops go to the comparator and, as their mean, to the servo. A class-A neutralised driver and a double-tuned output transformer deliver the third harmonic to the load.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 1.2 V ± 5 % |
| rf_in_p, rf_in_n | input | 8 to 10 GHz LO, 0 dBm available from 100 ohm differential |
| rf_out_p, rf_out_n | output | 24 to 30 GHz into 100 ohm differential |
| iref | input | 100 uA reference current into a pin that sits at 0.58 to 0.70 V |
| clk | input | 50 MHz calibration clock |
| rst_n | input | asynchronous reset, active low, released on the second clk edge after it rises. Sets code 16 and clears done |
| enable | input | each rising edge starts one calibration |
| test_load, test_code[4:0] | input | while test_load is high, the code register loads test_code on every clk edge |
| done | output | high when the calibration has finished and the code is held |

## Operation

### Supply, reference and enable

Feed iref from a current source that is referred to vcc and has at least 0.15 V of headroom, so 100 uA reaches the pin at every corner. The reference sets the halves' mean current through the drop that it makes on a resistor of the same rppd units as the sense resistors, so the current tracks iref and not the sheet resistance. The servo needs the LO to be present, because the class-C current depends on the drive. Raise enable at least 60 ns after the supply, iref and the LO have all reached their full level. The servo settles within 1 % in at most 49.5 ns after a supply ramp with the LO present (row servo_settling, slow_cold at 10 GHz), and a calibration started earlier balances currents that are still moving.

### Calibration sequence

| clk edge after enable rises | Action |
|---|---|
| 1 and 2 | enable is synchronised. On edge 2 the search starts at code 16 with the rounding unit on |
| 3 to 7 | bits 4 to 0 are decided, one an edge |
| 7 | done rises, the rounding unit turns off and the code is held |

A higher code raises the base bias of half a. The comparator decides while clk is low and gives 1 when half a draws the larger average current, and the controller then clears the trial bit. During the trials a rounding unit sinks half a code from side a, so the search rounds to the nearest code instead of truncating. The whole calibration takes 7 clocks (140 ns at 50 MHz). Each new rising edge of enable starts a new calibration from code 16.

### When to calibrate again

Area mismatch between the halves gives a base-emitter offset that scales with absolute temperature, while the trim step does not. A code found at one temperature therefore leaves part of the correction undone at another. The model's estimate of the rejection left after calibrating at −40 °C and running at 85 °C is given under [Model](#model). Calibrate again after the die temperature has moved by more than the span given there, and after every power-up.

## Electrical characteristics

Conditions: 1.2 V ± 5 %, −40 to 85 °C, 0 dBm available at the input from 100 ohm differential, 100 ohm differential load. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.14 V, −40 °C, resistors, capacitors and HBTs at their worst case) and fast_hot (ff, 1.26 V, 85 °C, best case). Min and max are over the three corners, every input frequency and the two fixed-seed mismatch samples, and Typ is the worst value at tt. Source says where each figure comes from: the whole circuit on transistors with the core, the sense resistors, the DAC and the comparator from their extracted layout and the other blocks from their schematic; a drawn block alone from its extraction; or the Python model.

<!-- begin electrical table -->
<!-- end electrical table -->

![Output spectrum before and after calibration](datasheet_spectrum.png)

![Third-harmonic output against frequency](datasheet_p3.png)

## Model

## Layout

The core, the sense resistors, the DAC and the comparator are drawn from the kit's PCells by the scripts in `layout/` and signed off for DRC, LVS and extraction. The input balun, the interstage and output transformers, the driver and bias_gen are schematic.

| Block | Layout | Area | Matching |
|---|---|---|---|
| tripler_core | ![core](tripler_core_layout.png) | 3579 um² | four Nx = 8 devices a half in one column, ABBA BAAB, a dummy at each end |
| sense_resistors | ![sense](sense_resistors_layout.png) | 12765 um² | 19 rppd units in one common-centroid row |
| trim_dac | ![dac](trim_dac_layout.png) | 6049 um² | one row of identical unit fingers, each bit split in two halves mirrored about the centre line, with dummy fingers |
| comparator | ![comparator](comparator_layout.png) | 4708 um² | preamplifier input pair in one ABBA common-centroid row with dummies |

## Limitations
