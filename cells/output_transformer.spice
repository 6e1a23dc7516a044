* output transformer, double-tuned
.subckt output_transformer col_a col_b vcc out_p out_n gnd
.param fc=27e9 qc=12 lpri=26p lsec=41.1p kps=0.4 khalf=0.9

* primary halves, centre tap at vcc
lpa col_a pa_r {lpri}
rpa pa_r vcc {2*3.14159*fc*lpri/qc}
lpb vcc pb_r {lpri}
rpb pb_r col_b {2*3.14159*fc*lpri/qc}

* secondary halves into the 100 ohm differential load
lsa out_p sa_r {lsec}
rsa sa_r ctsec {2*3.14159*fc*lsec/qc}
lsb ctsec sb_r {lsec}
rsb sb_r out_n {2*3.14159*fc*lsec/qc}

kpp lpa lpb {khalf}
kss lsa lsb {khalf}
kp1 lpa lsa {kps}
kp2 lpa lsb {kps}
kp3 lpb lsa {kps}
kp4 lpb lsb {kps}

* tanks
xcp col_a col_b cap_cmim w=12.8u l=12.8u
xcs out_p out_n cap_cmim w=12.6u l=12.6u

* bypass at the centre tap
xcbp vcc gnd cap_cmim w=30u l=30u
.ends output_transformer
