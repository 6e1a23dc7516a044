* comparator hold after the rising clock edge
.param delta=60u

* supply and bias reference
vcc vcc 0 {vdd}
bref vcc nbias i = 100u*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
iref vref 0 100u

* tripler halves, half a draws 60 uA more (3 mV at sense_a and sense_b), so the decision is high
ia ct_a 0 {3m+delta/2}
ra ct_a 0 20k
ib ct_b 0 {3m-delta/2}
rb ct_b 0 20k

* clock starts high, so the operating point has the latch in reset
vclk clk_drv 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)
rclk clk_drv clk 50
ven cmp_en 0 {vdd}

xsense vcc ct_a ct_b sense_a sense_b sense_cm vref 0 sense_resistors
xcmp vcc 0 sense_a sense_b clk cmp_en nbias cmp_out comparator
.include $ROOT/benches/controller_load.inc

.control
tran 10p 16n
let vcc_now = v(vcc)[0]
let clk_mid = 0.6*vcc_now
let out_high = 0.6*vcc_now

* decision high before the edge, then the time it holds after clk passes the controller's threshold
* The high decision is the one that precharge ends, because cmp_out is low in precharge.
meas tran decided avg v(cmp_out) from=10.5n to=10.95n
meas tran clk_rise when v(clk)=$&clk_mid rise=1 td=5n
meas tran out_fall when v(cmp_out)=$&out_high fall=1 td=5n
if decided lt out_high
  echo "Error: the decision was not high before the edge"
  quit 1
end
let cmp_hold_ns = (out_fall - clk_rise)*1e9
print cmp_hold_ns

* time from clk falling to a valid high decision, which the flow's input delay on cmp_out covers
let clk_low = 0.4*vcc_now
meas tran clk_fall when v(clk)=$&clk_low fall=1
meas tran out_rise when v(cmp_out)=$&out_high rise=1
let cmp_decide_ns = (out_rise - clk_fall)*1e9
print cmp_decide_ns
.endc
.end
