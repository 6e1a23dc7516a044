* tripler core conduction angle at the servo's current
.param fin=9e9 vbias=0.62
.include $ROOT/cells/input_balun.spice

vcc vcc 0 {vdd}

* 0 dBm available from 100 ohm differential
vrf_p src_p 0 sin(0 0.4472 {fin})
vrf_n src_n 0 sin(0 -0.4472 {fin})
rrf_p src_p rf_in_p 50
rrf_n src_n rf_in_n 50
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun

* base bias through trim-sized rppd, searched below
vbias vb 0 {vbias}
xrba vb bias_a 0 rppd w=2u l=3.6u
xrbb vb bias_b 0 rppd w=2u l=3.6u

xdut col_a col_b base_a base_b 0 tripler_core

* collector current probes from a held collector voltage
* Holding the collectors keeps the capacitive currents of Cbc, Ccs and the
* neutralisation out of I3, so I3/Idc is the transport current's own.
vcol col_bias 0 {vdd-0.15}
vprobe_a col_bias col_a 0
vprobe_b col_bias col_b 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vprobe_a) i(vprobe_b)

* servo target, 100 uA on rref of 30 rsense units
let target = 3m
let bias = 0.62
let last_bias = 0
let last_log = 0
let trial = 0
let trials = 8
let error = 1

* find the base bias that gives the target mean current, by secant on log current
while trial < trials
  let trial = trial + 1
  alterparam vbias = $&bias
  reset
  tran 1p 6n 0 1p
  meas tran ia avg i(vprobe_a) from=4n to=6n
  meas tran ib avg i(vprobe_b) from=4n to=6n
  let mean = (ia + ib) / 2
  let error = mean / target - 1
  echo "trial $&trial of $&trials: bias $&bias V, mean current $&mean A"
  if abs(error) < 0.002
    break
  end
  if mean le 0
    echo "error: no collector current at bias $&bias V"
    quit 1
  end
  let now_log = ln(mean / target)
  let next = bias - 0.02 * now_log / abs(now_log)
  if trial > 1
    let next = bias - now_log * (bias - last_bias) / (now_log - last_log)
  end
  let last_bias = bias
  let last_log = now_log
  let bias = next
end

if abs(error) ge 0.002
  echo "error: mean current still $&error off its target after $&trials trials"
  quit 1
end

let core_current_ma = mean * 1000
let core_bias_v = bias
print core_current_ma core_bias_v
wrdata collector.txt i(vprobe_a) i(vprobe_b)
.endc
.end
