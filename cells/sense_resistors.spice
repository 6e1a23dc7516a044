* sense resistors and filters
.subckt sense_resistors vcc ct_a ct_b sense_a sense_b sense_cm vref gnd

* rsense_a, five 250 ohm units in parallel
* 12u x 11.3u units keep the a-b mismatch near 0.13 mV at 3 mA and 0.05 mA/um
xra1 vcc ct_a gnd rppd w=12u l=11.3u b=0
xra2 vcc ct_a gnd rppd w=12u l=11.3u b=0
xra3 vcc ct_a gnd rppd w=12u l=11.3u b=0
xra4 vcc ct_a gnd rppd w=12u l=11.3u b=0
xra5 vcc ct_a gnd rppd w=12u l=11.3u b=0

* rsense_b
xrb1 vcc ct_b gnd rppd w=12u l=11.3u b=0
xrb2 vcc ct_b gnd rppd w=12u l=11.3u b=0
xrb3 vcc ct_b gnd rppd w=12u l=11.3u b=0
xrb4 vcc ct_b gnd rppd w=12u l=11.3u b=0
xrb5 vcc ct_b gnd rppd w=12u l=11.3u b=0

* rref, six units in series for 30 x rsense
xrr1 vcc ref1 gnd rppd w=12u l=11.3u b=0
xrr2 ref1 ref2 gnd rppd w=12u l=11.3u b=0
xrr3 ref2 ref3 gnd rppd w=12u l=11.3u b=0
xrr4 ref3 ref4 gnd rppd w=12u l=11.3u b=0
xrr5 ref4 ref5 gnd rppd w=12u l=11.3u b=0
xrr6 ref5 vref gnd rppd w=12u l=11.3u b=0

* low-pass to the comparator, 2 kohm
xrfa ct_a sense_a gnd rppd w=2u l=15.2u b=0
xrfb ct_b sense_b gnd rppd w=2u l=15.2u b=0
xcfa sense_a gnd cap_cmim w=23u l=23u
xcfb sense_b gnd cap_cmim w=23u l=23u

* common-mode tap, 50 kohm each
xrca sense_a sense_cm gnd rppd w=1u l=23.2u b=7
xrcb sense_b sense_cm gnd rppd w=1u l=23.2u b=7
.ends sense_resistors
