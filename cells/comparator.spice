* sense comparator
.subckt comparator vcc gnd sense_a sense_b clk cmp_en nbias cmp_out

* preamplifier
xpa pre_a sense_a pre_s gnd sg13_lv_nmos w=400u l=0.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
xpb pre_b sense_b pre_s gnd sg13_lv_nmos w=400u l=0.5u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
xpe pre_s cmp_en pre_t gnd sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpt pre_t nbias gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrla vcc pre_a gnd rppd w=4u l=16u b=3
xrlb vcc pre_b gnd rppd w=4u l=16u b=3

* latch clock
xck clk_n clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrck cmp_en clk_n gnd rppd w=1u l=23.2u b=7

* strongarm latch
xlt lat_s clk_n gnd gnd sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xia int_a pre_a lat_s gnd sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xib int_b pre_b lat_s gnd sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xna out_a out_b int_a gnd sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnb out_b out_a int_b gnd sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xqa out_a out_b vcc vcc sg13_lv_pmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xqb out_b out_a vcc vcc sg13_lv_pmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsa out_a clk_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb out_b clk_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers
xoa cmp_out out_a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xob out_x out_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xroa vcc cmp_out gnd rppd w=1u l=23.2u b=7
xrob vcc out_x gnd rppd w=1u l=23.2u b=7
.ends comparator
