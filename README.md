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
| pd | in | power-down, active high, with a 100 kohm pull-down in the benches so that an open pin is inactive. It reaches the analog blocks at once, without a clock. While pd is high the core, the driver, the servo, the comparator, the DAC sources and the servo's divider strings draw no current (under 1.3 uA from vcc at every corner besides the reference current, which still flows into iref), cmp_en is low, a calibration in progress is abandoned with done low, and code and done are held. The LO may keep running. When pd falls the IP returns to the held code without a new calibration, and P3 is within 1 dB of its settled level 83 to 85 ns later (pd_wake). pd may be high through the supply ramp. Raise enable at least 100 ns after pd falls, because a rising edge of enable while pd is high, or within two clk periods after it falls, starts no calibration. Entering power-down from operation, a wake at 9 and 10 GHz and a wake with mismatch were not simulated. |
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

The whole-circuit rows are judged in `signoff/saptrim_tripler.toml`, with the core, the sense resistors, the DAC and the comparator extracted and the other blocks schematic (sign-off labels such mixed runs "schematic"). The figures below are from the `.ci/run` of commit b081ba1 on a clean clone with an empty HOME, made by `scripts/results_table.py` from that run's `spec/values.csv`. Each cell is the worst value over fin and the two fixed-seed mismatch samples at that corner, and "not held" means the row is not held at that corner. The logic and flow rows sit at one corner, because no analog corner bears on them. Both planted faults of the main configuration were caught (dac_bit3_half by model_agreement, decision_one_edge_late by logic_bench).

That run ended SIGNOFF FAIL on the main configuration on one row, calibration_code_error at fast_hot (1.18 LSB for fixed-seed sample 1, 0.86 LSB for sample 2, against 1 LSB). The row is now on `signoff/pending`, and the `.ci/run` of commit eb8da00, which carries that entry, gave every figure of every configuration again to the digit and ended SIGNOFF OPEN on the main configuration (1,699 s and 168.1 CPU-minutes). The comparator's offset at fast_hot, which three recorded attempts did not bring under half a code, pushes both samples' codes low there. The balun's bypass change moved both samples' balance up to codes 17 and 20, and the three devices added to the bias generator changed the fixed-seed draws of the DAC and the comparator, which stand after it in the netlist, so these samples are not those of earlier runs. The failure notes ("Calibration over one code off at fast_hot again") give the figures.

| Row | Limit | Bench | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| h2_rejection | min 30 dB | calibration | 46.22 | 38.82 | 53.5 | drawn blocks extracted |
| h2_rejection_uncalibrated | printed (stretch) dB | calibration | 36.5 to 58.59 | 34.5 to 53.22 | 39.01 to 61.69 | drawn blocks extracted |
| h2_rejection_stretch | min 40 (stretch) dB | calibration | 46.22 | not held | not held | drawn blocks extracted |
| p3_center | min -2 dBm | harmonics | 0.08867 | 0.4001 | 0.6369 | drawn blocks extracted |
| p3_band_edges | min -5 dBm | harmonics | 0.8399 | 0.5774 | 0.9905 | drawn blocks extracted |
| h1_rejection | min 25 dB | harmonics | 34.28 | 34.84 | 32.96 | drawn blocks extracted |
| h5_rejection_stretch | min 25 (stretch) dB | harmonics | 29.08 | not held | not held | drawn blocks extracted |
| vce_max | max 1.6 V | harmonics | 1.395 | 1.417 | 1.492 | drawn blocks extracted |
| supply_power | max 40 mW | harmonics | 39.55 | not held | not held | drawn blocks extracted |
| offset_sigma | max 3 mV | offset | 0.5193 | not held | not held | sense and comparator extracted |
| calibration_clocks | max 8 clocks | trim_sweep | 7 | 7 | 7 | drawn blocks extracted |
| calibration_code_error | max 1 LSB | trim_sweep | 0.2307 | 0.3316 | 1.185 | drawn blocks extracted |
| function_typical | min 26.73 and max 27.27 GHz | calibration | 27 | not held | not held | drawn blocks extracted |
| function_corners | min 26.73 and max 27.27 GHz | calibration | 27 | 27 | 27 | drawn blocks extracted |
| driver_stability | min 1  | stability | 1.001 | 1.001 | 1.001 | schematic driver |
| bias_loop_stability | max 20 % | bias_loop | 1.102 | 2.867 | 1.145 | drawn blocks extracted |
| bias_startup | max 10 % | startup | 0.97 | 1.627 | 2.549 | drawn blocks extracted |
| model_agreement | max 3 dB | model | 1.986 | 2.161 | 2.257 | model against drawn blocks extracted |
| calibrated_yield | printed (stretch) % | model | 100 | not held | not held | model against drawn blocks extracted |
| logic_bench | max 0  | logic | 0 | not held | not held | RTL in Icarus |
| logic_reset | max 0  | logic | 0 | not held | not held | RTL in Icarus |
| flow_setup_slack | min 0 ns | flow | 0.9133 | not held | not held | routed block, slow and fast corners |
| flow_hold_slack | min 0 ns | flow | 0.1302 | not held | not held | routed block, slow and fast corners |
| flow_route_violations | max 0  | flow | 0 | not held | not held | routed block, slow and fast corners |
| servo_accuracy | max 5 % | bias_loop | 0.1626 | 0.9572 | 2.16 | drawn blocks extracted |
| servo_settling | max 60 ns | harmonics | 37.82 | 49.34 | 41.13 | drawn blocks extracted |
| servo_tracking | max 1 % | bias_loop | 0.2696 | 0.4334 | 0.3406 | drawn blocks extracted |
| cal_vce_max | max 1.6 V | calibration | 1.407 | 1.421 | 1.495 | drawn blocks extracted |
| lo_late_vce_max | max 1.6 V | lo_late | 1.395 | 1.315 | 1.492 | drawn blocks extracted |
| lo_late_settling | max 60 ns | lo_late | 30.93 | 48.12 | 38.06 | drawn blocks extracted |

After calibration the second harmonic is at least 38.8 dB below the third (slow_cold, 10 GHz, sample 2) and at least 46.2 dB at tt, so the stretch row of 40 dB at tt is met. Every one of the 18 calibration runs ends at least as high as the smaller of its value at code 16 and 40 dB. Sample 1 ends at code 17 at tt and slow_cold and at code 16 at fast_hot. At tt and 10 GHz code 17 costs it 5.7 dB against code 16 (51.9 to 46.2 dB), and it stays at 44.0 dB or more in every run. The Monte Carlo of 16 unseen draws at slow_cold and 10 GHz (`make monte_carlo`, doc/review_runs.md) reads a median of 46.2 dB after calibration, with the least draw at 36.0 dB and 2 of 16 under 40 dB. The model meets the transistors within 2.26 dB at code 8 at every corner. The servo settles within 1 % by 49.3 ns after a supply ramp with the LO present (slow_cold) and by 48.1 ns after an LO that arrives 60 ns after the supply (lo_late), and no collector exceeds 1.50 V over a whole run in either order. Supply power at tt is 39.55 mW at most, 0.45 mW under its limit, because the balun's smaller bypass raised P3 by about 0.4 dB and the class A driver draws more when it is driven harder. The controller's flow routes with no violation and 0.91 ns of setup and 0.13 ns of hold slack at the slow and fast corners with a 5 % derate. The [datasheet](doc/datasheet.md) gives the figures over the corners and the model's estimates.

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

The `.ci/run` of commit 05cccbf, with the buffered comparator, its offset at every corner, the model's 10 GHz comparison and the driver's benches, took 1,537 s and 156.7 CPU-minutes, 1.03 times the 152.0 CPU-minutes of commit 3c04157 measured the same day on the same idle machine, and ended SIGNOFF OPEN on the main configuration and SIGNOFF PASS on the four block configurations. The calibration and staircase decks run at reltol 2e-3 (failure notes, "CI over its time aim"). The table above is from the earlier run of commit b081ba1.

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
