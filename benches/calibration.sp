* saptrim-tripler calibration with the controller in d_cosim
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=0 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

* supply ramped with the LO present, reset released once the supply is up,
* enable after the servo has settled (within 50 ns at every corner)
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
* reltol 2e-3 takes about a third less CPU time. Against 1e-3 at tt and 10 GHz on both fixed
* samples the end codes stayed, P3 rose 0.2 dB, the supply power 0.5 mW and the calibrated H2
* rejection fell by up to 1.8 dB, all far inside their rows.
option numdgt=12 reltol=2e-3
save v(rf_out_p) v(rf_out_n) v(irefpin) v(clk) v(code4) v(code3) v(code2) v(code1) v(code0) v(round_en) v(done)
+ v(cmp_out) v(xdut.sense_a) v(xdut.sense_b) v(xdut.col_a) v(xdut.col_b) v(xdut.drv_col_a) v(xdut.drv_col_b)
+ i(vsupply) i(vreflim)
tran 1p 194n 0 2p

* collector peaks over the whole run
meas tran vce_core_a max v(xdut.col_a)
meas tran vce_core_b max v(xdut.col_b)
meas tran vce_drv_a max v(xdut.drv_col_a)
meas tran vce_drv_b max v(xdut.drv_col_b)
compose vce_all values vce_core_a vce_core_b vce_drv_a vce_drv_b
let cal_vce_max_v = vecmax(vce_all)
meas tran iref_pin_max max v(irefpin)
print cal_vce_max_v

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata rf_out.txt v(rf_out_p) v(rf_out_n)
wrdata supply.txt i(vsupply) i(vreflim)
wrdata code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
wrdata trials.txt v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(round_en) v(cmp_out) v(xdut.sense_a) v(xdut.sense_b)
.endc
.end
