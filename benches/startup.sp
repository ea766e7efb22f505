skarn-sense startup: skarn_afe from the zero-current state
.include sources.inc
.include ../spice/skarn_afe.spice

vbiasen bias_en 0 pwl(0 0 100n 0 101n {dvdd})
vclamp clamp 0 0
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.option method=gear
.control
save vavdd#branch
tran 1n 2.1u 0 2n
let iavdd = -i(vavdd)
wrdata startup_iavdd.txt iavdd
meas tran iavdd_off find iavdd at=90n
meas tran iavdd_on avg iavdd from=1.9u to=2.1u
let ioff_ua = iavdd_off * 1e6
let ion_ua = iavdd_on * 1e6
print ioff_ua ion_ua

* the settled state seeds the operating point of the other skarn_afe benches
wrnodev startup_nodes.ic
.endc
.end
