skarn-sense bias: skarn_bias alone from the zero-current state, with the core's gates as fixed capacitors
.include ../spice/skarn_bias.spice

vavdd avdd 0 {vdd}

* ideal control edges at 100 ns; the clamp line stays low
ven en 0 pwl(0 0 100n 0 101n {vdd})
venb enb 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vclamp clamp 0 0

* the core's gate area on each line at about 3 fF/um2
cvbp vbp 0 2.7p
cvbn vbn 0 0.1p
cvcp vcp 0 0.4p
cvcn vcn 0 0.15p
cvcm vcm 0 0.2p
chold hold 0 0.2p
choldb holdb 0 0.2p

xdut vbp vbn vcp vcn vcm hold holdb en enb clamp avdd 0 skarn_bias

.option method=gear
.control
save vcm vavdd#branch
tran 1n 2.1u 0 2n
meas tran vcm_v avg v(vcm) from=1.9u to=2.1u
meas tran iavdd_on avg i(vavdd) from=1.9u to=2.1u

* the last time that vcm leaves the band of 5 % about its final value
let outside = abs(v(vcm) - vcm_v) - 0.05 * vcm_v
meas tran settled when outside=0 cross=last
let start_us = (settled - 101n) * 1e6
let iavdd_ua = -iavdd_on * 1e6
print start_us vcm_v iavdd_ua
.endc
.end
