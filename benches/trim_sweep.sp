* saptrim-tripler calibration and static staircase over all 32 codes
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=10 rf_level=1 supply_start=1 supply_rise=1n
.include $ROOT/benches/whole_circuit.inc

* calibration as in the calibration bench, done on the clk edge at 181 ns
vrst_n rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
venable enable 0 pwl(0 0 50n 0 50.1n {vdd})

* staircase: a 200 MHz burst loads code k at 195 + 5k ns through test_load
* The sensed difference settles with about 3.7 ns, so a 5 ns dwell reads each code late.
vburst clk_burst 0 pulse(0 {vdd} 195n 100p 100p 2.4n 5n 32)
vtest_load test_load 0 pwl(0 0 185n 0 185.1n {vdd})
vtest_code0 test_code0 0 pulse(0 {vdd} 197.5n 100p 100p 4.9n 10n)
vtest_code1 test_code1 0 pulse(0 {vdd} 202.5n 100p 100p 9.9n 20n)
vtest_code2 test_code2 0 pulse(0 {vdd} 212.5n 100p 100p 19.9n 40n)
vtest_code3 test_code3 0 pulse(0 {vdd} 232.5n 100p 100p 39.9n 80n)
vtest_code4 test_code4 0 pulse(0 {vdd} 272.5n 100p 100p 79.9n 160n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b) v(irefpin)
tran 1p 356n 0 2p
meas tran iref_pin_max max v(irefpin)

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata sweep.txt v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b)
.endc
.end
