skarn-sense offset: input-referred offset current of skarn_afe, one mismatch sample a run
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

* at tt and fast Newton's first hundred iterations from the nodesets never converge, so the operating
* point goes straight to gmin stepping, which it reaches anyway
.option noopiter

.control
op
* referred through the drawn Rf of 1.99 kohm
let ioff_ua = -(v(outp) - v(outn)) / 1.99e3 * 1e6
print ioff_ua
.endc
.end
