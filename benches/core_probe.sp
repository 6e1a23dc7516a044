* tripler core probe
.include $ROOT/cells/tripler_core.spice
.param fin=9e9 vpk=0.37 vbias=0.62
vcc vcc 0 {vdd}
vb bb 0 {vbias}
va in_a bb sin(0 {vpk} {fin})
vbn in_b bb sin(0 {-vpk} {fin})
xdut c_a c_b in_a in_b 0 tripler_core
vma vcc c_a 0
vmb vcc c_b 0
.control
tran 0.5p 3n 1n
meas tran ia avg i(vma) from=2n to=3n
print ia
.endc
.end
