* output driver
.subckt driver col_a col_b base_a base_b gnd
* 27 emitter units a side against the replica's one, about 9.5 mA a side at tt
xqa1 col_a base_a gnd gnd npn13G2 Nx=9
xqa2 col_a base_a gnd gnd npn13G2 Nx=9
xqa3 col_a base_a gnd gnd npn13G2 Nx=9

* half b
xqb1 col_b base_b gnd gnd npn13G2 Nx=9
xqb2 col_b base_b gnd gnd npn13G2 Nx=9
xqb3 col_b base_b gnd gnd npn13G2 Nx=9

* neutralisation, about 10 % under Cbc of one side at typical
* At 5.6 um, ff transistors with wcs MIMs over-neutralise the pair (mu 0.93 at 27.5 GHz).
* 5.32 um keeps mu at 1 within 1e-5 at both passive crossings.
xcn_a col_a base_b cap_cmim w=5.32u l=5.32u
xcn_b col_b base_a cap_cmim w=5.32u l=5.32u
.ends driver
