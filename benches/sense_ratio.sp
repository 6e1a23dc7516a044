* sense resistor ratio bench

vcc vcc 0 {vdd}

* tripler halves, 3 mA each with the core's output resistance
vprobe_a ct_a core_a 0
ia core_a 0 3m
ra core_a 0 20k
vprobe_b ct_b core_b 0
ib core_b 0 3m
rb core_b 0 20k

* rref sink
iref vref 0 100u

* servo divider leg of the bias generator on sense_cm
vprobe_cm sense_cm divider 0
xrgs divider 0 0 rhigh w=0.5u l=13.8u

* comparator input, about 0.8 pF a side
xcin_a sense_a 0 cap_cmim w=23u l=23u
xcin_b sense_b 0 cap_cmim w=23u l=23u

xdut vcc ct_a ct_b sense_a sense_b sense_cm vref 0 sense_resistors

.control
op

* sense pair as the comparator sees it
let drop_a = v(vcc) - v(sense_a)
let drop_b = v(vcc) - v(sense_b)
let sense_ratio_error_pct = abs(drop_a/drop_b - 1)*100

* rref against the mean rsense, both scaled to their nominal currents
* rsense also carries the core's shunt and half the divider current, so its resistance
* is taken from its own current, measured at the bench's probes.
let drop_ref = v(vcc) - v(vref)
let drop_ct = v(vcc) - (v(ct_a) + v(ct_b))/2
let current = (i(vprobe_a) + i(vprobe_b) + i(vprobe_cm))/2
let ref_ratio_error_pct = abs(drop_ref/(drop_ct/current*3m) - 1)*100
let sense_drop_mv = (drop_a + drop_b)/2*1000
let ref_drop_mv = drop_ref*1000
print sense_ratio_error_pct
print ref_ratio_error_pct
print sense_drop_mv
print ref_drop_mv
.endc
.end
