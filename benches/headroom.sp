skarn-sense headroom: input buffer q2 with 200 uA of common-mode current into each pin
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

* common mode is the worst case for q2: the output stage cancels it, so all of it flows through q2
vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
iinp 0 inp dc 200u
iinn 0 inn dc 200u
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.control
op
* the extracted core is flat inside, so the mirror nodes carry their joined names
let q2p_vce_v = v(inp) - v(xdut.xcore.xinbuf_mirp)
let q2n_vce_v = v(inn) - v(xdut.xcore.xinbuf_mirn)
let q2_vce_min_v = (q2p_vce_v + q2n_vce_v - abs(q2p_vce_v - q2n_vce_v)) / 2
print q2p_vce_v q2n_vce_v q2_vce_min_v
.endc
.end
