skarn-sense wake: power-up in off, en with a full-scale input already on the pins, then power-down at full scale
.include ../spice/skarn_afe.spice
.include ../spice/skarn_channel.spice

* per-pin input during the wake; the row runs it with either sign
.param iwake=200u

vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vclk clkpad 0 pulse(0 {dvdd} 20n 0.2n 0.2n 24.8n 50n)
rclk clkpad clk 50
cclk clk 0 0.5p
vrst rst_n 0 pwl(0 0 200n 0 201n {dvdd})
ven en 0 pwl(0 0 500n 0 501n {dvdd} 2.8u {dvdd} 2.801u 0)

* inputs on once the supplies are up
iinp 0 inp pwl(0 0 100n 0 110n {iwake})
iinn 0 inn pwl(0 0 100n 0 110n {-iwake})
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 5f

xdut inp inn outp outn clk rst_n en ready avdd 0 dvdd 0 skarn_channel

.option method=gear
.control
save outp outn ready xdut.clamp
.include ../build/probes/channel.save.inc
* supplies ramp from zero, so the run starts from no operating point; a 5 ns step limit stopped
* the slow corner at a counting edge in WAKE
tran 2n 3.2u 0 1n uic
let vod = v(outp) - v(outn)
let vod_abs = abs(vod)
wrdata wake_vod.txt vod
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6 - 0.5005
print ready_us

* the clamp while the core is held, up to its release, and again after the power-down edge
meas tran t_release when v(xdut.clamp)=0.6 fall=1
let clamped_until = t_release - 2e-9
meas tran vod_clamped_max max vod_abs from=0.7u to=$&clamped_until
meas tran t_close when v(xdut.clamp)=0.6 rise=1 td=2.8u
let reclamped_from = t_close + 100e-9
meas tran vod_reclamped_max max vod_abs from=$&reclamped_from to=3.2u
let vod_clamped_mv = vod_clamped_max * 1e3
let vod_off_mv = vod_reclamped_max * 1e3
print vod_clamped_mv vod_off_mv
.include ../build/probes/channel.meas.inc
.endc
.end
