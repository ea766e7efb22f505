skarn-sense step: full-scale step, overload at twice full scale and recovery, skarn_afe
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../build/nodeset.inc

* per-pin full scale; the rows run it with either sign
.param ifull=200u

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0

* full scale at 0.2 us with 2 ns edges, twice full scale from 1.2 us to 2.2 us, then full scale again
iinp 0 inp pwl(0 0 0.2u 0 0.202u {ifull} 1.2u {ifull} 1.202u {2 * ifull} 2.2u {2 * ifull} 2.202u {ifull})
iinn 0 inn pwl(0 0 0.2u 0 0.202u {-ifull} 1.2u {-ifull} 1.202u {-2 * ifull} 2.2u {-2 * ifull} 2.202u {-ifull})
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.meas tran full_scale_ua param='abs(ifull) * 1e6'

.option method=gear
.control
save outp outn inp inn
.include ../build/probes/afe.save.inc
tran 1n 3u 0 1n
let vod = v(outp) - v(outn)
wrdata step_vod.txt vod

* the current through both Rf, from their drop at full scale and in overload
let vrf = (v(outp) - v(inp)) - (v(outn) - v(inn))
meas tran vrf_full avg vrf from=1.0u to=1.2u
meas tran vrf_over avg vrf from=2.0u to=2.2u
let drive_ratio = vrf_over / vrf_full
print drive_ratio
.include ../build/probes/afe.meas.inc
.endc
.end
