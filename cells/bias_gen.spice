* bias generator and common-mode servo
.subckt bias_gen vcc gnd iref vref sense_cm vb_core vb_drv pd pd_n
* reference, iref stays one Vgs above ground
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6

* rref sink
* The regulated cascode holds the sink's drain at xma's Vgs, which runs at the reference diode's
* current density, so the sink sees the diode's own Vds at every corner. With a series resistor
* in its place the drain sat 89 mV under the diode's at slow_cold and 157 mV over it at
* fast_hot, and the sink passed 0.963 and 1.044 times its share of iref.
* The sink is 10 uA short of iref because the reference string draws that much from vref.
xmvref vrd iref gnd gnd sg13_lv_nmos w=4.6u l=1u ng=1 as=1.56e-12 ad=1.56e-12 ps=9.9e-6 pd=9.9e-6
xmvc vref vcg vrd gnd sg13_lv_nmos w=80u l=0.5u ng=8 as=13.6e-12 ad=12.2e-12 ps=88.4e-6 pd=72.4e-6
xma vcg vrd gnd gnd sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7e-6 pd=1.7e-6

* xma's load, about 10 uA from the servo's mirror
xml vcg d1 vcc vcc sg13_lv_pmos w=4.5u l=0.5u ng=1 as=1.53e-12 ad=1.53e-12 ps=9.7e-6 pd=9.7e-6

* pmos mirror for the driver replica
xmpd pbias iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xmpref pbias pbias vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=32u pd=21.4u

* 1.9 pF on pbias, driver start delayed
* xmpd discharges this capacitor for 10 ns or more after xmhold lets go of pbias before the
* replica conducts, so the driver wakes after the worst of the core's transient and its
* collectors stay near their settled peak. Settled it only filters pbias.
xcpb vcc pbias cap_cmim w=35u l=35u

* sense divider, one string of 7 units to ground for each tap unit
* Short units keep the string's own RC well under a nanosecond.
xrga1 sense_cm ga1 gnd rppd w=1u l=24u b=1
xrga2 ga1 ga2 gnd rppd w=1u l=24u b=1
xrga3 ga2 ga3 gnd rppd w=1u l=24u b=1
xrga4 ga3 ga4 gnd rppd w=1u l=24u b=1
xrga5 ga4 ga5 gnd rppd w=1u l=24u b=1
xrga6 ga5 ga6 gnd rppd w=1u l=24u b=1
xrga7 ga6 gfs gnd rppd w=1u l=24u b=1
xrgb1 sense_cm gb1 gnd rppd w=1u l=24u b=1
xrgb2 gb1 gb2 gnd rppd w=1u l=24u b=1
xrgb3 gb2 gb3 gnd rppd w=1u l=24u b=1
xrgb4 gb3 gb4 gnd rppd w=1u l=24u b=1
xrgb5 gb4 gb5 gnd rppd w=1u l=24u b=1
xrgb6 gb5 gb6 gnd rppd w=1u l=24u b=1
xrgb7 gb6 gfs gnd rppd w=1u l=24u b=1

* reference string, a copy of one side's sense string
* Its filter unit stands for the sense filter ahead of each tap. Its 10 uA adds to rref's
* current, so the rref sink is sized short by that much.
xrvf vref vf gnd rppd w=2u l=3.6u b=0
xrvt vf vref_div gnd rppd w=1u l=24u b=1
xrvg1 vref_div gr1 gnd rppd w=1u l=24u b=1
xrvg2 gr1 gr2 gnd rppd w=1u l=24u b=1
xrvg3 gr2 gr3 gnd rppd w=1u l=24u b=1
xrvg4 gr3 gr4 gnd rppd w=1u l=24u b=1
xrvg5 gr4 gr5 gnd rppd w=1u l=24u b=1
xrvg6 gr5 gr6 gnd rppd w=1u l=24u b=1
xrvg7 gr6 gfr gnd rppd w=1u l=24u b=1

* servo amplifier
* About 110 uA of tail into 3.8 pF of Miller capacitance slews the output at about 30 mV/ns,
* and the loop crosses at 30 to 50 MHz.
* tail, mirrored from iref
* A fixed tail keeps the mirror's current density near the output device's at every corner.
* The 3.1 kohm tail resistor ran 84 uA at slow_cold and 140 uA at fast_hot, so d1 and vctl
* parted by 57 mV there and the servo aimed 4.8 mV high. A 140 uA tail left the loop ringing
* at slow_cold without RF.
xmtail tail iref gft gnd sg13_lv_nmos w=5.5u l=1u ng=1 as=1.87e-12 ad=1.87e-12 ps=11.7e-6 pd=11.7e-6

* input pair, 4/1 um in two fingers each
* The fingers are placed as ABBA, each a device of its own that the match merges back.
xm1 d1 vref_div tail gnd sg13_lv_nmos w=4u l=1u ng=2 as=0.88e-12 ad=0.68e-12 ps=6.9e-6 pd=4.7e-6
xm2 vctl sense_cm tail gnd sg13_lv_nmos w=4u l=1u ng=2 as=0.88e-12 ad=0.68e-12 ps=6.9e-6 pd=4.7e-6

* mirror, 25/0.5 um at the output device's current density
* Its fingers are placed as ABBAABBA, each a device of its own that the match merges back.
xm3 d1 d1 vcc vcc sg13_lv_pmos w=25u l=0.5u ng=4 as=3.2e-12 ad=4.3e-12 ps=16.0e-6 pd=12.8e-6
xm4 vctl d1 vcc vcc sg13_lv_pmos w=25u l=0.5u ng=4 as=3.2e-12 ad=4.3e-12 ps=16.0e-6 pd=12.8e-6

* output device, 80/0.5 um
* A pmos reaches the bias that holds 3 mA without RF at slow_cold, where an nmos follower
* cannot. It carries the pull-down's 100 uA and the DAC's 64 uA near the mirror's current
* density, so d1 and vctl sit within 21 mV of each other, and the offset that this leaves moves
* by 0.6 mV over the corners.
xmout vb_core vctl vcc vcc sg13_lv_pmos w=80u l=0.5u ng=16 as=12.2e-12 ad=13.6e-12 ps=95.2e-6 pd=82.8e-6

* 7.8 kohm pull-down and 0.15 pF
* The output device holds the bias without RF at slow_cold against this pull-down, which it
* could not against the 3.1 kohm of an earlier attempt.
xrpd vb_core gnd gnd rppd w=1u l=30u b=0
xcvb vb_core gnd cap_cmim w=10u l=10u

* miller compensation, 1.1 kohm and 3.8 pF
* The zero resistor and the 1.3 pF on vctl make a pole near the loop's crossing. With 1.6 kohm
* the extracted loop rang at slow_cold without RF, and with 3.2 kohm it oscillated.
xrz vctl vz gnd rppd w=2u l=8u b=0
xcc vz vb_core cap_cmim w=50u l=50u

* 0.9 pF from vcc to the output gate
* It holds the output device near off during the supply ramp. Without it the Miller capacitor
* keeps vctl near vb_core while vcc rises, and the output drives vb_core past its RF point
* before the amplifier can act.
xcsc vcc vctl cap_cmim w=24u l=24u

* driver replica at 1/27 of one driver side, about 8.8 mA a side idle
xmpdrv vb_drv pbias vcc vcc sg13_lv_pmos w=130u l=0.5u ng=13 as=23.8p ad=23.8p ps=74.8u pd=74.8u
xqrd vb_drv vb_drv gnd gnd npn13G2 Nx=1

* driver held off without RF
* Without RF the servo holds the core in class A, about 0.29 V above its RF bias. An LO that
* arrives then overdrives the core, and the driver's collectors pass 1.6 V within the first
* period, before any loop can act. xqdark runs at the core's class A current density and pulls
* lit low while vb_core sits within about 80 mV of that level, and xmhold then pulls pbias to vcc
* and turns the replica off. lit rises through 100 kohm into 0.2 pF, so the replica wakes about
* 20 ns after the LO arrives, or after the supply when the LO is already there, and then through
* the pbias delay. The MIM goes to ground so that lit also starts low: with it to vcc, an LO
* arriving 20 ns after the supply at tt met a driver that was already on and a core still on its
* way to class A. 25 kohm in xqdark's base limits what it draws from vb_core once it saturates.
* The base resistor is four 24 um units and the 100 kohm fourteen 27.5 um units, in series, so that
* they fold into the row's height.
xrdark1 vb_core rd1 gnd rppd w=1u l=24u b=0
xrdark2 rd1 rd2 gnd rppd w=1u l=24u b=0
xrdark3 rd2 rd3 gnd rppd w=1u l=24u b=0
xrdark4 rd3 dark_b gnd rppd w=1u l=24u b=0
xqdark lit dark_b gnd gnd npn13G2 Nx=1
xrlit1 vcc rl1 gnd rppd w=1u l=27.5u b=0
xrlit2 rl1 rl2 gnd rppd w=1u l=27.5u b=0
xrlit3 rl2 rl3 gnd rppd w=1u l=27.5u b=0
xrlit4 rl3 rl4 gnd rppd w=1u l=27.5u b=0
xrlit5 rl4 rl5 gnd rppd w=1u l=27.5u b=0
xrlit6 rl5 rl6 gnd rppd w=1u l=27.5u b=0
xrlit7 rl6 rl7 gnd rppd w=1u l=27.5u b=0
xrlit8 rl7 rl8 gnd rppd w=1u l=27.5u b=0
xrlit9 rl8 rl9 gnd rppd w=1u l=27.5u b=0
xrlit10 rl9 rl10 gnd rppd w=1u l=27.5u b=0
xrlit11 rl10 rl11 gnd rppd w=1u l=27.5u b=0
xrlit12 rl11 rl12 gnd rppd w=1u l=27.5u b=0
xrlit13 rl12 rl13 gnd rppd w=1u l=27.5u b=0
xrlit14 rl13 lit gnd rppd w=1u l=27.5u b=0
xclit lit gnd cap_cmim w=11.5u l=11.5u
xmhold pbias lit vcc vcc sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4e-12 ad=1.4e-12 ps=8.7e-6 pd=8.7e-6

* power-down
* Pulling the mirrors' common gate to ground turns off the rref sink, the pbias mirror, the DAC
* sources and the comparator's tail, while the reference current flows into this switch.
xmoffref iref pd gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6

* string feet, one 2 um finger for each string
* The two sense strings share a foot of two fingers, as they share sense_cm, so every string
* sees the same foot and the servo's target keeps its ratio.
xmfoots gfs pd_n gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.04e-12 ad=0.68e-12 ps=7.0e-6 pd=4.7e-6
xmfootr gfr pd_n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6

* tail foot, about 60 ohm under the tail mirror
xmfoott gft pd_n gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=2.6e-12 ad=1.7e-12 ps=16.0e-6 pd=10.7e-6

* output device held off
* pbias is not held: with iref at ground and xmhold off, only the diode xmpref holds it against
* xmpd's off-leakage, so over some microseconds it settles where they balance and the replica,
* and with it the driver, conducts again in a long power-down.
xmoffout vctl pd_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6

* Miller node held at vcc, four 2 um fingers
* Through rz alone the Miller capacitor charged with a 6 ns time constant, and its current
* stood in the power-down current for 30 ns after the supply ramp.
xmoffz vz pd_n vcc vcc sg13_lv_pmos w=8u l=0.13u ng=4 as=1.72e-12 ad=1.36e-12 ps=11.7e-6 pd=9.4e-6

* vb_core held at ground
* The Miller capacitor couples vctl's rise into vb_core, which would then fall through the
* 7.8 kohm pull-down over about 30 ns and draw that capacitor's current from vcc meanwhile.
xmoffcore vb_core pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6

* lit held at vcc
* lit would otherwise charge through 100 kohm for about 100 ns after a supply ramp in power-down.
* Held high, it lets the replica go as soon as pbias is released, however short the power-down.
xmlitup lit pd_n vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* servo tail boosted after wake
* Out of power-down the Miller capacitor must swing about 1 V while vb_core climbs from ground,
* and the tail alone slewed it at about 10 mV/ns, so P3 took 110 ns to settle at slow_cold.
* pd_n's rise kicks the gate of a second tail device to about 1 V through 0.5 pF, and the gate
* decays through about 40 kohm of rhigh, which sets only this delay (about 25 ns at tt). The
* boost also acts after a supply ramp. A slower decay (170 kohm) kept it on while the loop
* reached its target there, and the loop rang, so the boost must be gone by then.
xmboost tail kick gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=1.72e-12 ad=1.36e-12 ps=11.7e-6 pd=9.4e-6
xcboost pd_n kick cap_cmim w=18.3u l=18.3u
xrboost kick gnd gnd rhigh w=1u l=30u b=0
.ends bias_gen
