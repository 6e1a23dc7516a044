* sense resistors
.subckt sense_resistors vcc ct_a ct_b sense_a sense_b sense_cm vref gnd

* rsense_a, five 250 ohm units in parallel
* 678 um2 a side keeps the pair's sigma near 0.12 mV at 3 mA, 0.6 mA in 12 um of width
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

* rref, six units in series
* 30 x rsense from the same unit, 150 mV at 100 uA
xrr1 vcc ref1 gnd rppd w=12u l=11.3u b=0
xrr2 ref1 ref2 gnd rppd w=12u l=11.3u b=0
xrr3 ref2 ref3 gnd rppd w=12u l=11.3u b=0
xrr4 ref3 ref4 gnd rppd w=12u l=11.3u b=0
xrr5 ref4 ref5 gnd rppd w=12u l=11.3u b=0
xrr6 ref5 vref gnd rppd w=12u l=11.3u b=0

* low-pass into the comparator
* The comparator input adds about 0.8 pF, and its Miller part settles slowly, so the filter
* is sized for settling. A 16-LSB step settles to a quarter LSB in 7.4 ns (8.8 ns at
* slow_cold), and 9 GHz is 34 dB down or more.
* 750 ohm and 0.94 pF, 1.3 ns with the comparator input
xrfa ct_a sense_a gnd rppd w=2u l=5.52u b=0
xrfb ct_b sense_b gnd rppd w=2u l=5.52u b=0
xcfa sense_a gnd cap_cmim w=25u l=25u
xcfb sense_b gnd cap_cmim w=25u l=25u

* common-mode tap, one divider unit a side
* The rest of each side's divider string is in bias_gen, from the same unit.
xrca sense_a sense_cm gnd rppd w=1u l=24u b=1
xrcb sense_b sense_cm gnd rppd w=1u l=24u b=1
.ends sense_resistors
