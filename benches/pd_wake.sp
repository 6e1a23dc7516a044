* saptrim-tripler wake from power-down with the code held
.param fin=8e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=0 supply_start=0
+ supply_rise=5n
.param trim_code=20
.include $ROOT/benches/whole_circuit.inc

* pd high through the supply ramp with the LO running, released at 40 ns
* The run ends 110 ns after pd falls, so a wake of up to 100 ns is read against a settled
* window of 10 ns at the end.
.param pd_level=1 pd_fall=40n

* code loaded through test_load in power-down
* Four burst edges in the clock's first low phase (12.5 to 18.5 ns) release the reset and load
* the code. test_load falls at 19.5 ns, so the register alone holds the code from then on.
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
venable enable 0 0
vburst clk_burst 0 pulse(0 {vdd} 12.5n 100p 100p 0.9n 2n 4)
vtest_load test_load 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0)
vtest_code4 test_code4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtest_code3 test_code3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtest_code2 test_code2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtest_code1 test_code1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtest_code0 test_code0 0 {vdd*(trim_code-2*floor(trim_code/2))}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf_out_p) v(rf_out_n) v(pd) v(code4) v(code3) v(code2) v(code1) v(code0) v(irefpin)
+ i(vsupply) i(vreflim) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_col_a) v(xdut.drv_col_b) v(xdut.vb_drv)
+ v(xdut.xbias.lit)
tran 1p 150n 0 4p

* current in power-down, from vcc and into iref, over 80 LO periods before pd falls
* The Miller capacitor's charge after the supply ramp has died away by 30 ns at every corner.
meas tran supply_pd avg i(vsupply) from=30n to=40n
meas tran reference_pd avg i(vreflim) from=30n to=40n
let pd_current_ua = -1e6 * supply_pd
let reference_ua = -1e6 * reference_pd
print pd_current_ua reference_ua

* highest collector voltage of every HBT over the whole run
* The core, the driver, the driver's replica (vb_drv) and the no-RF detector (lit) have their
* emitters at ground.
meas tran vce_core_a max v(xdut.col_a)
meas tran vce_core_b max v(xdut.col_b)
meas tran vce_drv_a max v(xdut.drv_col_a)
meas tran vce_drv_b max v(xdut.drv_col_b)
meas tran vce_replica max v(xdut.vb_drv)
meas tran vce_dark max v(xdut.xbias.lit)
compose vce_all values vce_core_a vce_core_b vce_drv_a vce_drv_b vce_replica vce_dark
let vce_max_v = vecmax(vce_all)
meas tran iref_pin_max max v(irefpin)
print vce_max_v vce_core_a vce_core_b vce_drv_a vce_drv_b vce_replica vce_dark iref_pin_max

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata pd_wake.txt v(rf_out_p) v(rf_out_n) v(pd) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
