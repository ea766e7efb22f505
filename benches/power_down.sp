skarn-sense power_down: skarn_afe held off, as the sequencer holds it, with input currents on both pins
.include ../spice/skarn_afe.spice

vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* the sequencer's outputs in OFF, from a driver on dvdd: bias_en low, clamp high
rbiasen biasen_drive bias_en 500
vbiasen biasen_drive 0 0
rclamp clamp_drive clamp 500
vclamp clamp_drive 0 pwl(0 0 50n {dvdd})

* once the supplies are up: +200/-200, then +200/+200, then -200/-200 uA per pin
iinp 0 inp pwl(0 0 100n 0 110n 200u 1.5u 200u 1.51u 200u 3u 200u 3.01u -200u)
iinn 0 inn pwl(0 0 100n 0 110n -200u 1.5u -200u 1.51u 200u 3u 200u 3.01u -200u)
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.option method=gear
.control
save inp inn vavdd#branch
.include ../build/probes/afe.save.inc
* supplies ramp from zero, so the run starts from no operating point
tran 2n 4.5u 0 5n uic
meas tran ipdcase_differential avg vavdd#branch from=1.2u to=1.5u
meas tran ipdcase_source avg vavdd#branch from=2.7u to=3u
meas tran ipdcase_sink avg vavdd#branch from=4.2u to=4.5u
let ipdcase_differential = -ipdcase_differential * 1e6
let ipdcase_source = -ipdcase_source * 1e6
let ipdcase_sink = -ipdcase_sink * 1e6
print ipdcase_differential ipdcase_source ipdcase_sink
let pin_abs = abs(v(inp))
let pin_abs_n = abs(v(inn))
meas tran vpincase_p max pin_abs from=0.5u to=4.5u
meas tran vpincase_n max pin_abs_n from=0.5u to=4.5u
.include ../build/probes/afe.meas.inc
.endc
.end
