skarn-sense powerup: skarn_afe with both supplies ramping together and the pin currents already flowing, held off as the sequencer in reset holds it
.include ../spice/skarn_afe.spice

* pin currents that flow from the start
.param ipinp=200u
.param ipinn=200u
.param ramp=50n
.param settled={1n + ramp + 0.3u}
.csparam settled_s={settled}

vavdd avdd 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 1n 0 {1n + ramp} {dvdd})

* the sequencer's outputs in reset, from a driver on dvdd: bias_en low, clamp high with dvdd
rbiasen biasen_drive bias_en 500
vbiasen biasen_drive 0 0
rclamp clamp_drive clamp 500
vclamp clamp_drive 0 pwl(0 0 1n 0 {1n + ramp} {dvdd})

iinp 0 inp {ipinp}
iinn 0 inn {ipinn}
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.option method=gear
.tran 2n {settled + 0.2u} 0 1n uic
.control
save outp outn inp inn vavdd#branch xdut.clampa xdut.en
.include ../build/probes/afe.save.inc
run

* held off: the level-shifted controls, the pins and the analog supply current once up
let quiet_from = settled_s - 0.2e-6
meas tran biasen_max max v(xdut.en)
meas tran clampa_min min v(xdut.clampa) from=$&quiet_from to=$&settled_s
meas tran iavdd_off avg vavdd#branch from=$&quiet_from to=$&settled_s
meas tran vinp_max max v(inp)
meas tran vinn_max max v(inn)
let iavdd_off_ua = -iavdd_off * 1e6
print biasen_max clampa_min iavdd_off_ua vinp_max vinn_max
.include ../build/probes/afe.meas.inc
.endc
.end
