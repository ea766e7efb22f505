skarn-sense supply rejection: avdd ripple to the differential and common-mode output, skarn_afe on, with a dc input
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

* dc input per pin, inp against inn, under the ripple
.param ipin=0

vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
iinp 0 inp dc {ipin}
iinn 0 inn dc {-ipin}
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.control
ac dec 20 10k 100meg
let dm_db = db(v(outp) - v(outn))
let cm_db = db((v(outp) + v(outn)) / 2)
wrdata supply_rejection.txt dm_db cm_db
meas ac psr_dm_1m_db find dm_db at=1meg
meas ac psr_dm_10m_db find dm_db at=10meg
meas ac psr_cm_1m_db find cm_db at=1meg
meas ac psr_cm_10m_db find cm_db at=10meg
.endc
.end
