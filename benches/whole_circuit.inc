* whole circuit on its bench
.include $ROOT/cells/saptrim_tripler.spice
.csparam vcc_bench={vdd}

* supply with its bond and board loss, ramped from vdd * supply_start over supply_rise
vsupply supply 0 pwl(0 {vdd*supply_start} {supply_rise} {vdd})
rsupply supply vcc 0.2

* reference current from a source that tops out at vcc - 0.15 V
* The reference comes up with the supply.
vreflim reflim 0 pwl(0 {vdd*supply_start-0.15} {supply_rise} {vdd-0.15})
iref reflim irefpin pwl(0 {iref_ua*1u*supply_start} {supply_rise} {iref_ua*1u} {iref_step_at} {iref_ua*1u}
+ {iref_step_at+0.5n} {iref_ua*iref_step*1u})

* 0 dBm available from 100 ohm differential at rf_level 1, from rf_delay on
vrf_p rf_src_p 0 sin(0 {0.4472*rf_level} {fin} {rf_delay})
vrf_n rf_src_n 0 sin(0 {-0.4472*rf_level} {fin} {rf_delay})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* 100 ohm differential load, ground referenced
rload_p rf_out_p 0 50
rload_n rf_out_n 0 50

* 50 MHz clock, 100 ps edges behind 50 ohm; a deck may add a faster burst for static sweeps
vclk clk_src clk_burst pulse(0 {vdd} 1n 100p 100p 9.9n 20n {clk_pulses})
rclk clk_src clk 50

* power-down pin, low unless a deck drives it, and pulled down so that an open pin is inactive
* A deck that drives pd sets pd_level and pd_fall after it includes this file, because the last
* .param of a name wins. pd sits at pd_level from the start, through the supply ramp, and falls
* at pd_fall.
.param pd_level=0 pd_fall=1
vpd pd_src 0 pwl(0 {vdd*pd_level} {pd_fall} {vdd*pd_level} {pd_fall+100p} 0)
rpd_src pd_src pd 50
xrpd_pull pd 0 0 rppd w=1u l=385u b=0

xdut vcc 0 rf_in_p rf_in_n rf_out_p rf_out_n irefpin clk
+ code4 code3 code2 code1 code0 code_n4 code_n3 code_n2 code_n1 code_n0 round_en cmp_en cmp_out
+ pd_analog pd_analog_n
+ saptrim_tripler

.include $ROOT/benches/controller_load.inc

* controller through d_cosim
abridge_in [clk rst_n enable test_load test_code4 test_code3 test_code2 test_code1 test_code0 cmp_out pd]
+ [d_clk d_rst_n d_enable d_test_load d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp_out d_pd] bridge_in
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
actrl [d_clk d_rst_n d_enable d_test_load d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp_out d_pd]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_round_en d_cmp_en d_done
+ d_pd_analog d_pd_analog_n]
+ sar_ctrl
.model sar_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=10p)
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_round_en d_cmp_en d_done
+ d_pd_analog d_pd_analog_n]
+ [code4 code3 code2 code1 code0 code_n4 code_n3 code_n2 code_n1 code_n0 round_en cmp_en done pd_analog pd_analog_n]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
