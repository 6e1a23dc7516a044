* saptrim-tripler LO arriving after the supply
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=60n
+ supply_start=0 supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

* supply ramped with no LO, the servo near its no-RF bias when the LO starts
* At slow_cold, the slowest corner, a startup run without RF had vb_core within 1 mV of its final
* level at 60 ns and the mean half current 2 % under it. The LO at 100 ns gave the same collector
* peaks within 2 mV at every corner.

* controller held in reset, so code 16
vrst_n rst_n 0 0
venable enable 0 0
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
* reltol 2e-3 takes a fifth less CPU time. At tt and 8 GHz it moved the collector peak by 6 mV
* and the settling time by 0.05 ns.
option numdgt=12 reltol=2e-3
save v(irefpin) v(vcc) v(xdut.vref) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_col_a) v(xdut.drv_col_b)
+ v(xdut.ct_a) v(xdut.ct_b) v(xdut.vb_core)
tran 1p 130n 0 4p

* highest collector over the whole run
meas tran vce_core_a max v(xdut.col_a)
meas tran vce_core_b max v(xdut.col_b)
meas tran vce_drv_a max v(xdut.drv_col_a)
meas tran vce_drv_b max v(xdut.drv_col_b)
compose vce_all values vce_core_a vce_core_b vce_drv_a vce_drv_b
let vce_max_v = vecmax(vce_all)
meas tran vb_core_dark avg v(xdut.vb_core) from=50n to=60n
meas tran vb_core_lit avg v(xdut.vb_core) from=120n to=130n
meas tran iref_pin_max max v(irefpin)
print vce_max_v vce_core_a vce_core_b vce_drv_a vce_drv_b vb_core_dark vb_core_lit iref_pin_max

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata servo.txt v(vcc) v(xdut.ct_a) v(xdut.ct_b) v(xdut.vref) v(xdut.vb_core)
.endc
.end
