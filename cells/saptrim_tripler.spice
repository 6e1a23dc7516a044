* saptrim-tripler top
.subckt saptrim_tripler vcc gnd rf_in_p rf_in_n rf_out_p rf_out_n iref clk
+ code4 code3 code2 code1 code0 code_n4 code_n3 code_n2 code_n1 code_n0 round_en cmp_en cmp_out pd pd_n
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b gnd input_balun
xcore col_a col_b base_a base_b gnd tripler_core
xload col_a col_b ct_a ct_b drv_in_a drv_in_b vb_drv gnd tripler_load
xsense vcc ct_a ct_b sense_a sense_b sense_cm vref gnd sense_resistors
xdriver drv_col_a drv_col_b drv_in_a drv_in_b gnd driver
xout drv_col_a drv_col_b vcc rf_out_p rf_out_n gnd output_transformer
xbias vcc gnd iref vref sense_cm vb_core vb_drv pd pd_n bias_gen
xdac vb_core bias_a bias_b iref code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en gnd trim_dac
xcmp vcc gnd sense_a sense_b clk cmp_en iref cmp_out comparator
.ends saptrim_tripler
