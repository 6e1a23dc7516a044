* tripler load, double-tuned interstage transformer
.subckt tripler_load col_a col_b ct_a ct_b sec_a sec_b sec_ct gnd
.param fc=27e9 qc=12 lpri=52p lsec=116p kps=0.2 khalf=0.9

* primary halves from the collectors to the split centre tap
lpa col_a pa_r {lpri}
rpa pa_r ct_a {2*3.14159*fc*lpri/qc}
lpb ct_b pb_r {lpri}
rpb pb_r col_b {2*3.14159*fc*lpri/qc}

* secondary halves to the driver bases
lsa sec_a sa_r {lsec}
rsa sa_r ctsec {2*3.14159*fc*lsec/qc}
lsb ctsec sb_r {lsec}
rsb sb_r sec_b {2*3.14159*fc*lsec/qc}

kpp lpa lpb {khalf}
kss lsa lsb {khalf}
kp1 lpa lsa {kps}
kp2 lpa lsb {kps}
kp3 lpb lsa {kps}
kp4 lpb lsb {kps}

* primary tank, damped through a dc block so the sense path sees no shunt
* The primary with the core's capacitance has its own mode just above the band (32.75 GHz at
* typical, 31.5 GHz with wcs MIMs and slow cold transistors). About 430 ohm of rppd damps it:
* the chain's transfer peaks at 1.2 to 1.4 times its 30 GHz value (1.4 to 1.85 with 1.3 kohm),
* so its gain at 30 GHz moves less with the MIM corner, and the driver's collectors stay under
* 1.6 V at 10 GHz with ff transistors and wcs MIMs. It costs about 0.5 dB at 27 GHz.
xcp col_a col_b cap_cmim w=6.25u l=6.25u
xrp col_a pdamp gnd rppd w=1u l=1.4u
xcpd pdamp col_b cap_cmim w=36u l=36u

* secondary tank and damping for the 22.8 to 31.5 GHz band
* The drawn driver's base wiring adds about 17 fF from each base to ground, so the tank MIM
* is 2.8 um where the driver's schematic needed 3.7 um.
xcs sec_a sec_b cap_cmim w=2.8u l=2.8u
xrs sec_a sec_b gnd rppd w=2u l=1u

* common-mode damping of the driver bases, a few mV of base-current drop
xrcm ctsec sec_ct gnd rppd w=4u l=0.8u

* split centre tap: joined for the odd-harmonic current, bypassed for the even ones
xcct ct_a ct_b cap_cmim w=30u l=30u
xcba ct_a gnd cap_cmim w=30u l=30u
xcbb ct_b gnd cap_cmim w=30u l=30u
xcbs sec_ct gnd cap_cmim w=20u l=20u
.ends tripler_load
