skarn-sense wake: power-up in off, then en with a full-scale input already on the pins
.include ../spice/skarn_afe.spice
.include ../spice/skarn_channel.spice

* per-pin input during the wake; the row runs it with either sign
.param iwake=200u

vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vclk clkpad 0 pulse(0 {dvdd} 20n 0.2n 0.2n 24.8n 50n)
rclk clkpad clk 50
vrst rst_n 0 pwl(0 0 200n 0 201n {dvdd})
ven en 0 pwl(0 0 500n 0 501n {dvdd})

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
save outp outn ready
.include ../build/probes/channel.save.inc
* supplies ramp from zero, so the run starts from no operating point
tran 2n 2.8u 0 5n uic
let vod = v(outp) - v(outn)
wrdata wake_vod.txt vod
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6 - 0.5005
print ready_us
.include ../build/probes/channel.meas.inc
.endc
.end
