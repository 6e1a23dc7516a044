* sense comparator
.subckt comparator vcc gnd sense_a sense_b clk cmp_en nbias cmp_out

* preamplifier
* input pair of 200 um2 for 0.4 mV, near weak inversion for gain
xpa pre_a sense_a pre_s gnd sg13_lv_nmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
xpb pre_b sense_b pre_s gnd sg13_lv_nmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
* tail, 1:1 with the reference for 100 uA
* The preamplifier has no enable switch, to stay within the deck's MOS budget, so it draws its
* 100 uA while cmp_en is low too.
xpt pre_s nbias gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 5 kohm loads, more drop pushes the input pair into triode
xrla vcc pre_a gnd rppd w=4u l=16u b=3
xrlb vcc pre_b gnd rppd w=4u l=16u b=3

* derive the latch clock
* The pull-up takes its source from cmp_en, so a disabled latch never leaves its precharge
* and needs no enable device in its tail.
xck clk_n clk cmp_en vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 50 kohm pull-down, its slow fall delays reset and gives the hold time
xrck clk_n gnd gnd rppd w=0.5u l=24u b=3

* strongarm latch
* weak tail keeps the input pair at low overdrive
xlt lat_s clk_n gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair of 24 um2, 0.3 mV after the preamplifier
xia int_a pre_a lat_s gnd sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xib int_b pre_b lat_s gnd sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* cross-coupled pair of 4 um2, about 0.25 mV at the sense inputs
xna out_a out_b int_a gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnb out_b out_a int_b gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* short for fast regeneration
xqa out_a out_b vcc vcc sg13_lv_pmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xqb out_b out_a vcc vcc sg13_lv_pmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* precharge, resets within 5 ns at slow_cold
xsa out_a clk_n vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb out_b clk_n vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* One identical inverter on each latch node, so the latch sees the same load whatever the
* controller and its wire put on cmp_out. cmp_out comes from out_a, so it is high when half a
* draws more and low in precharge and while cmp_en is low. The other inverter drives nothing.
* The gates also load each node, which lowered the offset sigma at fast_hot over 30 draws from
* 0.90 mV with 0.5 and 1 um devices to 0.79 mV with 1 and 2 um and 0.73 mV with these.
* Minimum length keeps them fast into the 32.5 fF of the controller and its wire.
xbna cmp_out out_a gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbpa cmp_out out_a vcc vcc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbnb spare_out out_b gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbpb spare_out out_b vcc vcc sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends comparator
