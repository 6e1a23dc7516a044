# saptrim-tripler

saptrim-tripler is a frequency tripler for the LO chain of a K/Ka-band transceiver on IHP SG13G2. It takes an 8 to 10 GHz differential LO and delivers 24 to 30 GHz into a 100 ohm differential load. A differential npn13G2 pair runs near class C, and after enable the IP trims the balance between its two halves, so that the second harmonic stays low across device mismatch.

Every block is a hand-written SPICE subcircuit in `cells/`, on the kit's own devices. The tripler core, the sense resistors, the trim DAC, the comparator, the driver and the bias generator are drawn by short KLayout scripts in `layout/` from the kit's PCells, and every whole-circuit bench simulates their extraction. Only the three coupled-coil networks (the input balun, the interstage and the output transformer) stay schematic, because the kit has no inductor model for ngspice. The calibration controller is synthesisable SystemVerilog in `logic/`, simulated inside ngspice through d_cosim and Icarus.

## Block diagram

```
     vcc --+-- rsense_a -- ct_a --+   +-- sense filter -- comparator -- cmp_out --> sar_ctrl
           +-- rsense_b -- ct_b --+   |                      ^ clk, cmp_en          | code, code_n,
                                  | sense_a, sense_b -- servo (mean) --+            | round_en, done
rf_in --> input_balun --> tripler_core --> tripler_load --> driver --> output_transformer --> rf_out
(100 ohm diff, 0 dBm)  ^ bias_a, bias_b (split centre tap)                              (100 ohm diff)
                       +-- rtrim_a/b <-- vb_core <-- bias_gen (servo, iref) <-----------+
                          trim_dac sinks at bias_a, bias_b <---------------------------- code

 pd --> sar_ctrl --> pd_analog, pd_analog_n --> bias_gen switches (mirrors, strings, servo, output)
```

| Block | Contents | Drawn |
|---|---|---|
| input_balun | Coupled coils (Q 12 at 9 GHz, coupling 0.83 from the primary to each secondary half) that step the 100 ohm source up, so that at the servo's 3 mA a half the core conducts for 82 to 88 degrees of each input period over the corners (core_angle). The secondary's centre tap is split into bias_a and bias_b, joined by a 1.2 pF MIM and bypassed to ground by 0.3 pF MIMs, which resonate with the secondary's common-mode inductance near 27 GHz, so that a Cbc mismatch between the halves drives little common-mode 3f0 into the bases. | no |
| tripler_core | Four separate npn13G2 (Nx = 8) a side in one column in ABBA BAAB order with a dummy at each end, and cross-coupled 57 fF neutralisation MIMs, the Cbc of a half. | yes |
| tripler_load | Double-tuned interstage transformer at 27 GHz. The primary's split centre tap ct_a, ct_b feeds each half through its own sense resistor. | no |
| sense_resistors | rsense_a and rsense_b (50 ohm, five rppd units each), the 1.5 kohm reference resistor rref of six of the same units, 500 ohm and 0.94 pF low-pass filters and the servo's tap units, in one common-centroid row of 19 units. | yes |
| driver | Neutralised differential common-emitter npn13G2 pair, class A, three Nx = 9 devices a side on a 1:27 replica, about 8.8 mA a side, with 1.6 ohm of rsil in each base lead. Its 5.1 um neutralisation MIMs are sized against the drawn wiring. | yes |
| output_transformer | Double-tuned output transformer into the 100 ohm load, 10 to 19 ohm at the driver's collectors. | no |
| bias_gen | iref mirror, a regulated-cascode sink that draws iref through rref at every corner, the servo amplifier (a 110 uA tail mirrored from iref) that holds the mean sense drop at the drop on rref through 7/8 dividers of one rppd unit, a PMOS output stage onto vb_core that a MIM holds near off during the supply ramp, and the driver's replica bias. The replica is held off while vb_core sits near its class A level, which it holds without RF, and it wakes about 25 ns after the supply with the LO present, or about 25 ns after a later LO arrives. Kit switches turn it all off in power-down, and a tail boost that decays over about 25 ns speeds the wake. | yes |
| trim_dac | 5-bit binary current-steering DAC of identical 0.5 um by 5 um fingers, 2 uA a unit into 250 ohm of rtrim (about 1 mV differential a code, 1.04 to 1.19 mV over the corners in the model bench's DAC run), a fixed two-unit source on side a, and a rounding unit of half a code on side a during the trials. | yes |
| comparator | NMOS preamplifier with rppd loads, a StrongARM latch that decides while clk is low, and identical inverters on both latch nodes. cmp_out comes from the inverter on out_a, so the latch sees equal loads whatever drives the controller. | yes |
| sar_ctrl | Successive-approximation controller (logic/sar_ctrl.sv), placed and routed by the kit's stock OpenROAD flow (`flow/`). | by the flow |

Coils are ideal inductors with a series resistor of omega L / 12 at the band centre and K couplings, because the kit has no inductor model for ngspice.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 1.2 V +/- 5 % |
| rf_in_p, rf_in_n | in | 8 to 10 GHz, 0 dBm available from a 100 ohm differential source. The LO may arrive with the supply or at any time after it. While it is absent the driver is held off, and it wakes about 25 ns after the LO arrives. The benches start the LO with the supply ramp (every whole-circuit bench) and 60 ns after it (lo_late), and scratch runs at 20 and 100 ns are in the failure notes. An LO that runs before the supply ramps was not simulated apart from that. |
| rf_out_p, rf_out_n | out | 24 to 30 GHz into a 100 ohm differential load |
| iref | in | 100 uA reference current. The pin sits at one NMOS gate-source voltage (0.58 to 0.70 V), so a source from vcc with 0.15 V of headroom serves at every corner. |
| clk | in | 50 MHz |
| rst_n | in | asynchronous assert, released on the second clk edge after it rises; code 16, done 0 |
| enable | in | each rising edge starts one calibration. Raise it at least 60 ns after the later of the supply and rf_in reaches full level, which is when the servo has settled at every corner (servo_settling with the LO present at power-up, lo_late_settling with the LO arriving later). Calibrate with the LO present, because the trim balances the halves as they run in class C. |
| test_load, test_code[4:0] | in | while test_load is high the code register loads test_code on each clk edge, in power-down too |
| pd | in | power-down, active high, with a 100 kohm pull-down in the benches so that an open pin is inactive. It reaches the analog blocks at once, without a clock. While pd is high the core, the servo, the comparator, the DAC sources and the servo's divider strings are off and the driver's replica mirror loses its input current; within 40 ns of a supply ramp in power-down the IP draws 0.8 to 1.3 uA from vcc besides the reference current, which still flows into iref (pd_wake). In a longer power-down at fast_hot the driver's bias leaks back on, and the current is then well above that figure. cmp_en is low, a calibration in progress is abandoned with done low, and code and done are held. The LO may keep running. When pd falls the IP returns to the held code without a new calibration, and P3 is within 1 dB of its settled level 83 to 85 ns later (pd_wake). pd may be high through the supply ramp. Raise enable at least 100 ns after pd falls, because a rising edge of enable while pd is high, or within two clk periods after it falls, starts no calibration. Entering power-down from operation, a wake at 9 and 10 GHz and a wake with mismatch were not simulated. |
| done | out | calibration finished, code held |
| code[4:0], code_n[4:0], round_en, cmp_en, cmp_out | internal | between sar_ctrl and the analog blocks. cmp_en is high from reset release until done, and again from the start of every calibration. cmp_en also powers the comparator's clock pull-up (up to 24 uA), so the controller's cmp_en driver must source it. cmp_out is low in precharge and while cmp_en is low. cmp_en is also low while pd is high. |
| pd_analog, pd_analog_n | internal | from sar_ctrl to bias_gen's switches, following pd at once without a clock |

After enable rises, clk edges 1 and 2 synchronise it, edge 2 starts the search at code 16 with round_en high, edges 3 to 7 decide bits 4 to 0, and done rises on edge 7. A higher code raises the base bias of half a. The comparator gives 1 when half a draws more average current, and the controller then clears the trial bit. cmp_out holds a high decision for at least 2.4 ns after clk rises (cmp_hold, extracted, every corner) and a low one through the precharge.

## Drawn blocks

Each drawn block has a configuration of kind analog in `signoff/` that checks DRC, LVS and extraction and holds one row on the block alone, from a short bench that loads it with its neighbours. `make layout` writes the GDS into `build/gds/`, and `make extracted` extracts each block and merges the fingers of every MOS back into one instance (`scripts/merge_fingers.py`) for the whole-circuit benches, which keeps every extracted capacitance and resistance, and drops the driver's three shorted dummy HBTs (`scripts/drop_dummies.py`). The driver enters the whole-circuit decks with its capacitance only, because the kit's resistance extraction hangs each half's devices at a different point of its base net (failure notes). The block configurations sign off on the extraction as Magic writes it. Note that a merged device takes a single mismatch draw where the drawn fingers average theirs, because the kit draws the length and width offsets of each instance without scaling them by its area. The whole-circuit decks therefore see a larger comparator offset than the drawn block has (a sigma of 0.55 mV against 0.38 mV at slow_cold over the same 30 seeds of the comparator's bench), which errs on the safe side.

| Block | Layout | Area | Row of its own configuration | Planted fault |
|---|---|---|---|---|
| tripler_core | ![core](doc/tripler_core_layout.png) | 3579 um2 | conduction_angle: 80 to 90 degrees from I3/Idc of the collector current at 3 mA a half | mim_own_base: a neutralisation MIM drawn to its own half's base, caught by LVS |
| sense_resistors | ![sense](doc/sense_resistors_layout.png) | 12765 um2 | sense_ratio_error: mismatch of rsense_a to rsense_b, 3 sigma of 30 draws, at most 0.3 % | none |
| trim_dac | ![dac](doc/trim_dac_layout.png) | 6049 um2 | dac_step: worst code step from one LSB, 3 sigma of 30 draws, at most 0.5 LSB | dac_bit2_swapped: code2 and code_n2 swapped on bit 2 in schematic and layout, caught by dac_step |
| comparator | ![comparator](doc/comparator_layout.png) | 4708 um2 | cmp_offset_sigma (at most 0.8 mV, 30 draws, every corner) and cmp_hold (at least 1 ns) | none |
| driver | ![driver](doc/driver_layout.png) | 3235 um2 | driver_stability: mu of the drawn driver with the interstage and output networks as loads, at least 1 over 0.1 to 200 GHz, every corner | driver_mim_own_base: each neutralisation MIM strapped to its own half's base, caught by LVS |
| bias_gen | ![bias_gen](doc/bias_gen_layout.png) | 32790 um2 | servo_target: the servo's settled half current without RF against iref times rref over rsense, at most 5 %, every corner | npn_terminals_swapped: the dark detector's npn drawn with its base and collector swapped, caught by LVS |

The pictures are made by `layout/png.py`.

## Results

### Drawn blocks

Each figure below is extracted, from the block's own configuration in the `.ci/run` of commit 4aaeb73 on a clean clone with an empty HOME (verdict SIGNOFF PASS for each of the four, and the planted faults of the core and the DAC caught), made by `scripts/results_table.py --config signoff/BLOCK.toml` from that run's `spec/values.csv`. dac_step is held at tt only. cmp_offset_sigma is held at every corner since the comparator drives cmp_out through an inverter.

| Row | Limit | Bench | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| conduction_angle | min 80 and max 90 deg | core_angle | 85.58 | 81.49 | 89.49 | extracted |
| sense_ratio_error | max 0.3 % | sense_ratio | 0.2003 | 0.1975 | 0.2089 | extracted |
| dac_step | max 0.5 LSB | dac_steps | 0.208 | not held | not held | extracted |
| cmp_offset_sigma | max 0.8 mV | cmp_offset | 0.4408 | 0.3758 | 0.7254 | extracted |
| cmp_hold | min 1 ns | cmp_hold | 3.15 | 3.995 | 2.433 | extracted |

### Whole circuit

The whole-circuit rows are judged in `signoff/saptrim_tripler.toml`, with the core, the sense resistors, the DAC, the comparator, the driver and the bias generator extracted and the three coil networks schematic (sign-off labels a row "schematic" where a bench's own deck includes a schematic neighbour). The figures below are from the `.ci/run` of commit af37e1c on a clean clone with an empty HOME, made by `scripts/results_table.py` from that run's `spec/values.csv`. Each cell is the worst value over fin and the two fixed-seed mismatch samples at that corner, and "not held" means the row is not held at that corner. Both planted faults of the main configuration were caught, and the six block configurations ended SIGNOFF PASS.

That run ended SIGNOFF FAIL on the main configuration because supply_power_calibrated, met there at 38.21 mW at most (fixed-seed sample 2, tt, 10 GHz) since the interstage's primary was damped, still stood on `signoff/pending`; that row has been removed. Its three other misses stand on `signoff/pending` with their reasons: driver_bias_spread (7.8 to 8.1 % sigma over mean), servo_tracking (in bias_loop, the only bench that starts from an operating point at full supply, the core drew no current until the reference step started it, while every bench with a supply ramp started) and model_monte_carlo_share (78.98 % against at most 72 %). The drawn blocks changed the fixed-seed draws, so the samples are not those of runs before commit 77f5b03.

| Row | Limit | Bench | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| h2_rejection | min 30 dB | calibration | 49.93 | 37.49 | 47.61 | drawn blocks extracted |
| h2_rejection_uncalibrated | printed (stretch) dB | calibration | 33.19 to 52.23 | 31.34 to 50.79 | 34.93 to 54.8 | drawn blocks extracted |
| h2_rejection_stretch | min 40 (stretch) dB | calibration | 49.93 | not held | not held | drawn blocks extracted |
| p3_center | min -2 dBm | harmonics | -0.513 | 0.02447 | -0.2191 | drawn blocks extracted |
| p3_band_edges | min -5 dBm | harmonics | 0.4381 | 0.3845 | 0.4379 | drawn blocks extracted |
| h1_rejection | min 25 dB | harmonics | 32.68 | 34.03 | 31.69 | drawn blocks extracted |
| h5_rejection_stretch | min 25 (stretch) dB | harmonics | 29.89 | not held | not held | drawn blocks extracted |
| vce_max | max 1.6 V | harmonics | 1.384 | 1.362 | 1.478 | drawn blocks extracted |
| supply_power | max 40 mW | harmonics | 36.51 | not held | not held | drawn blocks extracted |
| offset_sigma | max 3 mV | offset | 0.4754 | not held | not held | sense and comparator extracted |
| calibration_clocks | max 8 clocks | trim_sweep | 7 | 7 | 7 | drawn blocks extracted |
| calibration_code_error | max 1 LSB | trim_sweep | 0.2896 | 0.4183 | 0.7434 | drawn blocks extracted |
| function_typical | min 26.73 and max 27.27 GHz | calibration | 27 | not held | not held | drawn blocks extracted |
| function_corners | min 26.73 and max 27.27 GHz | calibration | 27 | 27 | 27 | drawn blocks extracted |
| driver_stability | min 1  | stability | 1.001 | 1.001 | 1.001 | driver extracted, bias generator and networks schematic |
| bias_loop_stability | max 20 % | bias_loop | 0.2544 | 0.735 | 0.5363 | drawn blocks extracted |
| bias_startup | max 10 % | startup | 0.7557 | 0.8833 | 1.316 | drawn blocks extracted |
| model_agreement | max 3 dB | model | 1.964 | 2.154 | 2.283 | model against drawn blocks extracted |
| calibrated_yield | printed (stretch) % | model | 100 | not held | not held | model against drawn blocks extracted |
| logic_bench | max 0  | logic | 0 | not held | not held | RTL in Icarus |
| logic_reset | max 0  | logic | 0 | not held | not held | RTL in Icarus |
| flow_setup_slack | min 0 ns | flow | 0.8111 | not held | not held | routed block, slow and fast corners |
| flow_hold_slack | min 0 ns | flow | 0.1309 | not held | not held | routed block, slow and fast corners |
| flow_route_violations | max 0  | flow | 0 | not held | not held | routed block, slow and fast corners |
| servo_accuracy | max 5 % | bias_loop | 0.5731 | 0.64 | 2.481 | drawn blocks extracted |
| servo_settling | max 60 ns | harmonics | 41.24 | 36.98 | 48.22 | drawn blocks extracted |
| servo_tracking | max 1 % | bias_loop | 1.843e+04 | 2.985e+04 | 4884 | drawn blocks extracted |
| cal_vce_max | max 1.6 V | calibration | 1.391 | 1.389 | 1.482 | drawn blocks extracted |
| lo_late_vce_max | max 1.6 V | lo_late | 1.379 | 1.292 | 1.47 | drawn blocks extracted |
| lo_late_settling | max 60 ns | lo_late | 43.22 | 39.38 | 45.2 | drawn blocks extracted |
| model_agreement_10g | max 3 dB | model | 2.08 | 1.987 | 2.509 | model against drawn blocks extracted |
| model_monte_carlo_share | min 28 and max 72 % | model | not held | 78.98 | not held | model against drawn blocks extracted |
| calibrated_yield_30db_10g | printed (stretch) % | model | 100 | 98.76 | 100 | model against drawn blocks extracted |
| calibrated_yield_40db_10g | printed (stretch) % | model | 80.94 | 57.89 | 95.39 | model against drawn blocks extracted |
| driver_bias_spread | max 0.0333  | driver_bias | 0.07844 | 0.07853 | 0.08101 | driver and bias generator extracted, networks schematic |
| supply_power_calibrated | max 40 mW | calibration | 38.21 | not held | not held | drawn blocks extracted |
| p3_center_calibrated | min -2 dBm | calibration | -0.771 | -0.2043 | -0.5001 | drawn blocks extracted |
| p3_band_edges_calibrated | min -5 dBm | calibration | 0.1251 | 0.04535 | 0.2377 | drawn blocks extracted |
| driver_stability_samples | min 1  | stability | 1.001 | 1.001 | 1.001 | driver extracted, bias generator and networks schematic |
| driver_stability_below_150ghz | printed (stretch)  | stability | 1.001 | 1.001 | 1.001 | driver extracted, bias generator and networks schematic |
| driver_kick_decay | min 40 dB | stability | 72.19 | 71.68 | 73.5 | driver extracted, bias generator and networks schematic |
| pd_current | max 10 uA | pd_wake | not held | not held | 1.282 | drawn blocks extracted |
| pd_current_corners | printed (stretch) uA | pd_wake | 0.8547 | 0.775 | 1.282 | drawn blocks extracted |
| pd_wake_time | max 100 ns | pd_wake | 85.38 | 82.5 | 84.75 | drawn blocks extracted |
| pd_code_held | min 20 and max 20  | pd_wake | 20 | 20 | 20 | drawn blocks extracted |
| pd_vce_max | max 1.6 V | pd_wake | 1.389 | 1.304 | 1.48 | drawn blocks extracted |

After calibration the second harmonic is at least 37.5 dB below the third (slow_cold, 10 GHz), and at least 49.9 dB at tt, so the stretch row of 40 dB at tt is met. The calibrated code lies within 0.75 LSB of the static balance in every staircase run. Within 40 ns of a supply ramp in power-down the IP draws 0.78 to 1.28 uA from vcc besides the reference current (in a longer power-down at fast_hot the driver's bias leaks back on and it draws well above that), and P3 is back within 1 dB 82.5 to 85.4 ns after pd falls, with the loaded code held. The [datasheet](doc/datasheet.md) gives the figures over the corners and the model's estimates, from an earlier run.

P3 at 27 GHz holds its −2 dBm at the three sign-off corners but not at 85 °C with typical or slow transistors, where it reads −2.24 to −2.63 and −4.03 to −4.42 dBm at the supplies run from 1.14 to 1.26 V (`make crossings` and copies of its harmonics deck, no mismatch, the LO present from the supply ramp), and with slow transistors it also fails at 27 °C, where it reads −2.37 and −2.16 dBm at 1.14 and 1.2 V (the harmonics bench at 9 GHz in a copy of runs/crossings.toml with that corner, no mismatch). No attempt raised it to −2 dBm at 85 °C without taking the supply power at tt past 40 mW. The [datasheet](doc/datasheet.md) states the case beside its P3 rows, and it stands on `signoff/pending` as crossings_p3_hot.

### Run times

ngspice runs single-threaded. `.ci/run` runs `make demo` (two calibrations on two cores) and then `make test`. The main configuration runs eight runs at once on eight cores, and `make test` signs off the four block configurations one after the other on two cores beside it, because the main configuration's last runs leave cores idle. The times below are from the `.ci/run` of commit b081ba1 on a clean clone, as `make test` and `.ci/run` print them (GNU time for each configuration and for the whole run). The `.ci/run` of commit 3c04157, the design before the late-LO bench, the balun's bypass change and the demo, was made on the same machine in the same session, just before it, on an otherwise idle machine.

| Step | Wall time | CPU time | Same step at 3c04157 |
|---|---|---|---|
| packages, `make demo`, logic, layout, extraction and pytest (213 tests), the remainder | 362 s | 10.9 minutes | 29 s, 2.0 minutes (no demo, 176 tests) |
| main configuration, with its two planted faults | 1,346 s (22 minutes) | 145.8 minutes | 1,330 s, 146.7 minutes |
| comparator, on two cores beside it | 193 s | 5.0 minutes | 160 s, 4.0 minutes |
| sense_resistors, on two cores beside it | 53 s | 1.1 minutes | 48 s, 0.9 minutes |
| trim_dac, with its planted fault, on two cores beside it | 330 s | 8.0 minutes | 301 s, 7.6 minutes |
| tripler_core, with its planted fault, on two cores beside it | 39 s | 0.8 minutes | 45 s, 0.8 minutes |
| whole `.ci/run` | 1,708 s (28 minutes) | 171.6 minutes | 1,359 s (23 minutes), 160.7 minutes |

The `.ci/run` of commit 21eed22 took 3,817 s of wall time and 402.4 CPU-minutes (23,903 s user, 243 s system) on this session's machine, 2.65 times the 151.6 CPU-minutes (1,276 s) of commit 3c04157 run after it on the same machine, against the 1.15 times that the project allows. Its main configuration took 3,182 s. On the CI machine the same commit took 6,726 s, and its main configuration 1.93 times the CPU time, so the longest run, trim_sweep at slow_cold (952 s here), would take about 1,840 s there, past its 30-minute time-out; that is the likely cause of that run's SIGNOFF FAIL, inferred from the ratio, as the failing item was not read. The main configuration now doubles every time-out (failure notes, "Sign-off failed on a slower machine with every row as on this one"). The `.ci/run` of commit af37e1c took 5,997 s and 649.3 CPU-minutes on the machine of the session before, with the same figures. The extracted bias generator slows every whole-circuit deck (the pd_wake deck ran 2.5 times longer on it than on its schematic in a single-bench comparison), and that cause is not yet found in detail, so the ratio stands on `signoff/pending`. The block configurations took 34 to 481 CPU-seconds each. The calibration and staircase decks run at reltol 2e-3, as do startup, bias_loop and lo_late (failure notes, "CI over its time aim"), and the staircase dwells 3 ns on the codes far from mid-scale. The table above is from the earlier run of commit b081ba1.

## Set-up

You need the tools of this machine's image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, KLayout with the kit's PCells, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits and checks the drawn blocks. Only a run whose last line is SIGNOFF PASS is signed off. Python needs numpy, scipy, scikit-rf, matplotlib and pytest.

To see the calibration at work on a fresh machine:

    make demo

It first checks that Python has numpy and matplotlib and that the tools are on the path, and names what is missing. It then draws and extracts the drawn blocks and calibrates one mismatch draw of the whole circuit at tt with a 10 GHz input (sample 40001, drawn by sign-off's `--seed 4`), whose half b draws about two codes more current than half a at code 16. It prints the code after each clk edge of the search, with the sensed difference sense_a minus sense_b and the comparator's decision at each trial, and then H1 to H5 at the output before and after calibration. Both are plotted into `build/demo/calibration_demo.png`. The demo fails if a run fails or if calibration lowers H2 relative to H3 by less than 6 dB. Sign-off draws mismatch samples in pairs, so the demo runs two calibrations of 194 ns side by side and shows the first. It took 4.2 minutes on two cores and 8 CPU-minutes on this machine from a fresh clone, and `.ci/run` runs it before `make test`. In a `make demo` run on the circuit of commit a8475bb the draw ended at code 18, with H2 37.1 dB below H3 before calibration and 53.7 dB below it after. `make demo DEMO_SEED=S DEMO_SAMPLE=1|2 DEMO_FIN=F DEMO_CORNER=C` shows another draw.

To pass the tests (the command that `.ci/run` calls after it installs the packages and runs `make demo`):

    make test

`make test` draws and extracts the drawn blocks, runs the pytest tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`, the list of rows and parts that are not met or not built yet, each with its reason.

Runs that CI does not make are make targets, and their results are recorded:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive corners | `doc/crossings.md` |
| `make drive_sweep` | harmonics at tt with the input at -1, 0 and +1 dB (review finding R1) | `doc/review_runs.md` |
| `make area_step` | calibration with a 5 % emitter-area step on half a (review finding R10) | `doc/review_runs.md` |
| `make second_calibration` | two calibrations in one run, enable lowered and raised between them (review case C4) | `doc/review_runs.md` |
| `make h2_vs_code` | harmonics at tt with the code loaded at nine codes around the balance | `doc/review_runs.md` |
| `make monte_carlo` | calibration at slow_cold and 10 GHz on 16 mismatch draws (samples 70001 to 70016, from seed 7), MC_CORES runs at once (2 unless set), under a bench name that no row judges. Two draws took 7.5 CPU-minutes on this machine, and `MC_DRAWS=2` makes such a short trial. | `doc/review_runs.md` |
| `make flow` | the controller's flow alone, and its picture `doc/sar_ctrl_layout.png` | |
| `make datasheet RUN=folder` | the datasheet's table and plots from a sign-off run's `build/signoff` folder | `doc/datasheet.md` |

## Model

`saptrim/model.py` holds the errors and noise of the calibration loop. Each half's collector current is a pulse exp(x cos phi) with a series resistance, fitted to the simulated I1/Idc and I3/Idc of the core, and the clipped-cosine currents of the CMOS 24 to 30 GHz tripler paper (section 1, equations 1 and 2) are printed as its shape check. The odd harmonics of the halves add at the output and the even ones cancel, so H2 follows the difference of the halves' currents through the slope dI2/dIdc and the network's transfer at 2 f0 and 3 f0. The model draws the emitter area of each HBT, rsense, rref, the DAC's sources and the comparator's offset, adds the comparator's noise (an estimate from `.noise` of the preamplifier, because ngspice has no periodic noise analysis), and runs the controller's 5-bit search with its rounding step. The model bench (`benches/model.py`) takes every slope, the LSB and the network's transfer from block runs at the same corner, runs the whole circuit on transistors at code 8, eight LSBs from the nominal balance at code 16, and prints the agreement, the calibrated yield over 10,000 fixed-seed draws and the drift from calibrating at -40 C and running at 85 C (review finding D9).

Each half's area draw also moves its base drive, through the balun's impedance and the half's input admittance, and its Cbc, which the neutralisation MIMs do not follow. That part of H2 is what the bias trim cannot remove (failure notes, "H2 floor from the core's base-collector capacitance mismatch" and "Model left out the H2 that the trim cannot remove"). The model bench takes the balun, the admittances, the collector and output transfers and the pulse fit from block runs at each corner and at 8, 9 and 10 GHz, and compares the model with the transistors at code 8 at 9 and 10 GHz in one transient that steps the LO. At slow_cold and 10 GHz it is set against the Monte Carlo of 16 calibrations in doc/review_runs.md: its share of draws under the record's median must lie within 28 to 72 % (row model_monte_carlo_share). Nothing in the model is fitted to that record. The model still leaves out the driver's and the bias generator's mismatch, the compression of the networks, whose transfer is small-signal, and the large-signal Cbc, for which it takes the small-signal value at the class-C bias.
