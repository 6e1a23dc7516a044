* tripler load, double-tuned interstage transformer
.subckt tripler_load col_a col_b ct_a ct_b sec_a sec_b sec_ct gnd
.param fc=27e9 qc=12 lpri=0.3n lsec=0.3n kps=0.5 khalf=0.9

* primary halves from the collectors to the split centre tap
lpa col_a pa_r {lpri}
rpa pa_r ct_a {2*3.14159*fc*lpri/qc}
lpb ct_b pb_r {lpri}
rpb pb_r col_b {2*3.14159*fc*lpri/qc}

* secondary halves to the driver bases, centre tap carries the driver bias
lsa sec_a sa_r {lsec}
rsa sa_r sec_ct {2*3.14159*fc*lsec/qc}
lsb sec_ct sb_r {lsec}
rsb sb_r sec_b {2*3.14159*fc*lsec/qc}

kpp lpa lpb {khalf}
kss lsa lsb {khalf}
kp1 lpa lsa {kps}
kp2 lpa lsb {kps}
kp3 lpb lsa {kps}
kp4 lpb lsb {kps}

* primary tank
xcp col_a col_b cap_cmim w=4u l=4u

* secondary tank and damping for the 22.8 to 31.5 GHz band
xcs sec_a sec_b cap_cmim w=4u l=4u
xrs sec_a sec_b gnd rppd w=2u l=2u

* split centre tap: joined for the odd-harmonic current, bypassed for the even ones
xcct ct_a ct_b cap_cmim w=30u l=30u
xcba ct_a gnd cap_cmim w=30u l=30u
xcbb ct_b gnd cap_cmim w=30u l=30u
xcbs sec_ct gnd cap_cmim w=20u l=20u
.ends tripler_load
