* tripler core reverse isolation with its neutralisation
.param vbias=0.52 vcol=1.05

* bias at the class C operating point
vbase bias 0 {vbias}
vcol vtap 0 {vcol}

* differential ports of 100 ohm: bases from the source side, collectors driven
rin_a bias base_a 50
rin_b bias base_b 50
vout_a vtap drv_a dc 0 ac 0.5
vout_b vtap drv_b dc 0 ac -0.5
rout_a drv_a col_a 50
rout_b drv_b col_b 50

xcore col_a col_b base_a base_b 0 tripler_core

.control
ac lin 3 9e9 27e9
let s12_db = db(2 * abs(v(base_a) - v(base_b)))
print frequency s12_db
meas ac isolation_27ghz_db find s12_db at=27e9
let reverse_isolation_db = -isolation_27ghz_db
print reverse_isolation_db
.endc
.end
