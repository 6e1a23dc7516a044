* bias generator and common-mode servo
.subckt bias_gen vcc gnd iref vref sense_cm vb_core vb_drv pd pd_n
* reference, iref stays one Vgs above ground
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6

* rref sink
* The series resistor brings its drain down near the diode's Vgs, which keeps the mirror's
* ratio within 4 % over the corners.
xrvd vref vrd gnd rppd w=1u l=18.5u b=0
xmvref vrd iref gnd gnd sg13_lv_nmos w=4.54u l=1u ng=1 as=1.5e-12 ad=1.5e-12 ps=9.9e-6 pd=9.9e-6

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
* four times the first servo's limit, and the loop crosses at 30 to 50 MHz.
* 3.1 kohm tail
xrtail tail gft gnd rppd w=1u l=12u b=0

* input pair, 4/1 um
xm1 d1 vref_div tail gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6
xm2 vctl sense_cm tail gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6

* mirror, 28/0.5 um at the output device's current density
xm3 d1 d1 vcc vcc sg13_lv_pmos w=28u l=0.5u ng=4 as=3.6e-12 ad=4.8e-12 ps=17.6e-6 pd=14.1e-6
xm4 vctl d1 vcc vcc sg13_lv_pmos w=28u l=0.5u ng=4 as=3.6e-12 ad=4.8e-12 ps=17.6e-6 pd=14.1e-6

* output device, 80/0.5 um
* A pmos reaches the bias that holds 3 mA without RF at slow_cold, where an nmos follower
* cannot. Its current density matches the mirror's, so d1 and vctl sit within 40 mV of each
* other and the mirror's offset stays small at every corner.
xmout vb_core vctl vcc vcc sg13_lv_pmos w=80u l=0.5u ng=16 as=12.2e-12 ad=13.6e-12 ps=95.2e-6 pd=82.8e-6

* 7.8 kohm pull-down and 0.15 pF
* The larger output device still holds the bias without RF at slow_cold against this
* pull-down, which the 3.1 kohm attempt could not.
xrpd vb_core gnd gnd rppd w=1u l=30u b=0
xcvb vb_core gnd cap_cmim w=10u l=10u

* miller compensation, 1.6 kohm and 3.8 pF
xrz vctl vz gnd rppd w=2u l=12u b=0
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
xrdark vb_core dark_b gnd rppd w=1u l=96u b=0
xqdark lit dark_b gnd gnd npn13G2 Nx=1
xrlit vcc lit gnd rppd w=1u l=385u b=0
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

* tail foot, about 60 ohm under the 3.1 kohm tail
xmfoott gft pd_n gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=2.6e-12 ad=1.7e-12 ps=16.0e-6 pd=10.7e-6

* output device held off
* pbias floats up to vcc with the replica off.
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
* decays through about 170 kohm of rhigh, which sets only this delay. The extra tail current
* fades over 60 to 100 ns, so the loop settles on its own tail.
xcboost pd_n kick cap_cmim w=18.3u l=18.3u
xrboost kick gnd gnd rhigh w=1u l=118u b=0
xmboost tail kick gnd gnd sg13_lv_nmos w=8u l=1u ng=4 as=1.72e-12 ad=1.36e-12 ps=11.7e-6 pd=9.4e-6

* estimated wire loads
xwl1 vb_core gnd cparasitic c=20f
xwl2 iref gnd cparasitic c=30f
xwl3 vb_drv gnd cparasitic c=20f
.ends bias_gen
