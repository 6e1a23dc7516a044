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
In every calibration run of the two fixed-seed samples the code ends at 15 or 16, and H2 after calibration is up to 10 dB worse than at code 16. The sensed balance of the average currents and the H2 minimum differ by about half an LSB to one LSB. Not fixed yet. Two suspects are the driver's own mismatch, which makes 2f0 from f0 and 3f0 and which the trim cannot reach, and the base current through rtrim.

## Servo stalls at fast_hot and overshoots at tt
At fast_hot the servo settles with vb_core at 0.37 V and 0.7 mA a half. The amplifier's degeneration resistors carry about 9 uA in all instead of the 40 uA tail, and its output stops at 0.64 V, so the follower cannot raise vb_core. At tt the 5 % reference step of bias_loop comes at 60 ns, while the servo is still ringing from start-up, and the overshoot reads 112 %. The mean current also sits 15 % above its target at tt and 35 % below at slow_cold. Not fixed yet; the amplifier needs more gain and a tail that holds its current at fast_hot.

## Driver collectors still exceed 1.6 V
The class A driver is overdriven by the interstage, so its collectors reach 1.79 V at tt and 8 GHz and 1.97 V at fast_hot. Not fixed yet; the driver's load or the interstage gain must come down, at the cost of some P3 margin at tt.
