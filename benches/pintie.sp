skarn-sense pintie: the pin ties alone, held with avdd absent while 200 uA rises in each pin, and released with the pins at vcm
.param ipin=200u
.param vcm=1.16

* avdd absent: holdb low, the pin current rising in 50 ns into the source's 50 kohm and 2 pF
iinp 0 inp pwl(0 0 10n 0 60n {ipin})
iinn 0 inn pwl(0 0 10n 0 60n {ipin})
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
xheld inp inn 0 0 skarn_pintie

* running: holdb at avdd, the pins held at vcm
vholdb holdb 0 {vdd}
vrunp runp 0 {vcm}
vrunn runn 0 {vcm}
xrunning runp runn holdb 0 skarn_pintie

.tran 1n 1u
.control
save inp inn vrunp#branch vrunn#branch
run

* the higher pin at every instant
let vpin = (v(inp) + v(inn)) / 2 + abs(v(inp) - v(inn)) / 2
meas tran vpin_max_v max vpin
meas tran vinp_settled_v avg v(inp) from=0.8u to=1u
meas tran vinn_settled_v avg v(inn) from=0.8u to=1u
meas tran irunp avg vrunp#branch from=0.8u to=1u
meas tran irunn avg vrunn#branch from=0.8u to=1u
let irunp_ua = -irunp * 1e6
let irunn_ua = -irunn * 1e6
print irunp_ua irunn_ua
.endc
.end
