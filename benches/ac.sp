skarn-sense ac: transimpedance and bandwidth of skarn_afe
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
let iavdd_ma = -i(vavdd) * 1e3
let vcm_v = v(xdut.vcm)
let vocm_v = (v(outp) + v(outn)) / 2
let vod_off_mv = (v(outp) - v(outn)) * 1e3
print iavdd_ma vcm_v vocm_v vod_off_mv

ac dec 50 10k 3g
let zt = mag(v(outp) - v(outn))
let ztdb = db(zt)
meas ac zlow_db find ztdb at=100k
let zrel = ztdb - zlow_db
meas ac f3db when zrel=-3 fall=1
meas ac zpeak_db max zrel
wrdata ac_zt.txt ztdb
let bw_mhz = f3db / 1e6
let rm_ac_kohm = zt[0] / 1e3
let peaking_db = zpeak_db
print bw_mhz peaking_db rm_ac_kohm
.endc
.end
