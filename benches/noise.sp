skarn-sense noise: dynamic range of skarn_afe, 1 kHz to 20 MHz
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
* one floating unit source: +1 into inp and -1 into inn, a differential current of 2
iin inn inp dc 0 ac 1
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

* ngspice has no noise analysis with KLU, which the configuration sets
.option sparse

.control
op
let iavdd_ma = -i(vavdd) * 1e3
print iavdd_ma

noise v(outp,outn) iin dec 20 1k 20meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
setplot noise2
* referred to the differential input current, twice the source's own current
let in_rms_na = 2 * inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
let dr_db = 20 * log10(400e-6 / sqrt(2) / (2 * inoise_total))
print in_rms_na out_rms_uv dr_db
.endc
.end
