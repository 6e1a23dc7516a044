* comparator offset bench
.param delta=0

* supply and bias reference
* The reference current has the compliance of the bias generator's output, which
* cannot pull nbias above vcc - 0.15 V.
vcc vcc 0 {vdd}
bref vcc nbias i = 100u*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
iref vref 0 100u

* tripler halves, 3 mA each
ia ct_a 0 {3m+delta/2}
ra ct_a 0 20k
ib ct_b 0 {3m-delta/2}
rb ct_b 0 20k

* clock starts high, so the operating point has the latch in reset
vclk clk_drv 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)
rclk clk_drv clk 50
ven cmp_en 0 {vdd}

xsense vcc ct_a ct_b sense_a sense_b sense_cm vref 0 sense_resistors
vcmp vcc vcc_cmp 0
xcmp vcc_cmp 0 sense_a sense_b clk cmp_en nbias cmp_out comparator
.include $ROOT/benches/controller_load.inc

.control
* search +/-170 uA, about +/-8.5 mV of sense difference
* Nine halvings leave an interval of 0.66 uA, about 0.033 mV, whose middle is read, so the
* offset is known to 0.017 mV, against sigmas of 0.4 to 0.8 mV.
let lo = -170u
let hi = 170u
let vd_lo = 0
let vd_hi = 0
let icmp = 0
let failed = 0
let trial = 0
let trials = 9

* bisect the flip of cmp_out in delta
while trial < trials
  let trial = trial + 1
  let mid = (lo + hi)/2
  alterparam delta = $&mid
  reset

  * run from a true DC operating point
  * Transient stepping is deselected after each reset, so an operating point that
  * ngspice cannot solve ends the trial instead of starting it from a transient state.
  optran 1 1 1 0 10u 0
  tran 20p 11.2n 0 20p
  let st = $sim_status
  if st > 0
    setplot const
    echo "Error: trial $&trial has no DC operating point"
    let failed = 1
    break
  end

  * read the decision before the rising edge, and again as clk crosses mid-supply
  let before = time ge 10.8n and time le 10.95n
  let edge = time ge 11.04n and time le 11.06n
  let vd = (v(sense_b)[0] - v(sense_a)[0])*1000
  let ic = mean(i(vcmp))*1e6
  let decided = mean(v(cmp_out)*before)/mean(before)
  let side_a = mean(v(xcmp.out_a)*before)/mean(before)
  let side_b = mean(v(xcmp.out_b)*before)/mean(before)
  let held = mean(v(cmp_out)*edge)/mean(edge)
  let high = 0.8*v(vcc)[0]
  let low = 0.2*v(vcc)[0]
  let state = 0
  if decided > high & held > high & side_a < low & side_b > high
    let state = 1
  end
  if decided < low & held < low & side_a > high & side_b < low
    let state = -1
  end
  set vd_now = "$&vd"
  set ic_now = "$&ic"
  set state_now = "$&state"
  set levels = "$&decided V, $&held V at the edge, latch $&side_a V and $&side_b V"
  setplot const

  * narrow the interval
  let icmp = $ic_now
  if $state_now = 1
    echo "trial $&trial of $&trials: sense difference $vd_now mV, cmp_out high"
    let hi = mid
    let vd_hi = $vd_now
  end
  if $state_now = -1
    echo "trial $&trial of $&trials: sense difference $vd_now mV, cmp_out low"
    let lo = mid
    let vd_lo = $vd_now
  end
  if $state_now = 0
    echo "Error: trial $&trial did not resolve or hold (cmp_out $levels)"
    let failed = 1
    break
  end
end

* report the flip
* offset_ua is the current difference at the flip, so it also carries the
* mismatch of rsense_a and rsense_b.
if failed = 0
  if lo = -170u | hi = 170u
    echo "Error: no flip within the search range"
  else
    let offset_mv = (vd_lo + vd_hi)/2
    let offset_ua = (lo + hi)/2*1e6
    let cmp_current_ua = icmp
    print offset_mv
    print offset_ua
    print cmp_current_ua
  end
end
.endc
.end
