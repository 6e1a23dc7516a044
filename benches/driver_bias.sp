* driver idle current over mismatch
.csparam vdd_bench={vdd}

* supply with its bond and board loss
vsupply supply 0 {vdd}
rsupply supply vcc 0.2

* reference current from a source that tops out at vcc - 0.15 V
vreflim reflim 0 {vdd-0.15}
iref reflim irefpin 100u

* driver between its transformers, its collector current through vdrv
* bias_gen's sense input is grounded, so the servo idles with vb_core low, as with RF, and the
* replica runs. With vb_core at its no-RF level the driver would be held off.
xload col_a col_b ct_a ct_b drv_in_a drv_in_b vb_drv 0 tripler_load
xsense vcc ct_a ct_b sense_a sense_b sense_tap vref 0 sense_resistors
xdriver drv_col_a drv_col_b drv_in_a drv_in_b 0 driver
vdrv vcc drv_vcc 0
xout drv_col_a drv_col_b drv_vcc rf_out_p rf_out_n 0 output_transformer
xbias vcc 0 irefpin vref 0 vb_core vb_drv 0 vcc bias_gen

* 100 ohm load, ground referenced
rload_p rf_out_p 0 50
rload_n rf_out_n 0 50

.control
option numdgt=12
op

* idle current of both driver sides
let drv_current_ma = 1000 * i(vdrv)
let vb_drv_v = v(vb_drv)
let irefpin_v = v(irefpin)
print drv_current_ma vb_drv_v irefpin_v

* reference compliance and a driver that is on
if irefpin_v gt vdd_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end
if drv_current_ma lt 5
  echo "error: driver current under 5 mA, driver held off"
  quit 1
end
.endc
.end
