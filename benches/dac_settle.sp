* trim DAC settling of a 16-code step at the comparator inputs

* supply and bias reference
vcc vcc 0 {vdd}
bref vcc nbias i = 100u*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
iref vref 0 100u

* vb_core and the driver's base bias from replicas of one device
xrrep vcc vb_core 0 rppd w=4u l=6.5u b=0
xqrep vb_core vb_core 0 0 npn13G2 Nx=8
xrdrv vcc vb_drv 0 rppd w=1u l=20u b=0
xqdrv vb_drv vb_drv 0 0 npn13G2 Nx=1

* code 8 to 24 at 5 ns, only the MSB moves, 50 ps edges behind 1 kohm
vc4 c4 0 pulse(0 {vdd} 5n 50p 50p 100n 200n)
vcn4 cn4 0 pulse({vdd} 0 5n 50p 50p 100n 200n)
vhigh high 0 {vdd}
r4 c4 code4 1k
rn4 cn4 code_n4 1k
r3 high code3 1k
rn3 0 code_n3 1k
r2 0 code2 1k
rn2 high code_n2 1k
r1 0 code1 1k
rn1 high code_n1 1k
r0 0 code0 1k
rn0 high code_n0 1k
rrnd 0 round_en 1k

* DAC, balun centre tap, core without RF, load centre tap, sense path and comparator input
xdac vb_core bias_a bias_b nbias code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en 0 trim_dac
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun
rin_p rf_in_p 0 50
rin_n rf_in_n 0 50
xcore col_a col_b base_a base_b 0 tripler_core
xload col_a col_b ct_a ct_b sec_a sec_b vb_drv 0 tripler_load
xsense vcc ct_a ct_b sense_a sense_b sense_cm vref 0 sense_resistors
vclk clk 0 {vdd}
xcmp vcc 0 sense_a sense_b clk high nbias cmp_out comparator
.include $ROOT/benches/controller_load.inc

.control
save v(sense_a) v(sense_b) v(bias_a) v(bias_b)
tran 5p 30n
let sensed = v(sense_a) - v(sense_b)
let trim = v(bias_a) - v(bias_b)
meas tran sensed_start avg sensed from=3n to=4.9n
meas tran sensed_end avg sensed from=25n to=30n
meas tran trim_start avg trim from=3n to=4.9n
meas tran trim_end avg trim from=25n to=30n

* last time the error exceeds a quarter LSB of the 16-code step
let quarter = abs(sensed_end - sensed_start)/64
let sensed_error = abs(sensed - sensed_end)
let trim_quarter = abs(trim_end - trim_start)/64
let trim_error = abs(trim - trim_end)
meas tran sensed_settled when sensed_error=$&quarter fall=last
meas tran trim_settled when trim_error=$&trim_quarter fall=last
let settle_16_ns = (sensed_settled - 5n)*1e9
let trim_settle_16_ns = (trim_settled - 5n)*1e9
let sensed_step_mv_per_lsb = abs(sensed_end - sensed_start)/16*1000
print settle_16_ns trim_settle_16_ns sensed_step_mv_per_lsb
.endc
.end
