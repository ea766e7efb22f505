skarn-sense level_shift: the two skarn_ls of skarn_afe alone, with their lines' loads, powered up, switched on and off
* the level shifters and their loads take separate avdd sources, so that each source carries one
* level shifter's own current
vavddbias avddbias 0 pwl(0 0 50n {vdd})
vavddclamp avddclamp 0 pwl(0 0 50n {vdd})
vavddload avddload 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* a flop's edge on dvdd: low through power-up, high from 0.5 us, low again from 1 us
vin in 0 pwl(0 0 500n 0 500.2n {dvdd} 1u {dvdd} 1.0002u 0)

xbias in en enb dvdd avddbias 0 skarn_ls
xclamp in clampa clampb dvdd avddclamp 0 skarn_ls

* en: the off switches of skarn_bias, five pmos gates, and its line
xlen1 avddload en avddload avddload sg13_hv_pmos w=1u l=0.5u ng=1 m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xwen en 0 cparasitic c=10f

* enb: the supply switches, kick devices and off switches of skarn_bias, and its line
xlenb1 avddload enb avddload avddload sg13_hv_pmos w=4u l=0.4u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlenb2 avddload enb avddload avddload sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xlenb3 0 enb 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlenb4 0 enb 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=7 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xwenb enb 0 cparasitic c=10f

* clampa: the hold nor of skarn_bias, the clamp nmos of skarn_core, the core's own wiring of that
* net and of clampb beside it (from the core's extraction), and the line
xlca1 avddload clampa avddload avddload sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlca2 0 clampa 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlca3 0 clampa 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
ccorea clampa 0 4.7f
ccoreab clampa clampb 9.4f
xwclampa clampa 0 cparasitic c=10f

* clampb: the clamp pmos of skarn_core, its wiring there, and the line
xlcb1 avddload clampb avddload avddload sg13_hv_pmos w=4u l=0.45u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
ccoreb clampb 0 7.7f
xwclampb clampb 0 cparasitic c=10f

.csparam half_dvdd={dvdd / 2}
.csparam half_avdd={vdd / 2}

.option method=gear
.control
save in en enb clampa clampb vavddbias#branch vavddclamp#branch
* supplies ramp from zero, so the run starts from no operating point
tran 10p 1.5u 0 20p uic

* in to each output, both edges
meas tran bias_on trig v(in) val=$&half_dvdd rise=1 targ v(en) val=$&half_avdd rise=1 td=490n
meas tran bias_on_b trig v(in) val=$&half_dvdd rise=1 targ v(enb) val=$&half_avdd fall=1 td=490n
meas tran bias_off trig v(in) val=$&half_dvdd fall=1 targ v(en) val=$&half_avdd fall=1 td=990n
meas tran bias_off_b trig v(in) val=$&half_dvdd fall=1 targ v(enb) val=$&half_avdd rise=1 td=990n
meas tran clamp_on trig v(in) val=$&half_dvdd rise=1 targ v(clampa) val=$&half_avdd rise=1 td=490n
meas tran clamp_on_b trig v(in) val=$&half_dvdd rise=1 targ v(clampb) val=$&half_avdd fall=1 td=490n
meas tran clamp_off trig v(in) val=$&half_dvdd fall=1 targ v(clampa) val=$&half_avdd fall=1 td=990n
meas tran clamp_off_b trig v(in) val=$&half_dvdd fall=1 targ v(clampb) val=$&half_avdd rise=1 td=990n
let on_ns = 1e9 * ((bias_on + clamp_on + abs(bias_on - clamp_on)) / 2)
let on_b_ns = 1e9 * ((bias_on_b + clamp_on_b + abs(bias_on_b - clamp_on_b)) / 2)
let off_ns = 1e9 * ((bias_off + clamp_off + abs(bias_off - clamp_off)) / 2)
let off_b_ns = 1e9 * ((bias_off_b + clamp_off_b + abs(bias_off_b - clamp_off_b)) / 2)
let delay_on_ns = (on_ns + on_b_ns + abs(on_ns - on_b_ns)) / 2
let delay_off_ns = (off_ns + off_b_ns + abs(off_ns - off_b_ns)) / 2
print delay_on_ns delay_off_ns

* state after power-up with in low, then the avdd current of each level shifter in each state
meas tran en_powerup find v(en) at=450n
meas tran enb_powerup find v(enb) at=450n
let powerup_en_v = en_powerup
let powerup_enb_v = enb_powerup
print powerup_en_v powerup_enb_v
meas tran bias_powerup avg vavddbias#branch from=400n to=500n
meas tran bias_high avg vavddbias#branch from=900n to=1u
meas tran bias_low avg vavddbias#branch from=1.4u to=1.5u
meas tran clamp_powerup avg vavddclamp#branch from=400n to=500n
meas tran clamp_high avg vavddclamp#branch from=900n to=1u
meas tran clamp_low avg vavddclamp#branch from=1.4u to=1.5u
let istatic_powerup_na = -1e9 * bias_powerup
let istatic_high_na = -1e9 * bias_high
let istatic_low_na = -1e9 * bias_low
let iclamp_powerup_na = -1e9 * clamp_powerup
let iclamp_high_na = -1e9 * clamp_high
let iclamp_low_na = -1e9 * clamp_low
print istatic_powerup_na istatic_high_na istatic_low_na iclamp_powerup_na iclamp_high_na iclamp_low_na
let worst_bias = (istatic_high_na + istatic_low_na + abs(istatic_high_na - istatic_low_na)) / 2
let worst_clamp = (iclamp_high_na + iclamp_low_na + abs(iclamp_high_na - iclamp_low_na)) / 2
let static_na = (worst_bias + worst_clamp + abs(worst_bias - worst_clamp)) / 2
print static_na
.endc
.end
