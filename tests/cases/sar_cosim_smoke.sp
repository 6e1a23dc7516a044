SAR controller d_cosim smoke test

* Run from the project root after make -C logic, because sim_args holds a relative path.
* Decisions 1 0 1 1 0 on bits 4 to 0 leave code 01001 (9) and code_n 10110 (22).
* Reset releases internally on the clk edge at 70 ns, enable rises at 115 ns,
* the search starts at 150 ns and done rises on the clk edge at 250 ns.

.param vcc=1.2
.csparam vcc={vcc}

* Clock and control
vclk clk_source 0 pulse(0 {vcc} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst_n rst_n 0 pwl(0 0 35n 0 35.1n {vcc})
venable enable 0 pwl(0 0 115n 0 115.1n {vcc})
vtest_load test_load 0 0
vtest_code4 test_code4 0 0
vtest_code3 test_code3 0 0
vtest_code2 test_code2 0 0
vtest_code1 test_code1 0 0
vtest_code0 test_code0 0 0
vpd pd 0 0

* Comparator decisions, each set while clk is low
vcmp_out cmp_out 0 pwl(0 0 161n 0 161.1n {vcc} 181n {vcc} 181.1n 0 201n 0 201.1n {vcc} 241n {vcc} 241.1n 0)

* Analog to digital
abridge_in [clk rst_n enable test_load test_code4 test_code3 test_code2 test_code1 test_code0 cmp_out pd]
+ [d_clk d_rst_n d_enable d_test_load d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0 d_cmp_out d_pd]
+ bridge_in
.model bridge_in adc_bridge(in_low={0.4*vcc} in_high={0.6*vcc} rise_delay=1p fall_delay=1p)

* Controller
actrl [d_clk d_rst_n d_enable d_test_load d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0 d_cmp_out d_pd]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_round_en d_cmp_en d_done
+ d_pd_analog d_pd_analog_n]
+ sar_ctrl
.model sar_ctrl d_cosim(simulation="ivlng" sim_args=["build/logic/sar_ctrl.vvp"] delay=10p)

* Digital to analog
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0 d_round_en d_cmp_en d_done
+ d_pd_analog d_pd_analog_n]
+ [code4 code3 code2 code1 code0 code_n4 code_n3 code_n2 code_n1 code_n0 round_en cmp_en done pd_analog pd_analog_n]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vcc} t_rise=50p t_fall=50p)

.control
tran 10p 300n

* Measure the done edge
let half = vcc / 2
meas tran t_done when v(done)=$&half rise=1

* Read the code at the end
meas tran code4 find v(code4) at=290n
meas tran code3 find v(code3) at=290n
meas tran code2 find v(code2) at=290n
meas tran code1 find v(code1) at=290n
meas tran code0 find v(code0) at=290n
meas tran code_n4 find v(code_n4) at=290n
meas tran code_n3 find v(code_n3) at=290n
meas tran code_n2 find v(code_n2) at=290n
meas tran code_n1 find v(code_n1) at=290n
meas tran code_n0 find v(code_n0) at=290n
meas tran round_en_end find v(round_en) at=290n
meas tran cmp_en_end find v(cmp_en) at=290n

* Report the results
let code = 16 * (code4 gt half) + 8 * (code3 gt half) + 4 * (code2 gt half) + 2 * (code1 gt half) + (code0 gt half)
let code_n = 16 * (code_n4 gt half) + 8 * (code_n3 gt half) + 4 * (code_n2 gt half) + 2 * (code_n1 gt half) + (code_n0 gt half)
let round_en_bit = round_en_end gt half
let cmp_en_bit = cmp_en_end gt half
echo "result code = $&code"
echo "result code_n = $&code_n"
echo "result round_en = $&round_en_bit"
echo "result cmp_en = $&cmp_en_bit"
echo "result t_done = $&t_done"
.endc

.end
