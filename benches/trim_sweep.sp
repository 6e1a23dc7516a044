* saptrim-tripler calibration and static staircase over all 32 codes
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=10 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

* calibration as in the calibration bench, done on the clk edge at 181 ns
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
venable enable 0 pwl(0 0 60n 0 60.1n {vdd})

* staircase: a 222 MHz burst loads code k at 205 + 4.5k ns through test_load
* Each dwell is read over its last 1.5 ns, after the trim node and the sense filter have settled.
vburst clk_burst 0 pulse(0 {vdd} 205n 100p 100p 2.15n 4.5n 32)
vtest_load test_load 0 pwl(0 0 195n 0 195.1n {vdd})
vtest_code0 test_code0 0 pulse(0 {vdd} 207.25n 100p 100p 4.4n 9n)
vtest_code1 test_code1 0 pulse(0 {vdd} 211.75n 100p 100p 8.9n 18n)
vtest_code2 test_code2 0 pulse(0 {vdd} 220.75n 100p 100p 17.9n 36n)
vtest_code3 test_code3 0 pulse(0 {vdd} 238.75n 100p 100p 35.9n 72n)
vtest_code4 test_code4 0 pulse(0 {vdd} 274.75n 100p 100p 71.9n 144n)

.control
set wr_singlescale
set wr_vecnames
* Run at reltol 2e-3, as the calibration deck, which takes a fifth fewer steps. The end code and
* the staircase's sign change moved by at most 0.031 LSB against 1e-3 at slow_cold and fast_hot.
option numdgt=12 reltol=2e-3
save v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b) v(irefpin)
tran 1p 350n 0 2p
meas tran iref_pin_max max v(irefpin)

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata sweep.txt v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b)
.endc
.end
