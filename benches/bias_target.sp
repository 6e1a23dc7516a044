* bias generator's servo target without RF
.param iref_ua=100
.csparam vcc_bench={vdd}
.csparam iref_nominal={iref_ua*1u}

* supply ramp and the reference from a source that tops out at vcc - 0.15 V
vsupply vcc 0 pwl(0 0 5n {vdd})
vreflim reflim 0 pwl(0 -0.15 5n {vdd-0.15})
iref reflim irefpin pwl(0 0 5n {iref_ua*1u})

* power-down inactive
vpd pd 0 0
vpd_n pd_n 0 {vdd}

* sense resistors, with probes on their supply and on rref's current into the sink
vprobe_vcc vcc vcc_sense 0
vprobe_ref vref_sense vref 0
xsense vcc_sense ct_a ct_b sense_a sense_b sense_cm vref_sense 0 sense_resistors

* core stand-in, four Nx = 8 devices a half behind the 250 ohm trim resistor
rtrim_a vb_core base_a 250
rtrim_b vb_core base_b 250

* the DAC's sinks at code 16, 16 units of 2 uA a side mirrored from iref
* They add 64 uA to the output device's current, which sets vctl against d1.
xdac_a base_a irefpin 0 0 sg13_lv_nmos w=8u l=5u ng=16 as=1.53e-12 ad=1.36e-12 ps=15.3e-6 pd=13.6e-6
xdac_b base_b irefpin 0 0 sg13_lv_nmos w=8u l=5u ng=16 as=1.53e-12 ad=1.36e-12 ps=15.3e-6 pd=13.6e-6
vprobe_a ct_a col_a 0
vprobe_b ct_b col_b 0
xqa1 col_a base_a 0 0 npn13G2 Nx=8
xqa2 col_a base_a 0 0 npn13G2 Nx=8
xqa3 col_a base_a 0 0 npn13G2 Nx=8
xqa4 col_a base_a 0 0 npn13G2 Nx=8
xqb1 col_b base_b 0 0 npn13G2 Nx=8
xqb2 col_b base_b 0 0 npn13G2 Nx=8
xqb3 col_b base_b 0 0 npn13G2 Nx=8
xqb4 col_b base_b 0 0 npn13G2 Nx=8

* driver bases, about 60 fF
cdrv vb_drv 0 60f

xdut vcc 0 irefpin vref sense_cm vb_core vb_drv pd pd_n bias_gen

.control
save v(vcc) v(vcc_sense) v(ct_a) v(ct_b) v(vref) v(irefpin) v(vb_core) v(xdut.vrd)
+ i(vprobe_vcc) i(vprobe_ref) i(vprobe_a) i(vprobe_b)
tran 0.1n 200n 0 0.2n

* settled levels over the last 20 ns, and their drift from the 20 ns before
meas tran half_a avg i(vprobe_a) from=180n to=200n
meas tran half_b avg i(vprobe_b) from=180n to=200n
meas tran half_a_early avg i(vprobe_a) from=160n to=180n
meas tran half_b_early avg i(vprobe_b) from=160n to=180n
meas tran supply_current avg i(vprobe_vcc) from=180n to=200n
meas tran rref_current avg i(vprobe_ref) from=180n to=200n
let sense_drop_a = v(vcc_sense) - v(ct_a)
let sense_drop_b = v(vcc_sense) - v(ct_b)
let ref_drop = v(vcc_sense) - v(vref)
meas tran drop_a avg sense_drop_a from=180n to=200n
meas tran drop_b avg sense_drop_b from=180n to=200n
meas tran drop_ref avg ref_drop from=180n to=200n
meas tran sink_drain avg v(xdut.vrd) from=180n to=200n
meas tran iref_pin avg v(irefpin) from=180n to=200n
meas tran iref_pin_max max v(irefpin)
meas tran vb_core_v avg v(vb_core) from=180n to=200n

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

* rref over rsense from the drawn resistors' own drops and currents
* Each rsense carries its half's current and its sense string's, which the supply probe
* counts along with rref's.
let rsense = (drop_a + drop_b)/(supply_current - rref_current)
let rref = drop_ref/rref_current
let resistor_ratio = rref/rsense
let half_current_ma = (half_a + half_b)/2*1000
let target_ma = iref_nominal*1000*resistor_ratio
let servo_target_error_pct = abs(half_current_ma/target_ma - 1)*100
let servo_target_signed_pct = (half_current_ma/target_ma - 1)*100
let half_drift_pct = abs((half_a + half_b)/(half_a_early + half_b_early) - 1)*100
let rref_current_ua = rref_current*1e6
let sink_ratio = rref_current/iref_nominal
print resistor_ratio half_current_ma target_ma servo_target_signed_pct servo_target_error_pct
print half_drift_pct rref_current_ua sink_ratio sink_drain iref_pin vb_core_v
.endc
.end
