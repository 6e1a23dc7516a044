* saptrim-tripler servo start-up from a supply ramp
.param fin=9e9 iref_ua=100 clk_pulses=0 iref_step_at=1 iref_step=1 rf_level=1 rf_delay=0 supply_start=0
+ supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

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
* reltol 2e-3 takes a fifth less CPU time. At tt it moved bias_startup by 0.002 % (rf_level 1)
* and left the run without RF unchanged.
option numdgt=12 reltol=2e-3
save v(vcc) v(xdut.ct_a) v(xdut.ct_b) v(xdut.vref) v(xdut.vb_core) v(irefpin)
tran 1p 90n 0 4p
meas tran iref_pin_max max v(irefpin)

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata startup.txt v(vcc) v(xdut.ct_a) v(xdut.ct_b) v(xdut.vref) v(xdut.vb_core)
.endc
.end
