* bias generator and common-mode servo
.subckt bias_gen vcc gnd iref vref sense_cm vb_core vb_drv
* reference, iref stays one Vgs above ground
xmref iref iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6

* rref sink, 83 uA plus the 17 uA of the divider set vref = vcc - 150 mV
xmvref vref iref gnd gnd sg13_lv_nmos w=4.15u l=1u ng=1 as=1.4e-12 ad=1.4e-12 ps=9e-6 pd=9e-6

* pmos mirror for the driver replica
xmpd pbias iref gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.7e-6 pd=10.7e-6
xmpref pbias pbias vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=32u pd=21.4u
xcpb vcc pbias cap_cmim w=15u l=15u

* servo inputs divided to 0.6 so the amplifier keeps its headroom at slow_cold
* sense_cm arrives through 25 kohm, so vref gets the same series resistance.
xrgs sense_cm gnd gnd rhigh w=0.5u l=13.8u
xrsv vref vref_div gnd rhigh w=0.5u l=9.2u
xrgv vref_div gnd gnd rhigh w=0.5u l=13.8u

* servo amplifier, long loads for the gain that holds 3 mA within a few percent
xmtail tail iref gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xm1 d1 sense_cm s1 gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xm2 vctl vref_div s2 gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xrdeg1 s1 tail gnd rhigh w=0.5u l=1.1u
xrdeg2 s2 tail gnd rhigh w=0.5u l=1.1u
xm3 d1 d1 vcc vcc sg13_lv_pmos w=10u l=4u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
xm4 vctl d1 vcc vcc sg13_lv_pmos w=10u l=4u ng=2 as=1.7e-12 ad=3.4e-12 ps=11.4e-6 pd=6.7e-6
* 1.2 pF sets about 20 MHz of loop bandwidth
xcint vctl gnd cap_cmim w=28u l=28u

* follower onto vb_core, wide so that vctl reaches the slow_cold bias below vcc
xmf vcc vctl vb_core gnd sg13_lv_nmos w=50u l=0.5u ng=10 as=9.4e-12 ad=8.5e-12 ps=58.7e-6 pd=52e-6
xmfb vb_core iref gnd gnd sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85e-12 ad=0.85e-12 ps=5.7e-6 pd=5.7e-6
xcvb vb_core gnd cap_cmim w=10u l=10u

* driver replica at 1/20 of one driver side, 7 mA a side idle
xmpdrv vb_drv pbias vcc vcc sg13_lv_pmos w=140u l=0.5u ng=14 as=27.2p ad=23.8p ps=85.4u pd=74.8u
xqrd vb_drv vb_drv gnd gnd npn13G2 Nx=1

* estimated wire loads
xwl1 vb_core gnd cparasitic c=20f
xwl2 iref gnd cparasitic c=30f
xwl3 vb_drv gnd cparasitic c=20f
.ends bias_gen
