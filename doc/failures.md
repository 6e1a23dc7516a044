# Design failures

Each entry names the failure as it was seen in simulation, its cause and the fix. Runs are `signoff sim` at the corner named, schematic.

## Input balun drove the bases 3 dB too hard
The first balun, tuned with 0.316 V a side at the source, put 0.45 to 0.55 V on each base with a 6 dB peak at 9 GHz. The source was 3 dB low: 0 dBm available from 100 ohm differential is 0.447 V peak a side behind 50 ohm. The balun was tuned again with the right source against the core's large-signal input admittance (105 fF parallel with 1.1 kohm differential), and now gives 0.36 to 0.41 V a side over 7.6 to 10.4 GHz.

## Driver collectors swung to 3.1 V
With the output transformer still at placeholder values, harmonics at tt showed vce_max_v = 3.1 V and P3 = -23 dBm. The untuned primary presented a high impedance to an overdriven class A pair. Both transformers were then tuned on a nodal model of the coils. The interstage got a target gain instead of the largest one, and its primary is damped by an rppd through a 2 pF MIM so that no DC path joins ct_a and ct_b.

## Servo railed at slow_cold and stalled at fast_hot
The first servo sourced current into vb_core through a PMOS behind a current limiter, with a replica npn and a 1.5 kohm shift resistor. At slow_cold the amplifier's lowest output (0.50 V) left the PMOS pair too little headroom, the servo sat at its clamp, and the tripler drew 0.4 mA a side. At fast_hot the same PMOS was nearly off at mid-range and the integrator took over 40 ns to move. The replica and shift resistor were dropped. The amplifier now drives vb_core through a wide NMOS follower, so vb_core follows the integrator one to one.

## Servo latched at zero current
With the follower, the servo started at vb_core = 0.36 V and stayed there (harmonics tt, 0.08 mA a side). With no tripler current, sense_cm sits at vcc, and the amplifier's input device on the diode side went into triode, so the amplifier pushed the wrong way. Both servo inputs are now divided to 0.6 by matched rhigh dividers (vref through the same 25 kohm that sense_cm sees), which keeps the pair in saturation from zero current to twice the target.

## Reset kicked the reference for 30 ns
When the controller's reset turned the DAC on at t = 0, iref jumped by 90 mV and vref took about 30 ns to recover, which delayed the servo. The DAC's current sources were 10 um long, so their gate capacitance on iref was about 2 pF. They are now 4 um long.

## Comparator latch clock was powered from cmp_en
The first comparator took its latch clock from a PMOS whose source was cmp_en, so cmp_en supplied about 25 uA. The controller's bridge must drive MOS gates only, as a logic output would. The clock is now an inverter from vcc, and cmp_en gates a device in the latch tail.

## Staircase read one LSB late
With 5 ns a code, trim_sweep at tt put the crossing of the sensed difference at 16.3 while the controller ended at 15 (code_error 1.22 and 1.32 LSB). Within each dwell the sensed difference was still moving by 1 mV every 0.44 ns: it settles with about 3.7 ns, set by the sense filter and the comparator's 1.4 pF input pair. Read at the end of a 10 ns dwell, code 16 gave -3.3 mV before the search and +2.9 mV in the staircase, so the true crossing sits near 15.5 and the controller's code is right. A 10 ns dwell makes the run 516 ns long, which did not finish within sign-off's 30 minutes under CI load, so the bench is back at 5 ns and the row stays open.

## Calibration lands one code off the H2 minimum
In every calibration run of the two fixed-seed samples the code ended at 15 or 16, and H2 after calibration was up to 10 dB worse than at code 16. Static runs then held codes 14 to 18 through test_load on the whole circuit with mismatch (seed 1, fin 10 GHz, each code for two clocks, scratch decks at tt and slow_cold). The settled sensed difference crossed zero at code 15.81 at both corners, and a linear fit of the complex H2 put its null at 15.93 (tt) and 15.90 (slow_cold). The current balance and the H2 null therefore agree within 0.12 code, so driver mismatch, base current in rtrim and rsense mismatch do not separate them measurably. The settled decision matched the static sign at every code.

The code was lost in the DAC. The rounding unit shifted the trials by a quarter code instead of a half (see the next entry), so the search returned floor(c + 0.25). The scaled-width bit sources put code 16 off balance by 0.21 LSB at tt and 0.48 LSB at slow_cold on top of it. Both are mended at their causes, and with half-code rounding the search returns round(15.81) = 16. The trim_sweep run at tt (both fixed-seed samples, fin 9 GHz) then ended at code 16 with a code error of 0.03 and 0.16 LSB. The old comparator's own share, with its output buffer loaded on one side only, was not measured before that circuit was replaced.

## Rounding unit was a quarter code
The rounding unit sank 1 uA from side a alone, half a unit on one side, while a code step moves a whole unit from side a to side b. The trials were therefore shifted by a quarter code. The rounding unit is now one whole unit on side a, and rtrim is 250 ohm, so a code step is 1 mV differential. dac_steps at tt reads a rounding step of 0.509 LSB and an LSB of 1.11 mV.

## DAC weights set by device width
Each bit source was one device of scaled width (0.4 to 6.4 um at 4 um length), so narrow-width effects set the weights. dac_steps read a worst step error of 0.41 LSB at tt and 0.84 LSB at slow_cold, and code 16 off balance by 0.21 and 0.48 LSB. Every source is now made of identical 0.5 um by 5 um fingers, with ng = 2^k on one instance a bit, and the step error reads 0.028, 0.034 and 0.020 LSB at tt, slow_cold and fast_hot. One instance a bit keeps the RF decks within 40 MOS, at the price of one mismatch draw for each bit.

## Trim step settled too slowly for a 5 ns staircase
The DAC's differential step settled through 500 ohm of rtrim into 5.4 pF of centre-tap MIMs, and a 750 ohm sense filter followed, so the staircase read each code late and calibration_code_error read 1.32 LSB at tt. rtrim is now 250 ohm, the centre-tap MIM between bias_a and bias_b 1.2 pF, and the filter 500 ohm. dac_settle puts a 16-code step within a quarter LSB at the sense nodes in 10.2 ns at tt, 11.3 ns at slow_cold and 9.5 ns at fast_hot. The tail is already present at ct_a and ct_b, so it is the core's current response and not the filter. The staircase now dwells 4.5 ns and reads the last 1.5 ns of each code.

## Comparator and DAC over the MOS budget
The DAC and the comparator held 35 PSP MOS against the 30 that the RF decks can spend on them. The comparator's output buffers were removed (cmp_out is now the latch node, with a 5 fF MIM balancing the other side), its latch is enabled through the source of the clock pull-up instead of a tail switch, its preamplifier runs while cmp_en is low, and bit 0 of the DAC switches into side b only. The pull-up then draws up to 24 uA from the controller's cmp_en output, which the output cell must source. cmp_out now holds a low decision for 2.15 ns after clk rises at tt (2.68 at slow_cold, 1.69 at fast_hot, cmp_hold) instead of about 0.5 ns, and holds a high one through the precharge.

## Servo stalls at fast_hot and overshoots at tt
At fast_hot the first servo settled with vb_core at 0.37 V and 0.7 mA a half, and at tt the 5 % reference step of bias_loop came at 60 ns while the servo was still ringing from start-up (overshoot 112 %). The cause of the stall was the target, not the amplifier: the two dividers mixed rhigh and rppd, so the servo aimed at 3.6 mA a half at tt, 5 mA at slow_cold and 0.45 mA at fast_hot. Both inputs are now 7/8 dividers of one rppd unit, the reference string a copy of one sense string with its filter resistor. A PMOS output stage with 6 pF of Miller compensation replaced the NMOS follower, whose top (0.55 V at slow_cold) was below the bias that the servo needs there (0.59 V with RF, 0.88 V without). bias_loop now reads an overshoot of 0.5 to 1.2 % and a current error of 0.9 to 1.7 % at the three corners, with the step moved to 90 ns.

## Servo divider strings settled slowly
The first rppd dividers used 52 kohm units, whose distributed capacitance made the strings settle over tens of ns, so during the supply ramp the servo aimed at about twice the current. 12.8 kohm units bring the strings' RC under a nanosecond. A MIM divider tried to speed up vref_div sat at its capacitive ratio and relaxed over about 70 ns, so it was removed.

## Replica limiter failed the start-up row without RF
An npn on vb_core that sank current from sense_cm, as the clamp of review finding D4 proposed, held the current without RF at 0.046 mA a half at tt (98.5 % error), which fails bias_startup with rf_level 0. It also saturated at start-up and loaded vb_core. It was removed, so the servo holds 3 mA a half without RF, and vb_core sits above its RF point until RF arrives.

## Servo target read behind the filter
The post scripts read the current from sense_a and sense_b, which sit one filter resistor times the divider current below ct_a and ct_b, so the current read about 5 % high. They now read ct_a and ct_b.

## Driver collectors overshoot while the servo settles
In a harmonics run at tt with fin 8 GHz, the driver's collectors reach 1.684 V 24 to 31 ns after a 5 ns supply ramp with the LO present, and 1.42 V once the servo has settled (scratch copy of the bench with the collector saved, 106 ns). At power-up the servo drives vb_core to 0.62 V against its RF point of 0.51 V, the core draws about 15 mA a half, and vb_core then falls at about 2.5 mV/ns because its only pull-down is a 6 kohm rppd into about 8 pF. Three changes were tried on scratch copies at tt and 8 GHz:
1. A 0.6 pF MIM from vcc to the amplifier's output, to hold the output device off during the ramp: the peak stayed at 1.684 V.
2. A stronger pull-down on vb_core (rppd of 1.6, 2.3 and 3.1 kohm in place of 6 kohm): the peak fell to 1.44, 1.55 and 1.60 V, but the servo's second stage lost gain and the current settled 48 %, 12 % and 3 % below its target.
3. A supply ramp of 40 ns in place of 5 ns: the peak stayed at 1.68 V (original pull-down) and 1.63 V (3.1 kohm).
The same scratch runs showed that with the 6 kohm pull-down the servo rang after power-up: the current fell to 0.9 mA a half at 76 ns and was still 2.8 mA at 100 ns, inside the benches' measurement windows. With 3.1 kohm it settled within 3 % of its target by 50 ns without ringing in that scratch run, and the peak fell to 1.604 V. The 3.1 kohm pull-down then failed a whole sign-off run of the main configuration at tt and slow_cold: bias_loop read a current error of 19 % and 17 % and an overshoot of 24 % and 85 %, and startup with RF absent held 0.17 mA a half at tt (94 % error), because the output stage could no longer hold vb_core at its no-RF bias. It was reverted to 6 kohm. The pull-down called 6 kohm here is rppd w = 1 um, l = 24 um with b = 3, which reads 25.7 kohm at typical, because each bend adds about 6.5 kohm.

The cause was the servo's behaviour at power-up. The first stage's 48 uA tail into the 6.1 pF Miller capacitor limited vb_core to about 8 mV/ns, and once the output device was off only the pull-down discharged vb_core. During the supply ramp the Miller capacitor also held the output gate near vb_core, so the output device was fully on and drove vb_core past its RF point before the amplifier could act. A fourth attempt rebuilt the amplifier and delayed the driver, still with 10 MOS. The tail is 3.1 kohm (about 110 uA), the input pair 4/1 um, and the mirror 28/0.5 um at the current density of an 80/0.5 um output device, so d1 and vctl stay within 40 mV of each other. The pull-down is 7.8 kohm and the Miller compensation 3.8 pF with 1.6 kohm, and a 0.9 pF MIM from vcc to vctl holds the output device near off during the ramp. A 1.9 pF MIM from vcc to pbias keeps the driver replica off for 10 ns or more after the ramp, so the driver starts after the worst of the core's transient. The figures below come from scratch copies of the harmonics bench that end at 60 ns and save vb_core, the collectors and the centre taps (settling is the last time the period-averaged mean half current leaves 1 % of its mean over 55 to 60 ns), and from `signoff sim` of startup, bias_loop and harmonics on the main configuration.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| settled within 1 % after power-up with the LO, 8 GHz | 30.3 ns | 47.3 ns | 38.4 ns |
| peak mean half current in that run, 8 GHz | 5.7 mA | 3.1 mA | 17.5 mA |
| highest HBT collector in that run, 8 GHz | 1.419 V | 1.317 V | 1.518 V |
| highest HBT collector in that run, 9 and 10 GHz | | | 1.457 and 1.440 V |
| bias_startup, RF absent and present | 0.97 and 0.41 % | 1.83 and 0.77 % | 0.58 and 2.48 % |
| servo_accuracy | 0.21 % | 0.88 % | 2.15 % |
| servo_tracking | 0.19 % | 0.11 % | 0.32 % |
| bias_loop_stability | 0.33 % | 0.92 % | 0.38 % |
| p3 and h1 rejection, harmonics at 9 GHz | 0.43 dBm, 34.7 dB | 0.47 dBm, 34.9 dB | 1.46 dBm, 35.4 dB |

The collectors now peak within a few mV of their settled values, so vce_max and cal_vce_max should hold; they stay on the pending list until a whole sign-off run confirms them. The settling misses the 30 ns budget at slow_cold and fast_hot. A fixed capacitor from vcc cannot set the output gate right at every corner: at fast_hot the output device is still strong at the end of the ramp and the core reaches 17 mA for a few nanoseconds, while at slow_cold it starts weak and vb_core climbs from about 0.35 V. With 2.7 pF and a 2 kohm zero resistor the power-up settled in 33, 41 and 35 ns at tt, slow_cold and fast_hot, but bias_loop read an overshoot of 26.5 % at slow_cold (18.5 % with 1.6 kohm), so 3.8 pF was kept. The startup runs and bias_loop at slow_cold were made with 1.4 pF on pbias, which moves only the driver's start.

## Driver collectors still exceed 1.6 V
The class A driver is overdriven by the interstage, so its collectors reached 1.79 V at tt and 8 GHz and 1.97 V at fast_hot. The output transformer's impedance at the driver's collectors was lowered from 19 to 29 ohm to 10 to 19 ohm over 24 to 30 GHz (lpri 26 pH, kps 0.4), and the driver runs 9.5 mA a side on three Nx = 9 devices. In a chain of the real RF blocks with the core held at 3.0 mA a half, the driver's peak is then 1.37 to 1.51 V in steady state. The whole-circuit harmonics runs still read 1.61 to 1.71 V at tt (8 and 10 GHz) because the servo started high without RF and the core saturated when the RF arrived. A centre-tap feed resistor of 7.5 ohm held a 2.2 times overdrive to 1.53 V, but it made the driver's common mode potentially unstable (mu 0.92 to 0.95), because the cross-coupled neutralisation doubles the common-mode feedback capacitance, so it was removed.

## Core neutralised for one device
The core's cross-coupled MIMs of about 14 fF matched one Nx = 8 device's Cbc, not the 56 fF of a half of four (a scratch .ac of one device at Vbe 0.52 V and Vce 1.05 V gave 14.1 fF at tt, 13.0 at fast_hot and 15.2 at slow_cold). The core's differential reverse isolation at 27 GHz was 9.3 dB (6.1 dB without neutralisation). With 6.1 um MIMs (57 fF) it is 39.6 dB (benches/core_isolation.sp at tt). The interstage then delivered about 4 dB more drive, which was taken back with the secondary's damping resistor.

## Driver marginally unstable at 57 GHz
At fast_hot the driver's differential mu dipped to 0.99955 near 57 GHz, because its neutralisation of 30 fF was below a side's Cbc of 36 fF. Sized to the new side's Cbc (about 48 fF, 5.6 um MIMs), the dip is gone, and mu_min is 1.0011 to 1.0012 at every corner, set at 209 GHz on the outer ports, where ideal coils and MIMs approach the lossless limit.

## Calibration one code off at fast_hot
In the clean-clone CI run of this revision, trim_sweep at fast_hot ended at code 15 for fixed-seed sample 1 while the settled staircase crossed zero 1.08 LSB away (0.74 LSB for sample 2, at most 0.67 at tt and slow_cold). The sensed step is smallest at fast_hot (2.3 mV an LSB on average against 2.8 at tt), so the comparator's offset and the trial's settling weigh most there. The first attempt was the DAC, rounding and settling repairs described above, which left this corner open.

The trim_sweep run at fast_hot (both fixed-seed samples) repeats the CI figures. Sample 1 ends at code 15 with its crossing at 16.08 (1.08 LSB), sample 2 at code 17 with its crossing at 16.26 (0.74 LSB). The table gives each trial with sense_a - sense_b averaged over the last 13 input periods before clk falls, the half that the comparator reported as drawing more, and the staircase at the trial code and half a code below it, which is where the rounding unit puts the trial.

| Sample | Trial code | Sensed before the decision | Decision | Staircase at the code | Staircase at code - 0.5 |
|---|---|---|---|---|---|
| 1 | 16 | +1.147 mV | a, bit 4 cleared | +0.227 mV | +1.241 mV |
| 1 | 8 | +20.871 mV | b | +20.337 mV | +21.163 mV |
| 1 | 12 | +10.988 mV | b | +10.109 mV | +11.224 mV |
| 1 | 14 | +6.006 mV | b | +4.980 mV | +6.022 mV |
| 1 | 15 | +3.373 mV | b | +2.256 mV | +3.618 mV |
| 2 | 16 | +1.665 mV | b | +0.700 mV | +1.803 mV |
| 2 | 24 | -17.906 mV | a | -19.166 mV | -17.765 mV |
| 2 | 20 | -8.246 mV | a | -9.218 mV | -7.973 mV |
| 2 | 18 | -3.278 mV | a | -4.279 mV | -3.141 mV |
| 2 | 17 | -0.627 mV | b, bit 0 kept | -2.002 mV | -0.651 mV |

The trials are settled, because the means 2 ns and 0 ns before the decision differ by at most 0.09 mV. Each trial sits within 0.25 mV (0.1 LSB) of the staircase half a code lower, which covers the rounding unit's own error and the latch's kickback, and the staircase still moves by at most 0.15 mV inside its read window. The first decision of sample 1 is wrong, because +1.147 mV means that half b draws more, yet the comparator cleared bit 4. To measure the offset in the whole circuit with the same mismatch draw, a scratch copy of the run put a voltage source in series with the comparator's input a, held code 16 without calibration and searched the source's value over seven decisions at 50 MHz with RF on. The comparator reports that half a draws more whenever sense_a - sense_b is below +2.23 mV (+2.19 to +2.27) for sample 1 and -0.60 mV (-0.63 to -0.57) for sample 2. Both agree with the trials' decisions. At the local step of 2.03 mV between codes 15 and 16, the offset of sample 1 moves the point that the search resolves from 16.08 to 15.0, which the half-code rounding returns as 15. The offset therefore accounts for the whole 1.08 LSB. At the deciding trial, settling, the rounding unit and kickback together account for 0.09 mV (0.05 LSB), and the decision order and the post's interpolation for nothing measurable. Sample 2 lost a code the same way at its last trial (-0.627 mV, bit 0 kept).

About 0.9 mV of the offset is the drawn comparator's own, without mismatch, and the rest (about 1.3 mV) is the sample's mismatch. cmp_offset on the extracted comparator reads -0.85 mV at fast_hot, -0.07 mV at tt and +0.14 mV at slow_cold without mismatch (-0.98 mV at fast_hot with merged fingers, as in the whole circuit), and over 30 draws a mean of -0.82 mV with a sigma of 0.82 mV at fast_hot against -0.04 and 0.56 mV at tt (the bench's sign is sense_b - sense_a). The dummy MIM on out_a matches the controller's 5 fF at typical capacitance only. At fast_hot the MIM is 10 % smaller, and the latch is almost four times more sensitive to the imbalance than at slow_cold. Moving the 5 fF load by 0.5 fF moves the offset by 0.76 mV at fast_hot, 0.35 mV at tt and 0.20 mV at slow_cold. The sigma grows at fast_hot because the preamplifier's input pair sits at a drain-source voltage of 0.11 V there (pre_a at 1.018 V, pre_s at 0.909 V). Its output conductance (125 uS) is then more than half the load's, and the preamplifier's gain falls to about 3.5, so the latch's mismatch weighs more.

Attempt 2 redrew nothing. It moved the controller-load balance to fast_hot in scratch netlists. A 1.94 um dummy MIM in place of 1.83 um brings the nominal offset to +0.03 mV at fast_hot, but to +0.38 mV at tt and +0.42 mV at slow_cold (bench sign). In the whole circuit, sample 1's offset fell from 2.23 to 1.29 mV (1.26 to 1.32), still above the +1.147 mV of its first trial, so that run would still end at code 15. The change was not adopted, because it does not meet the row and costs offset at tt and slow_cold.

Attempt 3 was a block-level screen of a larger comparator on the merged netlist at fast_hot, with the same 12 mismatch seeds for both: input pair 200/2 um, latch input pair 48/2 um, cross-coupled NMOS 16/1 um and PMOS 8/0.5 um, with the 1.94 um MIM. The sigma went from 0.92 to 0.80 mV, far from what the row needs, so it was not drawn.

The row stays out of reach with this comparator. To stay within 1 LSB at every crossing position, the offset must remain below half a code, about 1.0 mV at fast_hot. With the offset that the block shows at fast_hot (mean 0.82 mV, sigma 0.82 mV), 35 % of draws exceed half a step of 2.3 mV. Taking the crossing's position as uniform and the offset as Gaussian, about 8 % of samples then land more than 1 LSB off, 2.6 % without the nominal offset, and 0.2 % with no nominal offset and a sigma of 0.5 mV. The preamplifier cannot give that gain at fast_hot, because the sense common mode (vcc - 0.14 V) and the resistor loads leave its input pair no headroom, and an offset-cancelled comparator needs MOS that the RF decks do not have (40 of 40). calibration_code_error stays on the pending list.

After the servo's rework (the entry "Driver collectors overshoot while the servo settles"), the same two samples ended at code 16 at every corner, with code errors of 0.17 to 0.25 LSB in the clean-clone CI run of commit eee8190, and the row is met. At fast_hot the staircase of sample 1 now reads +0.53 mV at code 16 (crossing at 16.18) against +0.23 mV before, and its first trial was decided for half b. Why the trial moved by more than the staircase was not measured. The analysis above still holds for other mismatch draws at fast_hot, so the comparator's offset there stays on the pending list.

## CI over its time aim
The clean-clone CI run before the servo's rework took 3,672 s, and the landing run 3,951 s, against an aim of 45 minutes. Three changes were tried. The RF decks were first cut from 47 to 40 PSP MOS (see "Comparator and DAC over the MOS budget"), because each MOS costs about 0.04 s of CPU a simulated nanosecond whether it switches or not. The faster servo then let every whole-circuit bench measure or raise enable at 60 ns instead of 100 ns (calibration 234 to 194 ns, trim_sweep 390 to 350 ns, harmonics 106 to 66 ns, bias_loop 140 to 95 ns, startup 160 to 90 ns). KLU in place of the default sparse solver was tried on a scratch copy of the harmonics deck, but that run stopped advancing once the d_cosim controller started, so it was not used.

A fourth change raised reltol from 1e-3 to 2e-3 in the whole-circuit decks. In the staircase deck it took 17 to 20 % fewer time steps at slow_cold and fast_hot (both fixed-seed samples), with the same end codes and the sign change moved by 0.003 to 0.031 LSB. In the calibration deck at slow_cold and 10 GHz it took 25 % fewer steps but moved the calibrated H2 rejection by 1.1 and 1.3 dB (31.4 to 30.3 dB for sample 2) and P3 by 0.3 dB, so only the staircase deck runs at 2e-3. The harmonics, bias_loop and startup decks were not tried again.

A fifth change raised the staircase deck's largest time step from 2 ps to 4 ps. Over its six sign-off runs (three corners, two fixed-seed samples) it took 11 to 13 % fewer time points with the same end codes and the sign change moved by at most 0.036 LSB, but each run took as long or longer (376 to 557 s against 329 to 525 s, four runs at once), because with the limit raised the truncation error still holds the step near 2.2 ps on average (2.0 ps at the 2 ps limit). Why each step cost more was not measured. The limit stays at 2 ps.

The buffered comparator, its offset at every corner, the model's 10 GHz comparison, the driver's benches and the degenerated driver then took the `.ci/run` of commit 1c15339 to 187.1 CPU-minutes, 1.23 times the 152.0 of commit 3c04157 measured the same morning on the same idle machine. The calibration deck now runs at reltol 2e-3 as well. Its calibrated H2 rejection sits 7 dB or more above its row since the balun's bypass change, where it sat 1.4 dB above it when this was first tried. `signoff sim` of the calibration bench at tt and 10 GHz on both fixed-seed samples, at 1e-3 and 2e-3 side by side, took 565 and 370 CPU-s, with the same end codes (17 and 19), P3 after calibration 0.21 dB higher, the supply power 0.5 mW higher (38.97 against 38.48 mW at most) and the calibrated H2 rejection 0.3 and 1.8 dB lower (45.9 and 48.1 dB against 46.2 and 49.9 dB). At slow_cold and 10 GHz the two read 37.8 and 43.6 dB against 38.8 and 44.0 dB, with P3 0.25 dB and the supply power 0.6 mW higher. The harmonics deck was run at 2e-3 as well. At 9 GHz without mismatch P3 moved by 0.003 and 0.03 dB, the supply power by 0.1 mW and the servo's settling by 0.25 and 0.7 ns at tt and slow_cold, but in the `.ci/run` of commit 4aaeb73 the supply power at tt and 10 GHz read 40.07 mW against 39.55 mW at 1e-3, past the 40 mW of supply_power, so the harmonics deck keeps the default. That run took 154.9 CPU-minutes, 1.02 times commit 3c04157. The comparator's offset benches now halve their search interval nine times instead of twelve, which reads the offset to 0.017 mV and took 193 CPU-s against 246 CPU-s for 30 draws at fast_hot, with a sigma of 0.725 against 0.726 mV. Raising enable at 40 ns instead of 60 ns in the calibration and staircase decks, with every later event 20 ns earlier, was also tried: the calibration at slow_cold and 10 GHz had not finished when the shortened run ended at 174 ns, on both samples. The controller leaves reset on the second clk edge after rst_n rises, at 41 ns, which likely hides the enable edge, but that was not looked into further, and the decks keep enable at 60 ns.

## Driver collectors overshoot when the LO arrives late
Without RF the servo holds the core at 3 mA a half in class A, with vb_core at 0.73 V at fast_hot, 0.80 V at tt and 0.87 V at slow_cold, about 0.29 V above its bias with RF. In the lo_late bench, where the LO starts 100 ns after the supply, the core's mean current jumped to about 18 mA a half within one period and the core saturated, and the driver's collectors reached 1.807 V at fast_hot and 8 GHz (106.5 ns), 1.636 V at tt and 8 GHz and 1.618 V at fast_hot and 10 GHz (scratch copies of the bench that also save the collectors, schematic blocks, no mismatch). The collectors peak while vb_core falls and the core leaves saturation, but at fast_hot they already reach 1.567 V (8 GHz) and 1.601 V (10 GHz) within the LO's first nanosecond, before anything that senses the core's current can act. Three changes were tried on scratch copies, at fast_hot and 8 GHz:
1. An ideal current sink that pulled vb_core to its RF bias within 1 ns (and within 3 ns) of the LO's start: the collectors still reached 1.762 V at 101 ns, as the core left saturation, and 1.816 V (1.806 V with the 3 ns ramp) once the sink let go and the servo's output stage pushed vb_core back up. A faster servo that also sinks cannot keep the driver under 1.6 V.
2. A driver whose base bias self-limits, 1 and 2 kohm between the replica and the driver's centre tap with 54 and 108 kohm in the replica's own base: 1.733 and 1.703 V. The driver's base bias fell by only 28 mV, so its overdrive comes from the larger drive, not from a rise of its average current.
3. The driver held off while the sensed current exceeds its target by about 20 %, from a second input pair on sense_cm and vref_div with a tail, mirror and sink taken from iref (seven MOS): the transient was gone, but the collectors still reached 1.566 V in the LO's first period, and the comparator acted 1.5 ns after the LO's start, too late for the 1.601 V of the first nanosecond at 10 GHz. A first version whose output idled half on kept the driver off at fast_hot altogether.

The driver is now held off while there is no RF. An npn13G2 (Nx = 1) with its base on vb_core through 25 kohm runs at the core's class A current density, and while vb_core sits within about 80 mV of that level it pulls the node lit low against 100 kohm. A PMOS then pulls pbias to vcc and turns the replica off. When the LO arrives, vb_core falls, lit rises through the 100 kohm into a 0.2 pF MIM to ground, and the replica wakes about 25 ns later, by which time the servo has brought the core back near its target. The LO's first periods then meet an unbiased driver. With the MIM to vcc instead, lit started high with the supply, and an LO arriving 20 ns after the supply at tt and 8 GHz, while the servo was still taking the core to class A with the driver on, took the collectors to 1.646 V. With the MIM to ground the same run reads 1.447 V, and with the LO present from the start the driver wakes about 25 ns after the supply instead of 10 ns. The stability bench and the model's network deck ground the bias generator's sense input, so its servo idles with vb_core low and the driver biased, as with RF. The stability bench now refuses an operating point that draws under 10 mA, because an unbiased driver is passive and its mu would pass for the wrong reason.

| lo_late, no mismatch | tt | slow_cold | fast_hot |
|---|---|---|---|
| highest collector, 8 and 10 GHz | 1.397 and 1.376 V | 1.317 and 1.431 V | 1.498 and 1.406 V |
| within 1 % after the LO's start, 8 and 10 GHz | 34.3 and 34.7 ns | 44.4 and 45.3 ns | 38.6 and 39.0 ns |

The later start of the driver lengthens the servo's settling after a supply ramp with the LO present (harmonics, `signoff sim`, no mismatch): 36.5 ns at tt and 8 GHz, 41.7 ns at fast_hot and 8 GHz, 48.1 and 48.6 ns at slow_cold and 8 and 10 GHz, against 30.5, 38.6 and 48.0 ns before. bias_loop reads an overshoot of 1.18, 3.03 and 1.04 %, a servo accuracy of 0.22, 0.95 and 2.20 % and a tracking error of 0.23, 0.38 and 0.34 % at tt, slow_cold and fast_hot, and startup reads 2.13 and 0.73 % at slow_cold and 0.58 and 2.57 % at fast_hot without and with RF. The model bench at tt reads an agreement of 1.39 dB and the stability bench at tt a mu of 1.0011. The bias_loop, model and stability runs were made with the MIM to vcc, which makes no difference to them, because bias_loop starts from an operating point with lit low in both cases and the model and stability decks hold lit high.

## Driver over-neutralised at a passive crossing
The crossing run with ff transistors, wcs passives, 1.26 V and 85 C read a differential mu of 0.932 at 27.5 GHz on the outer ports, because the 5.6 um neutralisation MIMs, sized to a side's Cbc at typical, grow with the MIM corner while Cbc shrinks with the HBT corner. The stability bench on runs/crossings.toml and on the main configuration was repeated with the MIMs at 5.2 to 5.4 um. The least mu over the seven corners was 0.9967 (ss_passives_bcs) at 5.2 um, 0.99814 at 5.25, 0.99951 at 5.3, 0.99999 at 5.32, 0.99987 (ff_passives_wcs) at 5.33, 0.9992 at 5.35 and 0.9967 at 5.4 um, each dip between 55 and 70 GHz on the driver's ports. A series rppd of 26 or 52 ohm in each neutralisation path made it far worse (mu 0.51 and 0.16). The MIMs are now 5.32 um. The three sign-off corners read 1.0011 to 1.0012, and the ss_passives_bcs crossing stays 1e-5 below 1, which a fixed MIM cannot avoid at both crossings.

A third attempt put a resistor of the kit's rsil in each base lead of the driver, with the neutralisation MIMs on the device side of it. At 5.2 ohm (4 by 1.7 um) and 3.1 ohm (4 by 0.5 um) the least mu over the four crossings was 1.0009 and 1.0008, but P3 at tt and 9 GHz fell by 1.2 and 0.8 dB against the same circuit without them (with the balun change of the next note), because the driver's input impedance is only a few ohms. At 1.6 ohm (8 by 0.5 um) the least mu is 1.0006 (ff_passives_wcs, 76 GHz) and P3 falls by 0.4 dB, so that size was kept. With both changes, `signoff sim` of the harmonics and calibration benches read a worst calibrated H2 rejection of 31.8 dB, P3 of -0.13 dBm at tt and 9 GHz and a supply power of at most 38.6 mW at tt.

## Conduction angle over 90 degrees at a passive crossing
The crossing run with ff transistors, wcs passives, 1.26 V and 85 C read a conduction angle of 90.16 degrees in the core's own bench, and fast_hot read 89.39, because the pulse widens with temperature at the servo's fixed 3 mA a half. In a scratch copy of that bench a source 1 dB stronger narrowed the angle by about 4.3 degrees. Raising the balun's coupling from 0.85 to 0.87 and 0.88 widened it instead (91.7 and 92.5 degrees), while 0.83 raises the base swing by 0.1 to 0.4 dB over 7.6 to 10.4 GHz (an .ac run against the core's large-signal input admittance) and narrows it. The coupling is now 0.83. The core's bench reads 85.2, 82.3 and 87.9 degrees at tt, slow_cold and fast_hot, and 81.1 to 88.6 degrees at the four crossings (`make crossings`). In `signoff sim` of the harmonics and calibration benches on this change alone, before the driver's base resistors of the note above, the worst calibrated H2 rejection rose from 31.4 to 31.9 dB and P3 at 9 GHz and tt from 0.09 to 0.30 dBm, and the supply power at tt and 10 GHz rose from 38.8 to 39.4 mW, against 40 mW, because the class A driver draws more when it is driven harder.

## Model 6 dB off the transistors at code 8
The first model took the current slope dIdc/dVb of a half from the fitted pulse exp(x cos phi) with its series resistance. At tt the fit matches the core's I1/Idc and I3/Idc with x = 9.08 and 0.19 ohm, and its slope is 104.5 mS. The model then put H2 rejection at code 8 at 24.2 dB, against 30.1 dB on the transistors, and its sensed step came out at 5.8 mV an LSB. A core run with its bias split by 3.9 mV between the halves gives 61.4 mS, so the sensed step is 3.4 mV an LSB. The current of a half therefore grows more slowly with its bias than a pulse of fixed drive allows. The likely cause is the drive at each base falling as its half draws more, through the base's current-dependent input admittance on the balun's secondary, which was not measured. The bench now takes dIdc/dVb from that split run and keeps the pulse for the harmonic ratios and dI2/dIdc (1.540 from the pulse, 1.459 from the split run). The model then reads 28.8 dB at code 8 against 30.1 dB at tt, 25.1 against 26.7 dB at slow_cold and 33.2 against 34.6 dB at fast_hot, at most 1.64 dB apart.

## H2 floor from the core's base-collector capacitance mismatch
At slow_cold and 10 GHz, fixed sample 2 read H2 rejections of 33.1, 31.7, 29.2 and 24.8 dB at static codes 12, 14, 16 and 20, with no null in reach, and its calibration ended at code 14 (31.8 dB). The same draw calibrated to codes 17, 16 and 14 at 8, 9 and 10 GHz. With the core's draws off the null was 53 to 60 dB deep at code 16, so the core's own area draws made the residue.

The cause was found in hand runs of the h2_vs_code deck of a `signoff sim` run (slow_cold, 10 GHz, fixed sample 2, 66 ns). Each core npn13G2 was replaced by a copy of the kit's model card in which the area factor is split into separate factors for the saturation currents, the high-current knees, the B-E capacitances, the B-C capacitances, the C-S capacitance, the resistances and the thermal network. Each factor was set to the instance's own draw or to 1. Note that `mm_ok=0` cannot be used for this, because it shifts every later draw of the deck: with one core instance's draw off, the next instance took the value of the first one and the driver's first device moved from an area of 0.80 to 1.27. The kit's instances were therefore left in the netlist with their draws, idle with every terminal on ground. With every factor at its draw the copy read 29.22 dB at code 16, the same as the plain run. `scripts/core_isolation.py run --template FOLDER --code 16 --groups cbc` repeats such a run from a run folder of h2_vs_code, and its `table` command reads the balance, the null and the floor from two codes. The areas of this draw are 4.265 on half a and 3.799 on half b, a difference of 1.65 sigma.

The complex H2 at the output moves along one straight line with the code, 4.95 mV a code. In the table, the null is the code at which the in-line part of H2 crosses zero, the floor is H3 over the part at right angles to that line, which no code removes, and the balance is the code at which the two halves' average currents are equal. The last column is the common-mode 3f0 at the bases.

| Area factor at the draw | Balance | Null | Floor | Base common-mode 3f0 |
|---|---|---|---|---|
| none | 15.93 | 15.80 | 63.0 dB | 0.02 mV |
| saturation currents and knees | 13.61 | 13.46 | 62.2 dB | 0.17 mV |
| resistances | 14.19 | 13.85 | 47.3 dB | 0.23 mV |
| B-E capacitances | 18.75 | 18.57 | 56.7 dB | 0.37 mV |
| B-C capacitances | 14.75 | 13.18 | 31.6 dB | 6.11 mV |
| C-S capacitance | 15.98 | 15.92 | 64.3 dB | 0.07 mV |
| thermal network | 16.01 | 15.88 | 63.2 dB | 0.01 mV |
| all | 13.76 | 12.00 | 33.1 dB | 5.92 mV |
| B-C capacitances, with each neutralisation MIM sized to the B-C area of the half it neutralises | 20.33 | 20.47 | 67.2 dB | 0.36 mV |

The shifts add up, and so does the part at right angles. The trim removes the saturation currents and the knees exactly, and the B-E capacitance and the resistances shift the balance and the null together within 0.4 code. The B-C capacitance alone makes the floor and moves the balance 1.6 codes away from the null. The drive does not cause it: the base swings of the two halves stay within 0.12 dB and 0.2 degrees of each other in every run. Each of the eight instances alone moves the collector's 2f0 at right angles by 300 to 410 uA for each unit of its area deviation, with opposite signs in the two halves, and the eight sum to the whole (-166 against -169 uA).

Each half's Cbc follows the area of its own four devices, while its neutralisation MIM does not. The halves therefore feed unequal 3f0 currents from the collectors into the bases, and their difference is a common-mode 3f0 current. The bases see it through the balun secondary's common-mode inductance, lsec (1 - kss) = 107 pH a half, in series with the 0.6 pF bias bypass and shunted by the core's input capacitance, which has its parallel resonance near 40 GHz and reads 21 ohm at 30 GHz (an .ac run of the balun with 210 fF on each base). The class C pulses mix that common-mode 3f0 with the differential fundamental into differential 2f0 in quadrature with what the trim moves. At 8 GHz the collectors swing 0.09 V a side at 3f0 against 0.39 V at 10 GHz, and the bases' common-mode impedance is 8.4 ohm at 24 GHz, which is why the residue grows with fin.

The bias bypass is now 0.3 pF (14.2 um MIMs), which puts the series resonance with the common-mode inductance near 27 GHz and holds the common-mode impedance to 6.4 ohm at 24 and 30 GHz. In the same hand runs at 10 GHz the base common-mode 3f0 fell from 5.92 to 2.34 mV, the floor rose from 33.1 to 39.3 dB, and the balance and the null are 0.55 code apart (18.97 and 18.42). The same runs with `scripts/core_isolation.py` at codes 12 and 16 put the balance and the null of sample 2 at 20.29 and 20.44 at 8 GHz (floor 66 dB) and at 19.94 and 19.78 at 9 GHz (floor 92 dB), and those of sample 1 at 16.78 and 16.37 at 10 GHz (floor 45.2 dB). A higher coupling of the secondary halves (kss 0.97) gave a floor of 41.2 dB, but it rests on a coil that has not been drawn, so it was not adopted. Ten times the interstage's centre-tap bypass made the floor worse (25.0 dB with the B-C draws alone), because the collectors' 3f0 swing rose to 0.48 V a side. A neutralisation that tracks each half's Cbc would remove the floor, as the last row shows, but a MIM or a separate device cannot follow the draws of the half's own devices.

The table gives `signoff sim` of the calibration bench with the 0.3 pF bypass on both fixed samples: the H2 rejection at code 16 before calibration, after calibration, and the end code in parentheses. Every run ends at least as high as the smaller of its code-16 value and 40 dB, and the worst is 38.8 dB (slow_cold, 10 GHz, sample 2), against 31.8 dB before.

| Corner | fin | Sample 1 | Sample 2 |
|---|---|---|---|
| tt | 8 GHz | 58.8, 56.5 dB (17) | 45.2, 62.4 dB (20) |
| tt | 9 GHz | 54.6, 52.7 dB (17) | 37.5, 65.2 dB (20) |
| tt | 10 GHz | 52.3, 45.5 dB (17) | 36.5, 50.0 dB (19) |
| slow_cold | 8 GHz | 54.0, 57.7 dB (17) | 41.2, 60.4 dB (20) |
| slow_cold | 9 GHz | 48.2, 53.1 dB (17) | 34.5, 62.5 dB (20) |
| slow_cold | 10 GHz | 44.3, 43.6 dB (17) | 34.6, 38.8 dB (19) |
| fast_hot | 8 GHz | 61.9, 59.8 dB (17) | 47.7, 57.1 dB (19) |
| fast_hot | 9 GHz | 60.6, 53.3 dB (17) | 41.7, 53.4 dB (19) |
| fast_hot | 10 GHz | 57.5, 46.3 dB (17) | 38.9, 68.7 dB (19) |

Four draws that no run had used (`--seed 7 --samples 4`, slow_cold, 10 GHz) read 35.5, 37.4, 55.2 and 56.5 dB at code 16 and 41.9, 41.8, 55.1 and 56.6 dB after calibration. With the 0.6 pF bypass the first two of them read 30.2 and 32.0 dB at code 16 and 33.6 and 33.7 dB after calibration, at codes 14 and 15. The floor of a draw falls with the difference of the halves' summed areas, so a draw of twice the 1.65 sigma of sample 2 would still leave about 33 dB at slow_cold and 10 GHz. More, smaller instances would lower that spread, but each added npn13G2 costs about 5 CPU-minutes of CI, and halving the spread takes 24 more.

The lower bypass raises the bases' common-mode impedance at 2f0 (from about 5 to 10 ohm at 20 GHz), which widens the pulses a little. The core's own bench reads a conduction angle of 85.6, 81.5 and 89.5 degrees at tt, slow_cold and fast_hot (`signoff run` of the core's configuration), and 81.5 to 89.5 degrees at the four crossings of runs/crossings.toml, against 88.6 degrees at most with 0.6 pF, so the upper margin is now 0.5 degree. In `signoff sim` of the harmonics bench (no mismatch), P3 at 9 GHz reads 0.08, 0.40 and 0.63 dBm at tt, slow_cold and fast_hot, the H1 rejection at least 32.9 dB, the highest collector 1.49 V, and the supply power at tt and 10 GHz 39.5 mW against 38.6 mW with 0.6 pF in the same run, because P3 rose by 0.4 dB and the class A driver draws more when it is driven harder. The model bench at slow_cold reads an agreement of 2.2 dB.

## Calibration over one code off at fast_hot again
In the clean-clone CI run of commit b081ba1, trim_sweep at fast_hot ended fixed-seed sample 1 at code 16 while its staircase crossed zero at 17.19, 1.18 LSB away, and sample 2 at code 19 against 19.86 (0.86 LSB). At tt and slow_cold every run stayed within 0.33 LSB. The sensed step at fast_hot averages 2.0 mV an LSB in these runs (2.4 at tt and 2.9 at slow_cold). Both fast_hot errors point low, the direction of the comparator's own offset there (mean -0.82 mV over 30 draws, bench sign), and the crossing of sample 1 lies 0.69 code above 16.5, where the rounding search turns from 17 to 16. Its staircase reads +2.85 mV at code 16 and +0.34 mV at code 17, so about +1.6 mV half a code below 17, where the last trial decides, and an offset of about 1.6 mV or more gives this end code. The trials were not saved in this run, so the offset of this draw was not measured.

Two changes moved the samples. The balun's 0.3 pF bypass (see "H2 floor from the core's base-collector capacitance mismatch") moved the current balance of both samples up, to codes 17 and 20 at every corner. The driver hold-off added an npn13G2, a PMOS and two MIMs to the bias generator, which stands ahead of the DAC and the comparator in the netlist, so their fixed-seed draws are not those of earlier runs. The row was met at 0.13 LSB before. This is the case that the analysis under "Calibration one code off at fast_hot" predicts for about 8 % of draws, and its three attempts still stand. No fourth attempt was made. The identical inverters on both latch nodes, which take the controller's load off the latch, are the next change of the comparator, and calibration_code_error is on the pending list until then.

## Model left out the H2 that the trim cannot remove
The model bench gave a calibrated yield of 100 % and a median of 55.6 dB at slow_cold, while 16 calibrations of unseen draws at slow_cold and 10 GHz (`make monte_carlo`, commit a8475bb) read a median of 46.2 dB and a least draw of 36.0 dB. The model turned each half's area draw into a base-emitter offset VT ln(Aa/Ab) alone, which the trim removes exactly. It left out what the draw does to the half's drive and to its Cbc, which "H2 floor from the core's base-collector capacitance mismatch" found to set the residue.

Each half of relative area 1 + a now has the input admittance Y + a Yarea, and its devices' Cbc grows by a Cbc while the neutralisation MIMs stay fixed. That Cbc feeds j n w a Cbc Vc from its collector into its base at the collectors' f0 and 3f0 swing Vc. With the balun's impedance matrix Z at the bases, the base voltages of the two halves move by

    dV = (1 + Z Y)^-1 Z (j n w Cbc Vc - Yarea V0) a

at f0 and 3f0, where V0 is the nominal base swing. Each half's change enters its fitted pulse exp(x cos phi) as a perturbation of the exponent, scaled from the pin's swing to the fitted x. The pulse's derivatives then give the change of each half's Idc and complex I2. Because half b runs half a period behind, a common-mode 3f0 at the bases gives the halves opposite 2f0 changes, which appear at the output. The trim balances the halves' average currents including the residue's part, so what the residue adds to I2 beyond dI2/dIdc times its current stays, partly at right angles to the trim's direction. The split run's dIdc/dVb over the pulse's own slope scales the residue's current, as it does the bias's, because the drive falls as a half draws more.

Every network value is taken at each fin from a small run at the corner. The table lists them.

| Value | Run |
|---|---|
| base swing and large-signal input admittance of a half, pulse fit, dIdc/dVb | core run at the servo's current (balun and core) |
| small-signal admittance of a half, Cbc of its devices, current of the neutralisation MIM | .ac of the core alone at its class-C bias |
| Zaa and Zab of the balun at f0 and 3f0 | .ac of the balun with the source and bias network, core removed |
| collector voltage for a differential collector current at f0 and 3f0, output transfer at 2f0 and 3f0 | .ac of the core's load chain (network run) |

Three approximations are made. The core's admittance at 3f0 is its small-signal junction admittance there plus the large-signal excess at f0, with the conductance kept and the susceptance tripled. The bases' nominal differential 3f0 is taken as zero, because the neutralisation keeps it small. The pin's swing is scaled to the pulse's x with the same factor at every order.

The residue was checked against the transistor runs of fixed sample 2 at slow_cold and 10 GHz in the note named above, whose areas the bench uses to print the model's figures for that draw.

| Sample 2, slow_cold, 10 GHz | Model | Transistors |
|---|---|---|
| H3 over the H2 left at the current balance (floor) | 35.2 dB | 39.3 dB |
| common-mode 3f0 a base | 2.90 mV | 2.34 mV |
| distance between the balance and the H2 null | 0.38 code | 0.55 code |

The model is therefore about 4 dB pessimistic on this draw, 1.9 dB of it from the larger common-mode 3f0. Over 10,000 draws at slow_cold and 10 GHz it reads a median of 42.45 dB after calibration against the record's 46.25 dB (the median of its 16 values), and 71.8 % of its draws lie under the record's median, inside the 28 to 72 % that 16 draws allow at 90 % confidence (row model_monte_carlo_share). Nothing in the model was fitted to the record. The calibrated yield at 30 and 40 dB is printed for every corner and at 8, 9 and 10 GHz.

The common-mode 3f0 is the larger part of that difference, so a second version of the core run was tried. It injected a common-mode test current of 100 uA at 3f0 into both bases and took the core's admittance to that small signal about its pulses from the change of the bases' 3f0 voltage and current, in place of the small-signal junction admittance with the large-signal excess. At slow_cold and 10 GHz it read 2.46 + 46.7j mS against 1.95 + 45.5j mS, so the common-mode 3f0 of sample 2 stayed at 2.88 mV and the share under the record's median at 72.0 %. It cost three more transients and was not kept. The collectors' 3f0 swing from the network run and the core run, 0.43 V a side at slow_cold and 10 GHz, lies about 10 % above the 0.39 V that the isolation runs read with the 0.6 pF bypass, which would account for about 1 dB.

The transistor comparison now runs at 10 GHz as well. One whole-circuit transient holds code 8 at 9 GHz from 48 ns, steps the input to 10 GHz with its phase kept, holds code 8 there from 8 ns after the step, and then loads code 16 through test_load and holds it from 8 ns after that edge, each over 18 input periods. In sliding windows of earlier runs of this deck, the 10 GHz reading at code 8 settled within 0.03 dB by 8 ns after the step at every corner (fast_hot was the slowest), and the 9 GHz reading moved by 0.05 dB between 48 and 52 ns at slow_cold. At code 16 the reading still moved by about 1 dB over the 4 ns after such a wait, because H2 there sits near its null, so the agreement at code 16 is printed and judged by no row.

The bench took 101.6, 110.3 and 106.8 CPU-seconds at tt, slow_cold and fast_hot (`signoff sim` of the model bench), against 80.1, 85.5 and 100.5 before, 1.20 times over the three corners. A copy of the bench with reltol 2e-3 in the whole-circuit deck took 74.6 CPU-seconds at tt, but it moved the transistors' H2 rejection at code 8 and 10 GHz by 0.15 dB, so it was not used.

## Controller load on the comparator's latch node
cmp_out was the StrongARM's own latch node, balanced by a dummy MIM against the 5 fF that the benches put on it. The routed controller and the wire between the blocks are not 5 fF, and the latch's offset moved by 0.76 mV for 0.5 fF of imbalance at fast_hot. With 15 fF on cmp_out, trim_sweep at fast_hot ended both fixed-seed samples at code 9, 7.1 and 7.5 LSB from the staircase crossing.

Each latch node now drives its own inverter of the same size, and cmp_out comes from the inverter on out_a, so it keeps its polarity (high when half a draws more) and is low in precharge and while cmp_en is low. The dummy MIM is gone. The benches load cmp_out with 32.5 fF: 5.0 fF from the routed sar_ctrl at both library corners (the input pin of an sg13g2_buf_1 and its routed wire, from the flow bench's sar_ctrl_cmp_out_load reports) and about 150 um of Metal3 at 0.183 fF/um from the kit's OpenROAD RC data. With inverters of 0.5 and 1 um, the extracted comparator's offset without mismatch moved by 0.02 mV at fast_hot when the load on cmp_out went from 0 to 30 fF.

Those first inverters left each latch node lighter than before, and `signoff run` of the comparator's configuration read an offset sigma of 0.90 mV at fast_hot over 30 draws (0.56 mV at tt and 0.49 mV at slow_cold), against 0.8 mV. The mean at fast_hot fell from -0.82 to -0.17 mV. The inverters were then made larger, because their gates load both nodes alike. In `signoff sim` of cmp_offset at fast_hot (30 draws), 1 and 2 um read 0.79 mV, and 1.5 and 3 um read 0.73 mV with a mean of -0.15 mV, which is the drawn size. Without mismatch the extracted comparator then reads -0.22, -0.15 and -0.39 mV at tt, slow_cold and fast_hot (bench sign), -0.25, -0.17 and -0.45 mV with merged fingers. cmp_hold reads 3.15, 3.99 and 2.43 ns, now for a high decision, and a 3 mV high decision is valid 1.24 to 1.33 ns after clk falls, which the flow's input delays on cmp_out follow.

## Calibration over one code off at slow_cold
After the output inverters were drawn, trim_sweep (`signoff sim` of the main configuration, 9 GHz, both fixed-seed samples) ended sample 1 at code 17 at every corner, 0.18, 0.23 and 0.33 LSB from the crossing at fast_hot, tt and slow_cold. Sample 2 ended at code 19 at every corner, 0.85 LSB from the crossing at 19.86 at fast_hot, 0.99 LSB at tt, and 1.05 LSB from the crossing at 20.05 at slow_cold, against 1 LSB. The comparator's devices now come in another order in the extracted netlist, so both samples draw other comparator mismatch than before, while their crossings stayed within 0.01 code at fast_hot.

The trials of sample 2 at slow_cold show the cause. At the trial of code 20, which the rounding unit places half a code lower, sense_a - sense_b read +1.14 mV over the last 1.3 ns before clk fell, so half b drew more, yet the comparator cleared the bit. The later trials (+7.9 and +4.6 mV) were decided right. A scratch copy of each sample's run at slow_cold held code 17 or 20 through test_load without calibration, put a voltage source in series with the comparator's input a, and stepped it by 0.4 mV a clock period (220 ns, about 4 CPU-minutes each). The comparator of sample 2 reports half a up to a sensed difference between +1.14 and +1.22 mV, taking the trial's decision too, and that of sample 1 up to between -0.03 and +0.37 mV.

That offset is large for the block's own figure (mean -0.06 mV, sigma 0.38 mV at slow_cold), but the whole-circuit decks simulate the comparator with its fingers merged into one instance a device. The kit draws the length and width offsets of each instance without scaling them by its area, so the drawn fingers average their draws while a merged device takes a single one. The same 30 seeds of the comparator's bench at slow_cold read a sigma of 0.55 mV and a mean of -0.17 mV on the merged netlist, against 0.38 mV on the extraction, and sample 2 is 1.8 sigma out on that spread. The offset sigma of the drawn comparator is now within 0.8 mV at every corner, so no further attempt was made on its sizes, and calibration_code_error stays open.

The power-down switches later added five MOS to bias_gen, which sits ahead of the trim DAC and the comparator in the netlist, so both fixed samples now draw other DAC and comparator mismatch. In `signoff sim` of trim_sweep at slow_cold on that circuit (two samples, 9 GHz), sample 2 ends at code 20 against a crossing at 19.86 and sample 1 at code 17 against 17.29. The miss is gone with the draw that made it, not by a change to the comparator, and a comparator draw beyond about 2.4 sigma of the merged spread can still take the code one LSB off.

The same runs showed that the staircase was not static. In sample 2's run the step into code 20 was still moving 0.3 mV/ns at the end of its 4.5 ns dwell, and the level kept falling by about 0.7 mV after it. With a 7 ns dwell on the same circuit the crossings read 17.22 and 19.76, 0.06 and 0.10 code earlier. For the old draw of sample 2 that alone would have read about 0.95 LSB. The staircase now dwells 6 ns. In the 7 ns run, code 20 read about -0.80 mV over 4.5 to 6 ns of its dwell against -0.76 mV over 5.5 to 7 ns, so a 6 ns dwell reads within about 0.05 mV of the 7 ns one. trim_sweep took 173 CPU-seconds a run at 7 ns and 139 at 4.5 ns (two runs on two cores). The 6 ns dwell was not timed on its own, and a line between those two runs puts it near 160 CPU-seconds, about 15 % more than at 4.5 ns.

Those power-down switches were taken out again (see "Power-down switches left the divider strings without a DC path"). In the `.ci/run` of commit 9786d56, on the circuit without them and with the 6 ns staircase, calibration_code_error was met at every corner and sample. That run's record shows only that the row passed, not its figures.

## Driver current followed its own devices' area draws
The driver's idle current was mirrored from one Nx = 1 replica into six Nx = 9 instances. The kit draws each instance's emitter area with a 10 % sigma, so each instance's current at a fixed Vbe moves about 9 %, and the six instances together still move about 3.7 % against the replica's 9 %. The driver_bias bench (the driver and its bias with the interstage and output networks as loads, LO off, operating point) read 13.0 to 20.1 mA over 30 draws at tt, a sigma of 10.7 % of the mean. Because the six instances alone give more than the 3.3 % sigma that a 3-sigma spread of 10 % allows, no replica size could meet it through a plain mirror.

The driver's emitters now share one tail resistor of rppd (127 by 2 um, about 4.7 ohm) bypassed by a 6 pF MIM, and the replica has an emitter resistor of the same length at 1/63.5 of the width (2 by 2 um, about 294 ohm). Both drop about 0.1 V, which cuts the effect of every area draw to about a quarter. The MIM grounds the tail for the even harmonics, and the differential signal does not reach it.

The held average current no longer rises when the driver is driven hard, and that cost P3. The first attempt (about 90 mV across the tail and 15.7 mA of idle current at tt) read a sigma of 2.4 to 2.9 % of the mean over the corners, but P3 at 9 GHz fell from 0.09 to -0.88 dBm at tt and the supply power at 10 GHz from 39.6 to 31.6 mW (`signoff sim` of harmonics at tt). A longer replica resistor (17.2 mA) gave -0.59, -0.80 and 0.13 dBm at tt, slow_cold and fast_hot. The replica's PMOS is now 150 um wide and both resistors are shorter, for 20.0 mA at tt, 17.8 mA at slow_cold and 21.9 mA at fast_hot. At about 0.15 V, the PMOS's drain-source voltage at slow_cold leaves little room for a larger drop.

The table gives `signoff sim` of driver_bias (30 draws a corner) and of harmonics (no mismatch, worst over 8, 9 and 10 GHz unless a fin is named) on the final sizes. The last column is the circuit before the change, from driver_bias on its cells and from the `.ci/run` of commit b081ba1.

| Figure | tt | slow_cold | fast_hot | Before, tt |
|---|---|---|---|---|
| Driver idle current, mean of 30 draws | 20.0 mA | 17.8 mA | 21.9 mA | 16.3 mA |
| Its sigma over its mean | 2.52 % | 2.28 % | 2.71 % | 10.7 % |
| P3 at 9 GHz | 0.10 dBm | -0.05 dBm | 0.78 dBm | 0.09 dBm |
| P3 at 8 and 10 GHz, least | 1.02 dBm | 0.49 dBm | 1.25 dBm | 0.84 dBm |
| Highest collector | 1.397 V | 1.387 V | 1.497 V | 1.395 V |
| Supply power | 36.2 mW | 33.4 mW | 39.9 mW | 39.55 mW |

On the calibration runs of both fixed samples at tt (`signoff sim` of the calibration bench, then its post script with the supply file on the same run folders), the supply power over the calibrated window reads 33.4 to 37.1 mW, the highest at 10 GHz on sample 1. Over the three corners and both samples (`signoff sim` of the calibration bench at slow_cold and fast_hot), P3 after calibration is at least -0.20 dBm at 9 GHz (slow_cold, sample 2) and 0.33 dBm at 8 and 10 GHz, the highest collector 1.506 V (fast_hot, 8 GHz) and the calibrated H2 rejection at least 39.4 dB (slow_cold, 10 GHz, sample 2). At fast_hot, where the specification does not hold it, the supply power reaches 41.0 mW at 10 GHz. The arithmetic puts about 2.1 % of the remaining sigma on the seven area draws (9.7 % times 26 mV over 26 plus 93 mV) and the rest on the MOS mirrors that feed the replica, which were left as they are.

In the clean-clone `.ci/run` of commit 1c15339, with the degenerated driver and the buffered comparator, the model bench missed the specification's model agreement at every corner: 3.06 to 3.29 dB at code 8 and 9 GHz, against at most 3 dB, and 2.83 to 4.13 dB at 10 GHz. At tt the model read 28.47 dB and the transistors 31.52 dB at 9 GHz, where the plain mirror gave 29.31 and 31.26 dB. The model takes the driver's transfer at 2f0 and 3f0 from a small-signal run at its idle current, while the degenerated driver holds its average current under drive and compresses more, and the weak 2f0 loses more gain beside a strong 3f0 than the 3f0 itself. `signoff sim` of the model bench on the same commit with only the driver and bias_gen set back to the plain mirror read 1.95, 2.07 and 2.25 dB at code 8 and a Monte Carlo share of 71.84 %. The degenerated driver was therefore taken out again, and the driver's current spread is open until the model carries the driver's large-signal transfer or the spread is held by a slow loop on the driver's average current. driver_bias still runs in CI on the plain mirror and misses its row.

## Driver stability margin over mismatch
The stability bench reads mu over the sweep's points up to 200 GHz (the last at 199.5 GHz), and prints the least below 150 GHz beside it. Without mismatch and on both fixed samples, at every corner, the least is 1.0011 to 1.0012 at 199.5 GHz and 1.0012 to 1.0013 at 144.5 GHz, both on the outer ports' differential mode, and the samples move it by about 1e-4. At tt the outer differential mu reads 1.024 at 1 GHz, 1.24 at 27.5 GHz, 1.0065 at 57.5 GHz and 1.0016 at 100 GHz, falling toward 1 as the ideal coils and MIMs become lossless. The common mode at the driver's ports stays above 1.027. No run went under 1, so the neutralisation MIMs were kept. The margin below 150 GHz is therefore about 0.001, the lossless limit of these networks, and the dip at 57 GHz is the place where a Cbc draw could take it.

The same bench kicks one driver base with 10 fC in 1 ps, with the LO off and the driver biased as with RF. The output's differential ring is 40 dB down within 0.28 ns. The slowest part is the bases' common mode, which settles through the interstage's centre-tap network 40 dB down after 1.18 to 1.38 ns, and 51.3 to 58.1 dB down 2 ns after the kick, over the corners and both fixed samples (row driver_kick_decay, at least 40 dB), with the bias generator of that time. With the drawn driver and the bias generator as it now stands, the same bench reads 71.7 to 73.6 dB (`signoff sim signoff/saptrim_tripler.toml stability`, every corner and both samples, commit 77f5b03).

A hand run of ngspice on the harmonics deck at fast_hot and 9 GHz (66 ns, two runs at once) took 144 CPU-s with the degenerated driver against 101 CPU-s with the plain mirror, and 129 and 135 CPU-s with ideal resistors in place of the two rppd or without the tail MIM. `signoff sim` of harmonics at 9 GHz without mismatch, on both circuits side by side on an otherwise idle machine, took 96 and 102 CPU-s at tt and 128 and 120 CPU-s at fast_hot, so the degenerated driver cost at most about 7 % in the RF transients and the first hand runs were slowed by something else on the machine.

## Power-down switches left the divider strings without a DC path
A first cut of the power-down mode put one NMOS switch under the common foot of the servo's three divider strings, a pass NMOS between iref and the mirrors' gates, a foot switch under the servo's tail resistor and a PMOS on the output device's gate. With pd tied low, startup at tt read bias_startup 1.04 and 0.40 % against 0.97 and 0.47 % before. In the `.ci/run` of commit c3c1468 the stability bench then stopped at slow_cold and at fast_hot sample 2 on "Warning: singular matrix" at the reference string's nodes (xbias.gr5, xbias.gr6) and at rref's. The strings and rref then reach ground only through MOS channels, which are off at the operating point's first iteration, and the bench treats the warning as a failure. The switches were taken out again. A foot switch needs a DC path that does not depend on a channel, for example a high-value rppd unit across each switch of the same type in every string, or a foot under each string that keeps the ratio.


## Drawn driver lost P3 and over-neutralised at a crossing
The driver's first extraction (capacitance only, the schematic's sizes) read P3 of -0.48 dBm at tt and 9 GHz, against 0.09 dBm with the schematic driver (`signoff sim` of harmonics without mismatch). The stability bench at the crossing with ff transistors, wcs passives, 1.26 V and 85 C read mu 0.984 at 27.5 GHz, against 1.0006 with the schematic, in a scratch copy of signoff/driver.toml that holds the crossing corners.

Extraction puts 16.8 fF from each base net (bq_a, bq_b) to ground and 14.5 fF from each collector. Nearly all of it sits in the npn13G2 cells' own base and collector strips: halving the width of the buses, of the straps or of the pads moved these by less than 0.8 fF. Each collector also couples 3.5 fF to the other half's base and 0.7 fF to its own, so the wiring adds a net 2.8 fF to the neutralisation.

The neutralisation MIMs were swept at that crossing on the drawn driver. The least mu was 0.9984 at 5.25 um (57.5 GHz), 0.99991 at 5.2 um (66 GHz), 1.0008 at 5.15 um and 1.0011 at 5.1, 5.0 and 4.8 um. The crossing with ss transistors and bcs passives read at least 1.0012 and slow_cold_high 1.0011 at every size. The MIMs are now 5.1 um, which lowered P3 at tt and 9 GHz to -0.72 dBm.

The interstage's secondary MIM (xcs) was then swept at tt and 9 GHz. P3 read -0.72, -0.49, -0.28, -0.09 and +0.09 dBm at 3.7, 3.4, 3.1, 2.8 and 2.5 um. A 12.6 um primary MIM in the output transformer in place of 12.8 um raised it by only 0.02 dB, so the loss is at the bases. xcs is now 2.8 um, which takes out about what the two base nets add across the secondary (16.8 fF to ground each, 8.4 fF in series, against 20.5 fF at 3.7 um). A smaller MIM raises P3 at 9 GHz further (2.5 um: 0.53 dBm at slow_cold and 0.52 dBm at fast_hot), but it tunes the secondary above the place where the schematic put it, so it was not kept.

The table gives `signoff sim signoff/saptrim_tripler.toml harmonics --samples 0` on commit 70b6aae, against the same bench with the schematic driver and the former xcs of 3.7 um.

| Harmonics, no mismatch | Schematic driver | Drawn, 5.1 um MIMs, xcs 3.7 um | Drawn, 5.1 um MIMs, xcs 2.8 um |
|---|---|---|---|
| P3 at 9 GHz, tt | 0.09 dBm | -0.72 dBm | -0.09 dBm |
| P3 at 9 GHz, slow_cold | 0.92 dBm | -0.33 dBm | 0.34 dBm |
| P3 at 9 GHz, fast_hot | 0.85 dBm | not run | 0.37 dBm |
| P3 at 8 and 10 GHz, tt | 0.41 and 2.70 dBm | not run | 0.63 and 2.84 dBm |
| Fundamental under P3 at 9 GHz, tt | 34.28 dB | 33.23 dB | 34.02 dB |
| Supply power at 10 GHz, tt | 39.23 mW | not run | 39.21 mW |
| Highest collector at 8 GHz, fast_hot | 1.501 V | 1.474 V | 1.487 V |

The fifth harmonic at fast_hot and 8 GHz reads 24.05 dB under P3, against 23.55 dB with the schematic driver; its stretch row holds at tt only. The stability bench of the main configuration reads a mu of 1.0011 to 1.0012 at the three corners on both fixed samples, and the crossing with ff transistors and wcs passives 1.0011.

The wiring's resistance is not simulated (see the driver's entry in the main configuration). Counted with the kit's Magic values (9 ohm a via, 0.088 ohm a square of Metal2 to Metal5), each device's base pad stack adds about 6 ohm, about 2 ohm for the three in parallel, and the path from the rsil to the base bus about 5 ohm (1.7 ohm in the via arrays on the rsil's strip, 1.7 ohm of strap and 1.5 ohm of Via3 at the bus), beside the 1.6 ohm of the rsil itself. The kit's resistance extraction (a scratch configuration with parasitics "rc") reads 11.7 ohm from the rsil's terminal to the MIM's on the same net, which holds the strap, the bus and the MIM's own vias. Every strap to a MIM or to an rsil has via arrays for that reason.

## Stability run stopped on a singular-matrix warning with the driver's dummies
With the extraction as Magic writes it, the stability bench of the main configuration at tt stopped on fixed sample 2: ngspice reported "singular matrix: check node xload.pdamp" in the first iterations of the inner deck's operating point, and converged by gmin stepping, which the bench refuses. The node reaches DC only through the interstage's damping rppd. The three dummies take mismatch draws and so move the draws of every later instance. Without them (`scripts/drop_dummies.py`, run by `make extracted`), both samples run at all three corners. The dummies carry no current and LVS drops them too. Note that the warning depends on the draws and on the starting point, so dropping the dummies avoided it on these samples and did not remove its cause.

## Power-down current held up by the Miller capacitor
With the first power-down switches, pd pulls the output device's gate (vctl) to vcc, and the servo's 3.8 pF Miller capacitor runs from vctl, through rz, to vb_core. In the first draft of pd_wake (pd high from the start, released at 60 ns), the supply ramp coupled vb_core up to about 1.1 V through that capacitor, and vb_core then fell through its 7.8 kohm pull-down with a time constant of about 30 ns, drawing the capacitor's current from vcc. vb_core still sat at 0.23 V at tt when pd fell, and the current from vcc averaged 42.8 uA at tt and 35.9 uA at slow_cold between 40 and 60 ns (read from the saved waveforms of `signoff sim signoff/saptrim_tripler.toml pd_wake --corner tt` and `--corner slow_cold` on that draft, whose own measure of the current failed).

Three devices in the power-down group now set every node that power-down would otherwise leave to drift:
1. An NMOS (2 um) holds vb_core at ground. With it and pd released at 30 ns, the current over 20 to 30 ns read 66.3 uA at tt and 81.1 uA at slow_cold, because the 2 um PMOS on vctl charged the Miller capacitor through its own channel for about 10 ns, and the output device meanwhile drove vb_core against the new switch.
2. Widening that PMOS to 8 um gave 42.1 and 57.5 uA, because the capacitor then charged through rz (1.6 kohm) with a time constant of about 6 ns.
3. A PMOS of four 2 um fingers now holds the Miller node vz at vcc, and the PMOS on vctl is back to 2 um. The current over 20 to 30 ns fell to 3.84 uA at slow_cold and 0.87 uA at fast_hot, and the slow_cold figure still held the tail of the charge (12 uA at 20 ns, 1 uA at 30 ns).

A PMOS on lit also holds it at vcc in power-down. It would otherwise charge through 100 kohm for about 100 ns after a supply ramp in power-down, and add its current to the figure.

The bench now releases pd at 40 ns and averages the current over 30 to 40 ns. `signoff sim signoff/saptrim_tripler.toml pd_wake --corner tt,slow_cold,fast_hot` read 0.25, 0.30 and 0.78 uA with the bias generator as a schematic, and 0.85, 0.78 and 1.28 uA drawn (pd_current, at most 10 uA at fast_hot), while the 100 uA of the reference flows into its switch.

## Wake from power-down slewed by the servo
In power-down the Miller capacitor holds the whole supply (vz at vcc, vb_core at ground), while in operation it holds about 0.2 V. When pd falls, the servo must take vctl down from vcc to the output device's threshold, then raise vb_core from ground to its RF bias (0.51 V at tt, 0.57 V at slow_cold) against the capacitor. Its tail alone did that at about 10 mV/ns. In `signoff sim signoff/saptrim_tripler.toml pd_wake` on the draft with pd released at 30 ns and the three holding devices above, P3 came within 1 dB of its settled level 109.9 ns after pd fell at slow_cold and 78.6 ns after it at fast_hot, against the 100 ns of pd_wake_time. At slow_cold, vctl took about 34 ns to come down to the output device's threshold, the capacitor pushed vb_core down to -68 mV meanwhile, and vb_core then rose from 0 to 0.5 V between 44 and 94 ns after the fall. The pbias delay and lit did not set the wake: the replica was on (vb_drv at 0.88 V) 20 ns after the fall, long before the core had its bias, and lit stayed high.

A second tail device now boosts the servo's slew for a while after wake. pd_n's rising edge kicks its gate to about 1 V through a 0.5 pF MIM, and the gate decays through a resistor of rhigh that sets only this delay. Three decays were tried. The boost device is 8 um wide in each.
1. About 170 kohm (rhigh 1 by 118 um). `signoff sim signoff/saptrim_tripler.toml pd_wake --corner tt,slow_cold,fast_hot` read wake times of 55.25, 56.5 and 51.5 ns. The boost also acts after a supply ramp, because pd_n rises there too, and it was still on when the loop reached its target. The loop then rang with a period of about 10 ns: `signoff sim signoff/saptrim_tripler.toml startup --corner slow_cold` read 42.9 % without RF (bias_startup, at most 10 %), and at tt the servo took 73 ns to settle with the LO present, against 36 ns before.
2. About 60 kohm (1 by 45 um), in scratch copies of the slow_cold runs: a wake of 77.75 ns, but the start-up without RF still rang and settled at 85.4 ns (2.50 %).
3. About 40 kohm (1 by 30 um), kept: the boost is gone before the loop nears its target after a supply ramp.

| Final circuit, drawn driver and bias generator | tt | slow_cold | fast_hot |
|---|---|---|---|
| pd_wake_time | 85.375 ns | 82.5 ns | 84.75 ns |
| pd_current | 0.855 uA | 0.775 uA | 1.282 uA |
| pd_vce_max | 1.396 V | 1.312 V | 1.487 V |
| bias_startup without and with RF | 0.76 and 0.64 % | 0.88 and 0.13 % | 0.61 and 1.33 % |
| start-up settling without and with RF | 36.7 and 40.9 ns | 54.4 and 37.1 ns | 22.4 and 47.9 ns |
| servo_settling at 8 GHz (tt at 9 GHz) | 40.7 ns | 36.9 ns | 47.9 ns |
| lo_late_vce_max and lo_late_settling | not run | 1.298 V, 39.4 ns | 1.475 V, 45.3 ns |

The figures are from `signoff sim signoff/saptrim_tripler.toml` with the benches pd_wake, startup, harmonics (`--samples 0`) and lo_late at the corners shown, on the servo with the mirrored tail and the 1.1 kohm zero resistor (see "Servo rang at slow_cold without RF"). pd_wake reads a held code of 20 at every corner, and P3 rises without overshoot. With the drawn bias generator the pd_wake bench took 741 CPU-seconds over the three corners, against 292 with its schematic. Without the boost, startup read 1.69 % and 75.1 ns at slow_cold without RF, in a scratch copy of the earlier servo with the driver as a schematic.

## Stability bench stopped on a singular matrix after the power-down devices
The stability bench runs an operating point of the driver with the bias generator, and it fails on ngspice's "singular matrix" warning, which comes from the first Newton pass before gmin stepping converges. With pd tied low, many nodes of the bias generator reach ground or vcc only through MOS channels in that first pass (the servo's tail under its foot switch, vctl and vz, d1, pbias, iref). Whether the pass meets a zero pivot then depends on the netlist, not on the circuit. `signoff sim signoff/saptrim_tripler.toml stability` failed at fast_hot sample 2 (inner deck, at xbias.xrvf) and at tt samples 1 and 2 (outer deck, at sense_tap) with the tail boost's first sizing. In operating-point copies of the bench's 22 decks (tt, slow_cold and fast_hot, nominal and both fixed samples), the bias generator as it stood before the power-down work met no warning, and with the power-down devices and the first boost it met the warning in three decks. Small changes moved the failures about: without the boost no deck failed, with an rhigh bleeder of about 0.9 Mohm under the tail foot three others failed, and two of the six orders of the boost's three lines failed in one or two decks. The order with the boost device first, then its MIM and resistor, met none with the final boost, and the bench passes at every corner and sample with it (`signoff sim signoff/saptrim_tripler.toml stability --corner tt,slow_cold,fast_hot`, mu_min 1.0011 to 1.0012, kick decay 70.5 to 72.2 dB). Any later change to the bias generator, its layout's extraction included, can bring the warning back. After the drawn bias generator was merged, its schematic's lit resistor in 14 series units brought the warning back at tt (xbias.rl12, and xbias.rl6 on sample 2). The bench now starts its operating point with gmin stepping (`option noopiter`), which reaches the same solution without the plain Newton pass, and `signoff sim signoff/saptrim_tripler.toml stability` passes at every corner and sample (mu_min 1.0011 to 1.0012, kick decay 71.7 to 73.6 dB). A singular matrix later in the run still fails the bench.

The same operating-point copies with the drawn driver show the warning for every bias generator tried: two of 25 decks with the final circuit, two with the power-down switches alone (before the power-down group here), and six with the first boost. With `option noopiter` ahead of `op`, which skips the first Newton pass and starts at gmin stepping, none of the 25 decks warns for any of the three, and the operating point is unchanged (vb_drv, irefpin, the supply current and the driver's collectors agree to nine digits at tt and slow_cold sample 1). With the drawn bias generator and its new servo, the bench fails again at tt and tt sample 2 (outer deck, at the lit resistor's nodes xbias.rl12 and xbias.rl6), and the operating-point copies of its 23 decks warn in those two and in none with `option noopiter`. The bench now carries that option, as the paragraph above says.

## Servo aimed off iref times rref over rsense at the corners
The servo holds the mean sensed drop at the drop on rref, and rref carries the rref sink's current and the reference string's. The bias_target bench (the bias generator with the sense resistors' schematic, a core stand-in of four Nx = 8 npn13G2 a half behind 250 ohm and the DAC's code-16 sinks, no RF) read the settled half current against iref times rref over rsense at -0.94 % at tt, -5.81 % at slow_cold and +4.46 % at fast_hot on the schematic of commit 1c47cc2 (`signoff sim` of bias_target on that schematic). The architecture budgets 5 % for the tripler current. Three causes add up:
1. The sink's drain sat behind an 18.5 um rppd, at 0.614, 0.523 and 0.711 V against the reference diode's 0.581, 0.612 and 0.554 V, so the sink passed 1.005, 0.963 and 1.044 times its share of iref.
2. The 3.1 kohm tail resistor ran 84 uA at slow_cold and 140 uA at fast_hot while the output device carries a fixed current, so d1 and vctl parted by up to 57 mV, and the mirror's and the pair's output conductance made a systematic offset of up to 4.8 mV at fast_hot.
3. The reference string draws 8.8 to 12.0 uA from vref over the corners, and rref's share of it is multiplied by 30 in the target. This moves the target by about 2 % either way. It was left as it is, because a string of higher resistance settles too slowly (see "Servo divider strings settled slowly").

The sink is now a regulated cascode: an 80 um cascode holds the sink's drain at the Vgs of a 0.5 um device that runs at the reference diode's current density from a 4.5 um branch of the servo's mirror. The drain then sits 4 to 15 mV from the diode's over the corners. The tail is mirrored from iref, so the mirror's current density follows the output device's at every corner, and the offset stays between 0.7 and 1.3 mV at the three corners. Two sink loads were tried first on operating points of a copy of the bench. A resistor from vcc left the drain 19 mV low at slow_cold and 120 mV high at fast_hot, because its current follows the supply's headroom over the cascode's gate. The servo's tail resistor, kept with the regulated sink, left the half current at -1.55, -4.56 and +2.47 %. The extracted bench now reads -0.06 % at tt, -2.07 % at slow_cold and +2.03 % at fast_hot (`signoff sim signoff/bias_gen.toml bias_target --corner X` on commit c14cba7).

## Servo bench without the DAC's current
The first bias_target bench left out the DAC, whose 64 uA at code 16 flow from vb_core through the output device. The output device was sized at 60 um for the bench's 113 uA, and the whole circuit then held its drop 3 % under rref's at tt without RF (startup, bias_startup 3.03 % against 1.04 % before, schematic). The bench now sinks 16 units of 2 uA from each base, mirrored from iref as the DAC does, and the output device is back at 80 um.

## Servo rang at slow_cold without RF
With the tail mirrored at 140 uA, the loop rang at slow_cold without RF: on the extraction the sensed drop swung between 117 and 202 mV with a period of about 10 ns from 50 ns to the end of the 90 ns startup run, and bias_startup read 3.90 % from a record that had not settled (`signoff sim` of startup at slow_cold on commit e40d4ef). bias_loop read an overshoot of 6.4 % there against 2.9 % before. The fixed tail gives the input pair more transconductance at slow_cold than the resistor's 84 uA, and the first layout added to it: sense_cm ran 200 um along the channel, beside gfs (17.9 fF), and d1 beside vb_core (18.9 fF).

Copies of that startup run with the bias generator's netlist changed gave these swings over the last 5 ns (peak to peak):

| Change | Swing |
|---|---|
| schematic of commit 1c47cc2 | 0.8 mV |
| 140 uA tail, first layout | 74 mV |
| 140 uA tail, present layout | 7.5 mV |
| 140 uA tail, first layout, zero resistor doubled to 3.2 kohm | 540 mV, oscillating |
| 140 uA tail, first layout, Miller capacitor 6.1 pF | 22 mV |
| 84 uA tail, 19 um mirror, 1.1 kohm zero resistor, present layout | 0.3 mV |
| 110 uA tail, 25 um mirror, 1.1 kohm zero resistor, present layout | 0.5 mV |

The zero resistor and the 1.3 pF on vctl make a pole near the crossing, so a smaller resistor helps and a larger one does not. The tail is now 110 uA, the mirror 25 um and the zero resistor 1.1 kohm. The layout places the units at sense_cm and the reference's tap at the centre of the string row, next to the input pair, and puts sense_cm, vref_div, vctl, d1 and vz on tracks of their own with an empty track beside each.

## MIM tab missed the top plate
The first layout's tab for a MIM's top plate reached 0.48 um into the MIM, and LVS left xcpb's top plate open. The kit's cmim PCell insets its TopMetal1 by 0.49 um on a 35 um MIM, while it extends it 0.04 um beyond a 10 um one. The tab now reaches 1.2 um in.

## Core off until the reference step in bias_loop
In the `.ci/run` of commit 77f5b03, the first with the drawn bias generator and the power-down group, servo_tracking read 4,888 to 29,853 % at every corner. In the tt run's waveform ct_a and ct_b stay within 1 mV of vcc from the start until the 5 % reference step at 60 ns, while vref shows the 150 mV drop of rref, so the reference ran but the core drew no current, and the step started the loop (ct_a 1.064 V at 80 ns). bias_loop is the only whole-circuit bench that starts from an operating point at full supply. Every bench that ramps the supply started the core (bias_startup, servo_settling and lo_late were met in the same run). A second operating point of the servo loop was suspected, but a run with the bias generator's nodes saved (`signoff sim` of bias_loop at tt on commit 21eed22, which read 18,432 %) shows another cause. At the operating point the controller's outputs through the XSPICE bridges still stand low, so pd_analog and pd_analog_n are both at ground: the string and tail feet are off, the reference string carries no current (vref 24 mV under vcc), xmoffout holds vctl at vcc and vb_core sits at ground. pd_analog_n rises in the first 50 ps of the transient, so the run begins as a wake from power-down at full supply. vctl then falls at about 10 mV/ns, vb_core dips to -0.1 V through the Miller capacitor and climbs from 10 ns on, and at the step at 60 ns it reads 0.35 V and is still rising, with ct_a 1.6 mV under vcc. The level before the step is therefore that of a core that has not started, and the figure is not the servo's tracking. The bench is not mended yet; its step must come after the loop has settled from a supply ramp, as in the other whole-circuit decks, and the row stays open.

## Driver collectors over 1.6 V at the fast-transistor, slow-MIM crossing at 10 GHz
`signoff sim runs/crossings.toml harmonics --samples 0` (no mismatch) read a highest driver collector of 1.4457, 1.3994 and 1.6043 V at 8, 9 and 10 GHz at ff_passives_wcs (ff transistors, wcs resistors and MIMs, 1.26 V, 85 C), with the core's collectors at 1.5365 V, P3 6.88 dBm and 55.5 mW at 10 GHz, and 1.5640 V at 10 GHz at slow_cold_high. The class A driver is driven so hard that its average current grows (the supply current rose by 11.5 mA from 9 to 10 GHz while the servo held the core's), and its collectors swing past 1.6 V about the centre tap.

Scratch copies set one group of MIMs back to its typical value (each side times 1/sqrt(1.1)) at ff_passives_wcs and 10 GHz, schematic and extraction alike:

| MIMs at typical | Driver collector | Core collector | P3 | Supply power |
|---|---|---|---|---|
| none | 1.6043 V | 1.5365 V | 6.88 dBm | 55.5 mW |
| driver's neutralisation | 1.5949 V | 1.5332 V | 6.63 dBm | 54.6 mW |
| core's neutralisation | 1.5568 V | 1.4305 V | 5.59 dBm | 50.6 mW |
| interstage | 1.5364 V | 1.4412 V | 4.95 dBm | 48.5 mW |
| output transformer | 1.5501 V | 1.5384 V | 6.83 dBm | 55.6 mW |
| input balun | 1.6088 V | 1.5529 V | 6.99 dBm | 56.0 mW |

So the driver's own over-neutralisation is a small part. The interstage and the core's neutralisation set the drive, and the output transformer sets the swing for a given drive. An .ac run of the interstage, driver and output transformer (the transfer from a differential current at the core's collectors, the core at its class C bias without RF) shows why 10 GHz is the case: the primary with the core's capacitance has its own mode just above the band, at 32.75 GHz at typical, 32.25 GHz at ff_passives_wcs and 31.5 GHz at slow_cold_high, damped only by 1.3 kohm (xrp, 1 by 4.9 um). At 30 GHz the transfer to the output read 180, 246 and 257 ohm there, against 131, 152 and 144 ohm at 27 GHz, so 30 GHz sits on the rising skirt of that peak, which the MIM corner pulls down toward it.

Three sizes of xrp were tried. Each was run with the harmonics bench at ff_passives_wcs and 10 GHz, and with the model bench at slow_cold, whose model_monte_carlo_share already missed its limit (72.54 % against at most 72 % in the `.ci/run` of commit 77f5b03), so a size that worsened it by over a tenth was not kept:

| xrp | Driver collector, ff_passives_wcs, 10 GHz | P3 at tt, 9 GHz | model_monte_carlo_share |
|---|---|---|---|
| 1 by 4.9 um, 1.3 kohm (before) | 1.6043 V | -0.03 dBm | 72.54 % |
| 1 by 1 um, 330 ohm | 1.5062 V | -0.75 dBm | 81.04 % |
| 1 by 2 um, 600 ohm | 1.5577 V | not run | 76.78 % |
| 1 by 1.4 um, 430 ohm | 1.5328 V | -0.51 dBm | 78.98 % |

At 330 ohm slow_cold_high read 1.4729 V and fixed sample 2 at tt and 10 GHz drew 37.17 mW, but the model's share rose by 12 %, so that size was left out. The damping lowers P3 at 30 GHz, and the model's H2 rejection at 10 GHz with it, against a Monte Carlo record made on the earlier circuit. xrp is now 1 by 1.4 um. With it, slow_cold_high at 10 GHz reads 1.4950 V, and the calibration bench at 10 GHz reads (both fixed samples) H2 rejection 49.9 and 55.2 dB at tt and 37.5 and 55.8 dB at slow_cold after calibration, and a supply power of at most 38.21 mW at tt, against 41.08 mW before. The transfer's peak is now 1.2 to 1.4 times its 30 GHz value, against 1.4 to 1.85.

## Sign-off failed on a slower machine with every row as on this one
The CI run of commit 21eed22 ended SIGNOFF FAIL on the main configuration's spec check, after 5,784 s of wall time and 39,583 s of user CPU time for that configuration. Of its output only the notes after the spec check's items were seen, so which item failed was not read. On this session's machine the `.ci/run` of the same commit on a fresh clone (3,817 s, 402.4 CPU-minutes, no lock beside it) and `signoff run` of the main configuration on commit 35e97f9, which changed documents only, beside a copy of the lock (2,922 s, 20,500 s user CPU) both read SIGNOFF OPEN, with only the three pending rows missed. That machine took 1.93 times the CPU time. The longest run, trim_sweep at slow_cold on fixed sample 1 (a calibration, then the staircase over all 32 codes, 353 ns at 2 ps), took 952 s here, so about 1,840 s there, past the 30 minutes of its time-out, and a time-out fails the check. The cause is therefore inferred from the ratio and not read from that run's log. A 4 ps step bound was tried on all six trim_sweep runs. It took as long, 987 CPU-s a run, because the truncation error sets the step, and it moved the end code of slow_cold sample 2 from 20 to 19 (code error 0.78 against 0.22 LSB), so it was not kept. The main configuration now sets patience = 2, which doubles every run's time-out for machines up to two times slower. The calibration runs, at most 727 s here, are the next longest.

## P3 at 27 GHz under -2 dBm with typical and slow transistors at 85 C
The sign-off corners and the first crossings put 85 C only with ff transistors and bcs HBTs, where the driver's gain is highest. Two crossings now hold the case at the low supply: typical_hot_low (tt, 1.14 V, 85 C, typical passives) and slow_hot_low (ss with wcs resistors, MIMs and HBTs, 1.14 V, 85 C). `signoff sim runs/crossings.toml harmonics --samples 0` on commit 6b45f1e, before any circuit change, read P3 at 27 GHz of -2.63 and -4.42 dBm against -0.51 dBm at tt. At 24 and 30 GHz they read -1.73 and -0.72 dBm, and -4.16 and -1.41 dBm. The supply power was 29.0 and 26.2 mW at 9 GHz, H1 lay at least 31.9 dB under P3, and no collector passed 1.29 V.

Three causes were found in scratch runs on copies of those run folders:
- The driver idles at 16.4 mA at tt, 15.6 mA at typical_hot_low and 13.75 mA at slow_hot_low (driver_bias deck at each corner). At slow_hot_low the replica's mirror passes 311 uA against 321 uA at tt, and the driver carries 44 times the replica's current against 51 times at tt. The base current's drop in the interstage's centre-tap feed, 3.4 mV against 1.5 mV at tt, takes about 10 % off the driver's current there. With gm falling as 1/T, the driver's transconductance there is 3.1 dB under its value at tt.
- An .ac run of the chain (a differential current into the core's collectors, the core at its class C bias without RF, the driver biased from its replica, 100 ohm load) reads 124 ohm at 27 GHz at tt, 104 ohm at typical_hot_low and 89 ohm at slow_hot_low. The output transformer's two peaks lie near 22.5 and 33.5 GHz at tt, so at the five corners read (tt, the two new crossings, ff_passives_wcs, and ff at -40 C and 1.26 V) the transfer has its valley between 25.5 and 27.5 GHz. The driver's voltage gain at 27.5 GHz (collectors over bases) is 2.45 at tt and 1.57 at slow_hot_low.
- The driver's gain at 27 GHz grows about half as fast as its current. In the same .ac run at slow_hot_low, 1.2 times the idle current raised the transfer at 27 GHz by 0.72 dB, while the swing at the driver's bases fell by 0.3 dB.

Each attempt was run as a scratch copy of the harmonics decks (no mismatch, drawn blocks extracted, window from 60 ns). The driver's idle current was scaled through the width of the replica's PMOS (xmpdrv), and the factors below are that width's.
1. More idle current in the driver, standing in for a bias that follows absolute temperature. At slow_hot_low, 1.2 and 1.4 times the current gave -3.74 and -3.22 dBm. At typical_hot_low 1.2 times gave -1.98 dBm. At ff_passives_wcs and 10 GHz, 1.1 and 1.2 times took the collectors from 1.533 to 1.543 and 1.553 V.
2. The coil networks retuned: the output transformer's inductances, coupling and tank MIMs, and the interstage's secondary inductance, coupling, damping resistors and MIMs. The values came from a linearised search over the chain's .ac run at ten corners, with the rise of the driver's collector swing at 24 and 30 GHz bounded at the corners that set vce_max. Two sets were run. The milder one (S0) read -1.32 dBm at slow_hot_low, and the stronger one (S2) read +0.07 dBm there, +0.10 dBm at 24 GHz and +2.41 dBm at typical_hot_low. S2's collectors peaked at 1.545 V (ff, -40 C, 1.26 V, 8 GHz) and 1.461 V (ff_passives_wcs, 10 GHz). But at tt the supply power rose to 41.0 and 51.0 mW at 9 and 10 GHz with S0, and to 52.2 and 61.1 mW with S2. The driver's base is held by its replica, so its average current rises with its drive.
3. The retuned networks with less idle current, so that the driver runs harder for the same power. S0 with 0.75 times the current read -2.40 dBm at slow_hot_low and 36.4 mW at tt and 9 GHz, but 46.0 mW at 10 GHz. S2 with 0.5 times read -2.40 dBm and 41.8 and 48.5 mW. A set with S0's output transformer that keeps the interstage's primary as it is and sets the secondary's coupling to 0.3 (P1), at 0.77 times, held the power at tt to 35.3 and 37.96 mW but read -3.74 dBm at slow_hot_low. The same set at slow_hot_low with 0.92 and 1.04 times the current, which is what a bias proportional to absolute temperature gives at 85 C without and with the mirror's loss there removed, read -3.04 and -2.58 dBm.

| Attempt | P3 at 27 GHz, slow_hot_low | Supply power at tt, 9 and 10 GHz |
|---|---|---|
| Before (tt: 8 GHz 31.9 mW) | -4.42 dBm | 36.5 and 36.6 mW |
| 1, idle current 1.2 and 1.4 times | -3.74 and -3.22 dBm | not run |
| 2, networks S0 and S2 | -1.32 and +0.07 dBm | 41.0 and 51.0 mW, 52.2 and 61.1 mW |
| 3, S0 at 0.75 times, S2 at 0.5 times | -2.40 and -2.40 dBm | 36.4 and 46.0 mW, 41.8 and 48.5 mW |
| 3, P1 at 0.77 times, at 85 C 0.92 and 1.04 times | -3.74, -3.04 and -2.58 dBm | 35.3 and 37.96 mW |

Every change that lifted P3 at slow_hot_low to -2 dBm raised the supply power at tt past the specification's 40 mW at 10 GHz, because the output at 27 GHz costs drive at the driver's base, and the driver's average current follows that drive. A bias that follows absolute temperature, with the mirror's loss at slow_hot_low removed, leaves tt unchanged but stops about 0.6 dB short on the best of these networks that holds the power. The circuit was therefore left as it was, and the case stands unmet on the project's pending list with -4.42 dBm at slow_hot_low and -2.63 dBm at typical_hot_low. A driver that holds its average current under drive (the shared tail of the driver_bias_spread row) with a bias that follows absolute temperature is the route left, and it was not tried here. `make crossings` on the same commit also read the core's conduction angle at 90.87 and 92.83 degrees at these two crossings, over its 90 degrees. No attempt was made on that row.
