* output driver
.subckt driver col_a col_b base_a base_b gnd
* 1.6 ohm of rsil in each base lead
* The neutralised pair alone left mu 1e-5 under 1 at 57 GHz with ss transistors and bcs
* passives. The resistors keep mu above 1 there and cost about 0.4 dB of P3.
xrba base_a bq_a gnd rsil w=8u l=0.5u
xrbb base_b bq_b gnd rsil w=8u l=0.5u

* 27 emitter units a side against the replica's one, about 9.5 mA a side at tt
xqa1 col_a bq_a gnd gnd npn13G2 Nx=9
xqa2 col_a bq_a gnd gnd npn13G2 Nx=9
xqa3 col_a bq_a gnd gnd npn13G2 Nx=9

* half b
xqb1 col_b bq_b gnd gnd npn13G2 Nx=9
xqb2 col_b bq_b gnd gnd npn13G2 Nx=9
xqb3 col_b bq_b gnd gnd npn13G2 Nx=9

* neutralisation, about 10 % under Cbc of one side at typical
* At 5.6 um, ff transistors with wcs MIMs over-neutralise the pair (mu 0.93 at 27.5 GHz).
* The drawn wiring adds a net 2.8 fF from each collector to the other base, so the MIMs are
* 5.1 um. At 5.2 um the drawn driver reads mu 0.9999 with ff transistors and wcs MIMs.
xcn_a col_a bq_b cap_cmim w=5.1u l=5.1u
xcn_b col_b bq_a cap_cmim w=5.1u l=5.1u
.ends driver
