* saptrim-tripler calibration and static staircase over all 32 codes
.param fin=9e9 iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=10 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
.include $ROOT/benches/whole_circuit.inc

* calibration as in the calibration bench, done on the clk edge at 181 ns
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
venable enable 0 pwl(0 0 60n 0 60.1n {vdd})

* staircase: a burst loads each code in turn through test_load, from 205 ns
* A 4.5 ns dwell read the sign change 0.06 to 0.1 code late at slow_cold, because the step into an
* even code was still moving 0.3 mV/ns at its end, so codes 8 to 24 dwell 6 ns. The others dwell
* 3 ns, because their sign is not in doubt, and a sign change there fails the bench.
vtest_load test_load 0 pwl(0 0 195n 0 195.1n {vdd})
.include $ROOT/benches/trim_sweep_staircase.inc

.control
set wr_singlescale
set wr_vecnames
* Run at reltol 2e-3, as the calibration deck, which takes a fifth fewer steps. The end code and
* the staircase's sign change moved by at most 0.031 LSB against 1e-3 at slow_cold and fast_hot.
option numdgt=12 reltol=2e-3
save v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b) v(irefpin)
tran 1p $&sweep_stop 0 2p
meas tran iref_pin_max max v(irefpin)

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata sweep.txt v(clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.sense_a) v(xdut.sense_b)
.endc
.end
