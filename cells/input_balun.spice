* input balun
.subckt input_balun in_p in_n base_a base_b bias_a bias_b gnd
* A coupling of 0.83 rather than 0.85 raises the base swing by 0.1 to 0.4 dB, which keeps
* the core's conduction angle under 90 degrees at ff, 85 C and 1.26 V with wcs passives.
.param fc=9e9 qc=12 lpri=5.76n lsec=1.07n kps=0.83 kss=0.9

* primary, 100 ohm differential source
lpri in_p pri_r {lpri}
rpri pri_r in_n {2*3.14159*fc*lpri/qc}

* secondary halves, centre tap split into bias_a and bias_b
lsa base_a sa_r {lsec}
rsa sa_r bias_a {2*3.14159*fc*lsec/qc}
lsb bias_b sb_r {lsec}
rsb sb_r base_b {2*3.14159*fc*lsec/qc}
kpa lpri lsa {kps}
kpb lpri lsb {kps}
kab lsa lsb {kss}

* primary tuning
xcpri in_p in_n cap_cmim w=7u l=7u

* split centre tap: joined for the differential current, bypassed for RF
* 1.2 pF keeps the trim step's differential time constant near 0.7 ns with 250 ohm of rtrim.
xcct bias_a bias_b cap_cmim w=28.3u l=28.3u

* common-mode bypass, in series resonance with lsec * (1 - kss) near 27 GHz
* A Cbc mismatch between the halves unbalances the neutralisation and drives common-mode 3f0
* into the bases, which the pulses turn into differential 2f0, so the bases need a low
* common-mode impedance over 24 to 30 GHz.
xcba bias_a gnd cap_cmim w=14.2u l=14.2u
xcbb bias_b gnd cap_cmim w=14.2u l=14.2u
.ends input_balun
