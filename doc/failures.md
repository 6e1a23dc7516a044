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
