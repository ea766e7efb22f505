skarn-sense supply_order: skarn_channel powered up in either supply order with the pin currents flowing, then woken and put off
.include ../spice/skarn_afe.spice
.include ../spice/skarn_channel.spice

* start and ramp of each supply, the pin currents that flow from the start, and the first clock edge
.param avdd_start=1n
.param dvdd_start=100n
.param ramp=50n
.param ipinp=200u
.param ipinn=200u
.param clk_start=20n
.param clk_edge=1n
.param step_limit=1n
.param settled={max(avdd_start, dvdd_start) + ramp + 0.3u}

vavdd avdd 0 pwl(0 0 {avdd_start} 0 {avdd_start + ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {dvdd_start} 0 {dvdd_start + ramp} {dvdd})
vclk clkpad 0 pulse(0 {dvdd} {clk_start} {clk_edge} {clk_edge} {25n - clk_edge} 50n)
rclk clkpad clk 50
cclk clk 0 0.5p
vrst rst_n 0 pwl(0 0 {settled - 0.1u} 0 {settled - 0.1u + 1n} {dvdd})
ven en 0 pwl(0 0 {settled + 0.2u} 0 {settled + 0.2u + 1n} {dvdd} {settled + 2u} {dvdd} {settled + 2u + 1n} 0)

iinp 0 inp {ipinp}
iinn 0 inn {ipinn}
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 5f

xdut inp inn outp outn clk rst_n en ready avdd 0 dvdd 0 skarn_channel

.option method=gear
* a 5 ns step limit stopped the slow corner at a counting edge in WAKE
.tran 2n {settled + 2.3u} 0 {step_limit} uic
.control
save outp outn ready inp inn en vavdd#branch xdut.clamp xdut.bias_en xdut.xafe.clampa xdut.xafe.en
.include ../build/probes/channel.save.inc
run
let vod = v(outp) - v(outn)
wrdata supply_order_vod.txt vod

* off until en: the level-shifted controls, ready and the supply current before the en edge
meas tran t_en when v(en)=0.6 rise=1
let quiet_from = t_en - 0.2e-6
meas tran biasen_max_before_en max v(xdut.xafe.en) from=0 to=$&t_en
meas tran ready_max_before_en max v(ready) from=0 to=$&t_en
meas tran clampa_min_before_en min v(xdut.xafe.clampa) from=$&quiet_from to=$&t_en
meas tran iavdd_before_en avg vavdd#branch from=$&quiet_from to=$&t_en
meas tran vinp_max max v(inp) from=0 to=$&t_en
meas tran vinn_max max v(inn) from=0 to=$&t_en
meas tran t_ready when v(ready)=0.6 rise=1
let iavdd_before_en_ua = -iavdd_before_en * 1e6
let ready_after_en_us = (t_ready - t_en) * 1e6
print biasen_max_before_en ready_max_before_en clampa_min_before_en iavdd_before_en_ua vinp_max vinn_max ready_after_en_us
.include ../build/probes/channel.meas.inc
.endc
.end
