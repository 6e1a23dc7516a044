* tripler core
.subckt tripler_core col_a col_b base_a base_b gnd
* half a, four separate devices for a common-centroid quad
xqa1 col_a base_a gnd gnd npn13G2 Nx=8
xqa2 col_a base_a gnd gnd npn13G2 Nx=8
xqa3 col_a base_a gnd gnd npn13G2 Nx=8
xqa4 col_a base_a gnd gnd npn13G2 Nx=8

* half b
xqb1 col_b base_b gnd gnd npn13G2 Nx=8
xqb2 col_b base_b gnd gnd npn13G2 Nx=8
xqb3 col_b base_b gnd gnd npn13G2 Nx=8
xqb4 col_b base_b gnd gnd npn13G2 Nx=8

* neutralisation, Cbc of a half at its operating point (56 fF at tt)
xcn_a col_a base_b cap_cmim w=6.1u l=6.1u
xcn_b col_b base_a cap_cmim w=6.1u l=6.1u
.ends tripler_core
