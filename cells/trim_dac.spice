* trim DAC
.subckt trim_dac vb_core bias_a bias_b nbias code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en gnd
* 2 uA a unit into 500 ohm gives the 1 mV LSB of base bias
xrtrim_a vb_core bias_a gnd rppd w=2u l=3.6u
xrtrim_b vb_core bias_b gnd rppd w=2u l=3.6u

* bit sources, one device of 2^k units each, mirrored from nbias (100 uA in w=5u l=1u)
* Short devices keep the gate load on nbias small, so the reset kick on iref dies quickly.
xms4 s4 nbias gnd gnd sg13_lv_nmos w=6.4u l=4u ng=2 as=1.6e-12 ad=1.1e-12 ps=8.4e-6 pd=3.9e-6
xms3 s3 nbias gnd gnd sg13_lv_nmos w=3.2u l=4u ng=1 as=1.1e-12 ad=1.1e-12 ps=7.1e-6 pd=7.1e-6
xms2 s2 nbias gnd gnd sg13_lv_nmos w=1.6u l=4u ng=1 as=0.54e-12 ad=0.54e-12 ps=3.9e-6 pd=3.9e-6
xms1 s1 nbias gnd gnd sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27e-12 ad=0.27e-12 ps=2.3e-6 pd=2.3e-6
xms0 s0 nbias gnd gnd sg13_lv_nmos w=0.4u l=4u ng=1 as=0.14e-12 ad=0.14e-12 ps=1.5e-6 pd=1.5e-6

* fixed unit on side a, so a sinks 32 - code units and b sinks code units
xmfix bias_a nbias gnd gnd sg13_lv_nmos w=0.4u l=4u ng=1 as=0.14e-12 ad=0.14e-12 ps=1.5e-6 pd=1.5e-6

* rounding unit, half an LSB against side a during the trials
xmrnd srnd nbias gnd gnd sg13_lv_nmos w=0.4u l=8u ng=1 as=0.14e-12 ad=0.14e-12 ps=1.5e-6 pd=1.5e-6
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
xwa0 bias_a code_n0 s0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6

* estimated wire loads until drawn
xwl1 bias_a gnd cparasitic c=10f
xwl2 bias_b gnd cparasitic c=10f
xwl3 nbias gnd cparasitic c=5f
.ends trim_dac
