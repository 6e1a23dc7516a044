* core halves at a code loaded through test_load
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.param trim_code=16
.include $ROOT/benches/whole_circuit.inc

* supply ramped with the LO present, window after the servo has settled

* code loaded during power-up
* Four burst edges in the clock's first low phase (12.5 to 18.5 ns) release the reset and
* load the code, so the servo settles with it long before the window at 60 ns.
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
venable enable 0 0
vburst clk_burst 0 pulse(0 {vdd} 12.5n 100p 100p 0.9n 2n 4)
vtest_load test_load 0 {vdd}
vtest_code4 test_code4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtest_code3 test_code3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtest_code2 test_code2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtest_code1 test_code1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtest_code0 test_code0 0 {vdd*(trim_code-2*floor(trim_code/2))}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf_out_p) v(rf_out_n) v(irefpin) v(vcc) v(xdut.ct_a) v(xdut.ct_b) v(code4) v(code3) v(code2) v(code1) v(code0)
* nodes of the halves, and the ammeters that scripts/core_isolation.py puts in the core
save i(v.xdut.xcore.vca) i(v.xdut.xcore.vcb)
save v(xdut.base_a) v(xdut.base_b) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_in_a) v(xdut.drv_in_b)
tran 1p 66n 0 2p

* figures over the window
meas tran vcc_avg avg v(vcc) from=60n to=65n
meas tran ct_a_avg avg v(xdut.ct_a) from=60n to=65n
meas tran ct_b_avg avg v(xdut.ct_b) from=60n to=65n
let drop_a_mv = 1000 * (vcc_avg - ct_a_avg)
let drop_b_mv = 1000 * (vcc_avg - ct_b_avg)
meas tran iref_pin_max max v(irefpin)
print drop_a_mv drop_b_mv

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

* code held in the window
meas tran code4_v avg v(code4) from=60n to=65n
meas tran code3_v avg v(code3) from=60n to=65n
meas tran code2_v avg v(code2) from=60n to=65n
meas tran code1_v avg v(code1) from=60n to=65n
meas tran code0_v avg v(code0) from=60n to=65n
let held_code = 16 * (code4_v gt vcc_bench / 2) + 8 * (code3_v gt vcc_bench / 2) + 4 * (code2_v gt vcc_bench / 2) + 2 * (code1_v gt vcc_bench / 2) + (code0_v gt vcc_bench / 2)
print held_code

wrdata rf_out.txt v(rf_out_p) v(rf_out_n)
wrdata halves.txt v(rf_out_p) v(rf_out_n) v(xdut.base_a) v(xdut.base_b) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_in_a) v(xdut.drv_in_b) i(v.xdut.xcore.vca) i(v.xdut.xcore.vcb) v(xdut.ct_a) v(xdut.ct_b) v(vcc)
.endc
.end
