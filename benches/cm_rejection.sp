skarn-sense cm_rejection: common-mode input current against the differential transimpedance
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.control
op

* differential drive, 1 A from pin to pin
ac dec 50 1meg 100meg
let zdm = mag(v(outp) - v(outn))
meas ac zdm_10meg find zdm at=10meg
meas ac zdm_50meg find zdm at=50meg
set zdm_10 = $&zdm_10meg
set zdm_50 = $&zdm_50meg

* common-mode drive, 0.5 A into each pin
alter @iinn[acphase] = 0
ac dec 50 1meg 100meg
let zcm = mag(v(outp) - v(outn)) / 0.5
meas ac zcm_10meg find zcm at=10meg
meas ac zcm_50meg find zcm at=50meg

* a netlist with exact symmetry gives no differential output at all; the floor of 1e-10 of the
* differential figure prints it as 200 dB rather than inf
let cm_to_dm_db = db($zdm_10 / (zcm_10meg + 1e-10 * $zdm_10))
let cm_to_dm_50meg_db = db($zdm_50 / (zcm_50meg + 1e-10 * $zdm_50))
print cm_to_dm_db cm_to_dm_50meg_db
.endc
.end
