skarn-sense coa: the core's amplifier open loop, current gain, input and output impedance, CMRR, power
.include ../spice/skarn_afe.spice
.include ../build/nodeset_schematic.inc

vavdd avdd 0 {vdd}
vavddcore avddcore 0 {vdd}
vdvdd dvdd 0 {dvdd}

* skarn_afe with the far ends of the feedback network and the core's supply brought out
.subckt skarn_afe_open inp inn outp outn fbp fbn bias_en clamp avdd avddcore avss dvdd dvss
xlsbias bias_en en enb dvdd avdd avss skarn_ls
xlsclamp clamp clampa clampb dvdd avdd avss skarn_ls
xbias vbp vbn vcp vcn vcm hold holdb en enb clampa avdd avss skarn_bias
xcore inp inn outp outn fbp fbn vbp vbn vcp vcn vcm hold holdb clampa clampb avddcore avss skarn_core
xpintie inp inn holdb avss skarn_pintie
xwvbp vbp avss cparasitic c=20f
xwvbn vbn avss cparasitic c=20f
xwvcp vcp avss cparasitic c=15f
xwvcn vcn avss cparasitic c=15f
xwvcm vcm avss cparasitic c=15f
xwen en avss cparasitic c=10f
xwenb enb avss cparasitic c=10f
xwclampa clampa avss cparasitic c=10f
xwclampb clampb avss cparasitic c=10f
xwhold hold avss cparasitic c=15f
xwholdb holdb avss cparasitic c=15f
.ends skarn_afe_open

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
xdut inp inn outp outn fbp fbn bias_en clamp avdd avddcore 0 dvdd 0 skarn_afe_open

* the loop stays closed for the operating point through the inductors; for ac the far ends of
* Rf and the outputs are held by the capacitors, whose meters give the currents
lfbp outp fbp 1e9
lfbn outn fbn 1e9
vmfbp fbp fbpx 0
vmfbn fbn fbnx 0
cfbp fbpx 0 1
cfbn fbnx 0 1
vmoutp outp outpx 0
vmoutn outn outnx 0
coutp outpx 0 1
coutn outnx 0 1

* ideal drive: the current gain is taken on the current that enters the core's input
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac 0.5 180
* a 50 uA step of either sign, far past what the outputs can follow; the output capacitors
* hold the outputs while the core drives its peak current into them
istepp 0 inp pwl(0 0 0.1u 0 0.11u 50u 1.1u 50u 1.11u 0 1.6u 0 1.61u -50u 2.6u -50u 2.61u 0)
istepn 0 inn pwl(0 0 0.1u 0 0.11u -50u 1.1u -50u 1.11u 0 1.6u 0 1.61u 50u 2.6u 50u 2.61u 0)
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0

.control
op
let pcore_mw = -i(vavddcore) * v(avddcore) * 1e3
let iout_bias_ua = @q.xdut.xcore.xout.xq26.qnpn13g2[ic] * 1e6
let vin_v = v(inp)
print pcore_mw iout_bias_ua vin_v
set iout_bias = $&iout_bias_ua

* differential current gain into shorted outputs
ac dec 50 100 10g
let iin_core = (0.5 - vmfbp#branch) - (-0.5 - vmfbn#branch)
let ai = (vmoutn#branch - vmoutp#branch) / iin_core
let ai_db = db(ai)
let ai_deg = 180 / pi * cph(ai)
let rin = mag((v(inp) - v(inn)) / iin_core)
wrdata coa_ai.txt ai_db ai_deg
meas ac ai_dc_db find ai_db at=1k
meas ac ai_deg_dc find ai_deg at=1k
let ai_3db = ai_dc_db - 3
meas ac ai_f3db when ai_db=ai_3db fall=1
meas ac ft when ai_db=0 fall=1
meas ac ai_deg_ft find ai_deg when ai_db=0 fall=1
meas ac rin_dm_ohm find rin at=10k
let pm_deg = 180 - abs(ai_deg_ft - ai_deg_dc)
let ft_mhz = ft / 1e6
let ai_f3db_khz = ai_f3db / 1e3
set ai_dc = $&ai_dc_db
print ai_dc_db ai_f3db_khz ft_mhz pm_deg rin_dm_ohm

* common-mode current gain, the same outputs
alter @iinn[acphase] = 0
ac dec 50 100 10g
let iin_cm = ((0.5 - vmfbp#branch) + (0.5 - vmfbn#branch)) / 2
let ai_cm = -(vmoutp#branch + vmoutn#branch) / 2 / iin_cm
let ai_cm_db = db(ai_cm)
wrdata coa_ai_cm.txt ai_cm_db
meas ac ai_cm_dc_db find ai_cm_db at=1k
let cmrr_db = $ai_dc - ai_cm_dc_db
print ai_cm_dc_db cmrr_db

* output impedance, inputs driven by ideal sources, outputs released; the loop through the
* inductors closes below 0.05 Hz and the Miller networks roll it off above 2 Hz, so the
* plateau is read at 0.3 Hz
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter coutp = 1e-21
alter coutn = 1e-21
alter @itestp[acmag] = 0.5
alter @itestn[acmag] = 0.5
alter @itestn[acphase] = 180
ac dec 20 1m 10g
let zout = mag(v(outp) - v(outn))
meas ac rout_dm_ohm find zout at=0.3
meas ac rout_10k_ohm find zout at=10k
let rout_mohm = rout_dm_ohm / 1e6
wrdata coa_zout.txt zout
print rout_mohm

* peak output current, each output, both signs
* 100 nF move by under 10 mV at 1 mA in 1 us; 1 F stalled the time step at the start
alter coutp = 100n
alter coutn = 100n
alter cfbp = 100n
alter cfbn = 100n
alter lfbp = 1e-3
alter lfbn = 1e-3
option method=gear
tran 2n 3u 0 2n
meas tran ioutp_sink min vmoutp#branch from=0.15u to=1.1u
meas tran ioutn_source max vmoutn#branch from=0.15u to=1.1u
meas tran ioutp_source max vmoutp#branch from=1.65u to=2.6u
meas tran ioutn_sink min vmoutn#branch from=1.65u to=2.6u
* the least of the four magnitudes, min(x, y) = (x + y - |x - y|) / 2
let peak_p = (abs(ioutp_sink) + ioutp_source - abs(abs(ioutp_sink) - ioutp_source)) / 2
let peak_n = (ioutn_source + abs(ioutn_sink) - abs(ioutn_source - abs(ioutn_sink))) / 2
let iout_peak_ua = (peak_p + peak_n - abs(peak_p - peak_n)) / 2 * 1e6
let drive_ratio = iout_peak_ua / $iout_bias
print iout_peak_ua drive_ratio
wrdata coa_peak.txt vmoutp#branch vmoutn#branch
.endc
.end
