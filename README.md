# saptrim-tripler

saptrim-tripler is a frequency tripler for the LO chain of a K/Ka-band transceiver on IHP SG13G2. It takes an 8 to 10 GHz differential LO and delivers 24 to 30 GHz into a 100 ohm differential load. A differential npn13G2 pair runs near class C, and after enable the IP trims the balance between its two halves, so that the second harmonic stays low across device mismatch.

Every block is a hand-written SPICE subcircuit in `cells/`, on the kit's own devices. The calibration controller is synthesisable SystemVerilog in `logic/`, simulated inside ngspice through d_cosim and Icarus. Nothing is drawn yet, so every figure below is from the schematic.

## Block diagram

```
     vcc --+-- rsense_a -- ct_a --+   +-- sense filter -- comparator -- cmp_out --> sar_ctrl
           +-- rsense_b -- ct_b --+   |                      ^ clk, cmp_en          | code, code_n,
                                  | sense_a, sense_b -- servo (mean) --+            | round_en, done
rf_in --> input_balun --> tripler_core --> tripler_load --> driver --> output_transformer --> rf_out
(100 ohm diff, 0 dBm)  ^ bias_a, bias_b (split centre tap)                              (100 ohm diff)
                       +-- rtrim_a/b <-- vb_core <-- bias_gen (follower, iref) <--------+
                          trim_dac sinks at bias_a, bias_b <---------------------------- code
```

| Block | Contents |
|---|---|
| input_balun | Coupled coils (Q 12 at 9 GHz) that step the 100 ohm source up to 0.36 to 0.41 V a side at the bases (an .ac run against the core's large-signal input admittance). The secondary's centre tap is split into bias_a and bias_b, joined and bypassed by MIMs. |
| tripler_core | Four separate npn13G2 (Nx = 8) a side, with cross-coupled neutralisation MIMs. |
| tripler_load | Double-tuned interstage transformer at 27 GHz. The primary's split centre tap ct_a, ct_b feeds each half through its own sense resistor. |
| sense_resistors | rsense_a and rsense_b (50 ohm, rppd), the 1.5 kohm reference resistor rref built from the same units, the sense low-pass filters and the common-mode tap. |
| driver | Neutralised differential common-emitter npn13G2 pair, class A, biased through a 1:20 replica for 7 mA a side. |
| output_transformer | Double-tuned output transformer into the 100 ohm load. |
| bias_gen | iref mirror, servo amplifier that holds the mean sense drop at the drop of 100 uA on rref, follower onto vb_core, and the driver's replica bias. |
| trim_dac | 5-bit binary current-steering DAC (2 uA a unit into 500 ohm, 1 mV of base bias a step), a fixed unit on side a, and a rounding unit of half an LSB on side a during the trials. |
| comparator | NMOS preamplifier with rppd loads and a StrongARM latch that decides while clk is low. |
| sar_ctrl | Successive-approximation controller (logic/sar_ctrl.sv). |

Coils are ideal inductors with a series resistor of omega L / 12 at the band centre and K couplings, because the kit has no inductor model for ngspice.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 1.2 V +/- 5 % |
| rf_in_p, rf_in_n | in | 8 to 10 GHz, 0 dBm available from a 100 ohm differential source |
| rf_out_p, rf_out_n | out | 24 to 30 GHz into a 100 ohm differential load |
| iref | in | 100 uA reference current; the pin sits at one NMOS gate-source voltage (0.66 to 0.70 V), so a source from vcc with 0.15 V of headroom serves at every corner |
| clk | in | 50 MHz |
| rst_n | in | asynchronous assert, released on the second clk edge after it rises; code 16, done 0 |
| enable | in | each rising edge starts one calibration. Raise it only after rf_in has been at full level for the servo's settling time (see bias_loop below). If rf_in is not present at reset release, hold enable low then. |
| test_load, test_code[4:0] | in | while test_load is high the code register loads test_code on each clk edge |
| done | out | calibration finished, code held |
| code[4:0], code_n[4:0], round_en, cmp_en, cmp_out | internal | between sar_ctrl and the analog blocks; cmp_en is high from reset release until done, and again from the start of every calibration |

After enable rises, clk edges 1 and 2 synchronise it, edge 2 starts the search at code 16 with round_en high, edges 3 to 7 decide bits 4 to 0, and done rises on edge 7. A higher code raises the base bias of half a. The comparator gives 1 when half a draws more average current, and the controller then clears the trial bit.

## Results

Every figure below is from the schematic (no block is drawn yet), from the last `.ci/run` of this design on a clean clone (`signoff run signoff/saptrim_tripler.toml`, verdict SIGNOFF OPEN). The table was made by `scripts/results_table.py` from that run's `spec/values.csv`. Each cell is the worst value over fin and the two fixed-seed mismatch samples at that corner; "not run" means the row is not held at that corner or its bench is not built yet. Rows not met are on `signoff/pending` with their reasons.

| Row | Limit | Bench | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| h2_rejection | min 30 dB | calibration | 32.72 | 26.5 | 40.62 | schematic |
| h2_rejection_uncalibrated | printed (stretch) dB | calibration | 43.7 to 63.67 | 32.82 to 54.61 | 54.86 to 71.13 | schematic |
| h2_rejection_stretch | min 40 (stretch) dB | calibration | 32.72 | not run | not run | schematic |
| p3_center | min -2 dBm | harmonics | 0.9311 | -2.606 | -10.27 | schematic |
| p3_band_edges | min -5 dBm | harmonics | -1.134 | -3.215 | -12.01 | schematic |
| h1_rejection | min 25 dB | harmonics | 31.55 | 33.05 | 32.72 | schematic |
| h5_rejection_stretch | min 25 (stretch) dB | harmonics | 26.28 | not run | not run | schematic |
| vce_max | max 1.6 V | harmonics | 1.79 | 1.597 | 1.967 | schematic |
| supply_power | max 40 mW | harmonics | 31.84 | not run | not run | schematic |
| offset_sigma | max 3 mV | offset | 0.6512 | not run | not run | schematic |
| calibration_clocks | max 8 clocks | trim_sweep | 7 | 7 | 7 | schematic |
| calibration_code_error | max 1 LSB | trim_sweep | 1.317 | 1.393 | 1.272 | schematic |
| function_typical | min 26.73 and max 27.27 GHz | calibration | 27 | not run | not run | schematic |
| function_corners | min 26.73 and max 27.27 GHz | calibration | 27 | 27 | 27 | schematic |
| driver_stability | min 1  | stability | 1.001 | 1.001 | 0.9996 | schematic |
| bias_loop_stability | max 20 % | bias_loop | 112.5 | 32.58 | 5.427 | schematic |
| model_agreement | max 3 dB | model | not run | not run | not run |  |
| calibrated_yield | printed (stretch) % | model | not run | not run | not run |  |
| logic_bench | max 0  | logic | not run | not run | not run |  |
| logic_reset | max 0  | logic | not run | not run | not run |  |
| flow_setup_slack | min 0 ns | flow | not run | not run | not run |  |
| flow_hold_slack | min 0 ns | flow | not run | not run | not run |  |
| flow_route_violations | max 0  | flow | not run | not run | not run |  |

The staircase reads about one LSB late with its 5 ns dwell, so calibration_code_error overstates the controller's error (doc/failures.md).

The bias_loop bench of the same run also prints the servo's accuracy (current_error_pct, mean_current_ma against the nominal 50 ohm): at tt the mean current sat 14.8 % above its target (3.62 mA), at slow_cold 35 % below it (2.10 mA), and at fast_hot 53 % off (1.47 mA).

![Output spectrum before and after calibration](doc/calibration_spectrum.png)

The plot is made by `scripts/calibration_demo.py --runs DIR` from the calibration runs of the CI run above (tt, 9 GHz, sample 1). In both samples the calibration ends at code 15, one code below the H2 minimum, and H2 rises from -53 to -43 dBm. It still meets the 30 dB row at tt, but the calibration does not yet reach the second-harmonic minimum (see doc/failures.md).

### Run times
ngspice runs single-threaded; the times below are the elapsed time of each run in that CI run, with eight runs at once on eight cores, so they are close to each run's CPU time.

| Bench | Runs | tt, one run | slow_cold, one run |
|---|---|---|---|
| calibration (191 ns) | 18 | 456 to 533 s | 469 to 598 s |
| harmonics (51 ns) | 9 | 119 to 136 s | 112 to 138 s |
| trim_sweep (356 ns) | 6 | 961 to 971 s | 950 to 951 s |
| offset | 30 samples | about 7 s a sample | not held |
| stability | 3 | about 1.3 s | about 1.3 s |
| bias_loop (140 ns) | 3 | 317 s | 313 s |

The whole `.ci/run` took 38 minutes on 8 cores, about 280 CPU-minutes by the run times above, which is over the 210 CPU-minute budget. The RF decks hold 47 PSP MOS (the plan allowed 40), and each simulated ns costs about 2.4 s.


## Set-up

You need the tools of this machine's image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. Python needs numpy, scipy, scikit-rf, matplotlib and pytest.

To run the main job on a fresh machine, calibrating one fixed-seed mismatch sample at the typical corner with a 9 GHz input, printing the output spectrum before and after calibration, and plotting it to `build/demo/calibration_spectrum.png`:

    make demo

To pass the tests (the command that `.ci/run` calls, after it installs the packages):

    make test

`make test` runs the pytest tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`, the list of rows and parts that are not met or not built yet, each with its reason.
