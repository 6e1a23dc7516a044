* bias generator and common-mode servo
.subckt bias_gen vcc gnd iref vref sense_cm vb_core vb_drv
* reference, iref stays one Vgs above ground
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xcref iref gnd cap_cmim w=25u l=25u

* rref sink, 100 uA sets vref = vcc - 150 mV
xmvref vref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6

* pmos mirror for the replica feeds and the servo limit
xmpd pbias iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xmpref pbias pbias vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=32u pd=21.4u
xcpb vcc pbias cap_cmim w=15u l=15u

* servo amplifier, degenerated so a start-up step does not slew it
xmtail tail iref gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xm1 d1 vref s1 gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xm2 vctl sense_cm s2 gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xrdeg1 s1 tail gnd rppd w=0.5u l=38u
xrdeg2 s2 tail gnd rppd w=0.5u l=38u
xm3 d1 d1 vcc vcc sg13_lv_pmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xm4 vctl d1 vcc vcc sg13_lv_pmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xcint vcc vctl cap_cmim w=36u l=36u

* servo output, 150 uA at most into vb_core through the limiter
xmlim slim pbias vcc vcc sg13_lv_pmos w=60u l=0.5u ng=6 as=13.6p ad=10.2p ps=42.7u pd=32u
xms vb_core vctl slim vcc sg13_lv_pmos w=120u l=0.13u ng=12 as=23.8p ad=20.4p ps=74.8u pd=64.1u

* tripler replica, vb_core sits below it by 1.5 kohm times the net sink
xmprep vrep pbias vcc vcc sg13_lv_pmos w=140u l=0.5u ng=14 as=27.2p ad=23.8p ps=85.4u pd=74.8u
xqrep vrep vrep gnd gnd npn13G2 Nx=1
xrshift vrep vb_core gnd rppd w=2u l=11.4u
xmoff vb_core iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6

* driver replica at 1/20 of one driver side
xmpdrv vb_drv pbias vcc vcc sg13_lv_pmos w=216u l=0.5u ng=18 as=40.8p ad=36.7p ps=127u pd=114u
xqrd vb_drv vb_drv gnd gnd npn13G2 Nx=1

* estimated wire loads
xwl1 vb_core gnd cparasitic c=20f
xwl2 iref gnd cparasitic c=30f
xwl3 vb_drv gnd cparasitic c=20f
.ends bias_gen
