* saptrim-tripler calibration with an emitter-area step on half a
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.param area_a=1.05
.csparam area_step_pct={100*(area_a-1)}
.include $ROOT/benches/whole_circuit.inc

* timing as in the calibration bench
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
venable enable 0 pwl(0 0 60n 0 60.1n {vdd})
vburst clk_burst 0 0
vtest_load test_load 0 0
vtest_code4 test_code4 0 0
vtest_code3 test_code3 0 0
vtest_code2 test_code2 0 0
vtest_code1 test_code1 0 0
vtest_code0 test_code0 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf_out_p) v(rf_out_n) v(irefpin) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(xdut.base_a) v(xdut.base_b) v(xdut.ct_a) v(xdut.ct_b) v(vcc)
tran 1p 194n 0 2p

* sensed drops at code 16 and after calibration
meas tran vcc_uncal avg v(vcc) from=60n to=65n
meas tran ct_a_uncal avg v(xdut.ct_a) from=60n to=65n
meas tran ct_b_uncal avg v(xdut.ct_b) from=60n to=65n
meas tran vcc_cal avg v(vcc) from=188n to=193n
meas tran ct_a_cal avg v(xdut.ct_a) from=188n to=193n
meas tran ct_b_cal avg v(xdut.ct_b) from=188n to=193n
let drop_a_uncal_mv = 1000 * (vcc_uncal - ct_a_uncal)
let drop_b_uncal_mv = 1000 * (vcc_uncal - ct_b_uncal)
let drop_a_cal_mv = 1000 * (vcc_cal - ct_a_cal)
let drop_b_cal_mv = 1000 * (vcc_cal - ct_b_cal)
meas tran iref_pin_max max v(irefpin)
print area_step_pct drop_a_uncal_mv drop_b_uncal_mv drop_a_cal_mv drop_b_cal_mv

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata rf_out.txt v(rf_out_p) v(rf_out_n)
wrdata code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
wrdata bases.txt v(xdut.base_a) v(xdut.base_b)
.endc
.end
