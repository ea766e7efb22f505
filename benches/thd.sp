skarn-sense thd: 1 MHz, 400 uA peak differential, skarn_afe
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
iinp 0 inp dc 0 sin(0 200u 1meg)
iinn 0 inn dc 0 sin(0 -200u 1meg)
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.option method=gear
.control
save outp outn
tran 2n 4u 0 2n
let vod = v(outp) - v(outn)
wrdata thd_vod.txt vod
meas tran vod_max max vod from=2u to=4u
meas tran vod_min min vod from=2u to=4u
print vod_max vod_min
.endc
.end
