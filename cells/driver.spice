* output driver
.subckt driver col_a col_b base_a base_b gnd
* 9 mA a side class A, 20 emitter units so the replica runs at 1/20
xqa1 col_a base_a gnd gnd npn13G2 Nx=10
xqa2 col_a base_a gnd gnd npn13G2 Nx=10
xqb1 col_b base_b gnd gnd npn13G2 Nx=10
xqb2 col_b base_b gnd gnd npn13G2 Nx=10

* neutralisation, about Cbc of one side
xcn_a col_a base_b cap_cmim w=4.5u l=4.5u
xcn_b col_b base_a cap_cmim w=4.5u l=4.5u
.ends driver
