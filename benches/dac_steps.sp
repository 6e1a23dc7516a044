* trim DAC steps over all codes

.include $ROOT/cells/input_balun.spice
.include $ROOT/cells/tripler_core.spice
.param code=16 round=0

* starting guess for the operating points
* Without it one mismatch draw at fast_hot lost the operating point of code 16 with the rounding
* unit on (a singular matrix at a core emitter). The guess moves no result.
.nodeset v(vb_core)=0.8 v(nbias)=0.55 v(bias_a)=0.8 v(bias_b)=0.8

* supply and bias reference
* The reference is the bias generator's diode, fed with the same compliance as there.
vcc vcc 0 {vdd}
bref vcc nbias i = 100u*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* vb_core from a replica of one core device, about 0.75 mA a device at tt
xrrep vcc vb_core 0 rppd w=4u l=6.5u b=0
xqrep vb_core vb_core 0 0 npn13G2 Nx=8

* code and rounding inputs, logic levels behind 1 kohm
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vcn4 cn4 0 {vdd - vdd*(floor(code/16) - 2*floor(code/32))}
vcn3 cn3 0 {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vcn2 cn2 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vcn1 cn1 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vcn0 cn0 0 {vdd - vdd*(code - 2*floor(code/2))}
vrnd rnd 0 {vdd*round}
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
rn4 cn4 code_n4 1k
rn3 cn3 code_n3 1k
rn2 cn2 code_n2 1k
rn1 cn1 code_n1 1k
rn0 cn0 code_n0 1k
rrnd rnd round_en 1k

* DAC into the balun's centre tap and the core's bases, RF ports terminated
xdac vb_core bias_a bias_b nbias code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en 0 trim_dac
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun
rin_p rf_in_p 0 50
rin_n rf_in_n 0 50
xcore vcc vcc base_a base_b 0 tripler_core

.control
option numdgt=9
let codes = 32
let plain = vector(codes)
let rounded = vector(codes)
let ic_core = 0

* operating point at every code, rounding unit off and on
let index = 0
while index < codes
  alterparam code = $&index
  alterparam round = 0
  reset
  op
  let diff = v(bias_a) - v(bias_b)
  let icore = -i(vcc)
  setplot const
  let plain[index] = $&op1.diff
  let ic_core = $&op1.icore
  destroy op1
  alterparam round = 1
  reset
  op
  let diff = v(bias_a) - v(bias_b)
  setplot const
  let rounded[index] = $&op1.diff
  destroy op1
  let index = index + 1
end

* steps in LSB of the end-to-end slope
let lsb = (plain[codes-1] - plain[0])/(codes - 1)
let steps = (plain[1,codes-1] - plain[0,codes-2])/lsb
let dac_step_error_lsb = maximum(abs(steps - 1))
let dac_round_step_lsb = maximum(abs(rounded - plain))/lsb
let dac_round_spread_lsb = maximum(abs(rounded - plain)/lsb) - minimum(abs(rounded - plain)/lsb)
let dac_lsb_mv = lsb*1000
let dac_balance_lsb = abs(plain[16])/lsb
let supply_ma = ic_core*1000
let diff15_mv = plain[15]*1000
let diff16_mv = plain[16]*1000
let diff15_round_mv = rounded[15]*1000
let diff16_round_mv = rounded[16]*1000
print diff15_mv diff15_round_mv diff16_mv diff16_round_mv
print steps
print dac_lsb_mv dac_step_error_lsb dac_round_step_lsb dac_round_spread_lsb dac_balance_lsb supply_ma
.endc
.end
