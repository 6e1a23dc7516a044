* saptrim-tripler harmonics at code 16
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

* supply ramped with the LO present, window after the servo has settled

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
* The default reltol is kept, because at 2e-3 the supply power at tt and 10 GHz read 0.5 mW
* higher, past the 40 mW of supply_power.
option numdgt=12
save v(rf_out_p) v(rf_out_n) v(irefpin) i(vsupply) i(vreflim) v(vcc) v(xdut.vref) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_col_a) v(xdut.drv_col_b) v(xdut.ct_a) v(xdut.ct_b) v(xdut.vb_core) v(xdut.vb_drv)
tran 1p 66n 0 2p

* figures over the window
meas tran supply_a avg i(vsupply) from=60n to=65n
meas tran ref_a avg i(vreflim) from=60n to=65n
let power_mw = -1000 * (supply_a + ref_a) * vcc_bench
meas tran vce_core_a max v(xdut.col_a)
meas tran vce_core_b max v(xdut.col_b)
meas tran vce_drv_a max v(xdut.drv_col_a)
meas tran vce_drv_b max v(xdut.drv_col_b)
compose vce_all values vce_core_a vce_core_b vce_drv_a vce_drv_b
let vce_max_v = vecmax(vce_all)
meas tran ct_a_avg avg v(xdut.ct_a) from=60n to=65n
meas tran ct_b_avg avg v(xdut.ct_b) from=60n to=65n
meas tran vcc_avg avg v(vcc) from=60n to=65n
let drop_a_mv = 1000 * (vcc_avg - ct_a_avg)
let drop_b_mv = 1000 * (vcc_avg - ct_b_avg)
meas tran vb_core_v avg v(xdut.vb_core) from=60n to=65n
meas tran iref_pin_max max v(irefpin)
print power_mw vce_max_v drop_a_mv drop_b_mv vb_core_v iref_pin_max

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata rf_out.txt v(rf_out_p) v(rf_out_n)
wrdata servo.txt v(vcc) v(xdut.ct_a) v(xdut.ct_b) v(xdut.vref)
.endc
.end
