* trim DAC
.subckt trim_dac vb_core bias_a bias_b nbias code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en gnd
* 250 ohm of trim resistor a side
* A unit of 2 uA gives 0.5 mV a side, so moving one unit from side a to side b is a 1 mV code step.
xrtrim_a vb_core bias_a gnd rppd w=4u l=3.6u
xrtrim_b vb_core bias_b gnd rppd w=4u l=3.6u

* bit sources from one unit finger, mirrored from nbias
* Every source is made of 0.5 um by 5 um fingers, so narrow-width effects scale with the unit
* count and the weights are exact. One instance a bit keeps the deck within its MOS budget, at the
* cost of one mismatch draw for the whole bit (its sigma falls with the bit's area).
xms4 s4 nbias gnd gnd sg13_lv_nmos w=8u l=5u ng=16 as=1.53e-12 ad=1.36e-12 ps=15.3e-6 pd=13.6e-6
xms3 s3 nbias gnd gnd sg13_lv_nmos w=4u l=5u ng=8 as=0.85e-12 ad=0.68e-12 ps=8.5e-6 pd=6.8e-6
xms2 s2 nbias gnd gnd sg13_lv_nmos w=2u l=5u ng=4 as=0.51e-12 ad=0.34e-12 ps=5.1e-6 pd=3.4e-6
xms1 s1 nbias gnd gnd sg13_lv_nmos w=1u l=5u ng=2 as=0.34e-12 ad=0.17e-12 ps=3.4e-6 pd=1.7e-6

* bit 0, two units switched into side b alone
* A single switch moves the difference by a whole code and the common mode by one unit (0.25 mV),
* which the servo absorbs. It saves the complement switch for the MOS budget.
xms0 s0 nbias gnd gnd sg13_lv_nmos w=1u l=5u ng=2 as=0.34e-12 ad=0.17e-12 ps=3.4e-6 pd=1.7e-6

* fixed two units on side a, so code 16 is balanced
xmfix bias_a nbias gnd gnd sg13_lv_nmos w=1u l=5u ng=2 as=0.34e-12 ad=0.17e-12 ps=3.4e-6 pd=1.7e-6

* rounding unit on side a during the trials, half a code
xmrnd srnd nbias gnd gnd sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xwrnd bias_a round_en srnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6

* steering pairs, code to side b and code_n to side a
xwb4 bias_b code4 s4 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xwa4 bias_a code_n4 s4 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xwb3 bias_b code3 s3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xwa3 bias_a code_n3 s3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xwb2 bias_b code2 s2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6
xwa2 bias_a code_n2 s2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6
xwb1 bias_b code1 s1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6
xwa1 bias_a code_n1 s1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6
xwb0 bias_b code0 s0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6
.ends trim_dac
