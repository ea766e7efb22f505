skarn-sense powerup: skarn_channel with both supplies ramping together and the pin currents already flowing, reset held
.include ../spice/skarn_afe.spice
.include ../spice/skarn_channel.spice

* pin currents that flow from the start; reset is held until both supplies are up, en stays low
.param ipinp=200u
.param ipinn=200u
.param ramp=50n
.param settled={1n + ramp + 0.3u}
.csparam settled_s={settled}

vavdd avdd 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 1n 0 {1n + ramp} {dvdd})
vclk clkpad 0 pulse(0 {dvdd} 20n 1n 1n 24n 50n)
rclk clkpad clk 50
cclk clk 0 0.5p
vrst rst_n 0 pwl(0 0 {settled - 0.1u} 0 {settled - 0.1u + 1n} {dvdd})
ven en 0 0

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
.tran 2n {settled + 0.2u} 0 1n uic
.control
save outp outn ready inp inn vavdd#branch xdut.xafe.clampa xdut.xafe.en
.include ../build/probes/channel.save.inc
run

* held off: the level-shifted controls, ready, the pins and the analog supply current once up
let quiet_from = settled_s - 0.2e-6
meas tran biasen_max max v(xdut.xafe.en)
meas tran ready_max max v(ready)
meas tran clampa_min min v(xdut.xafe.clampa) from=$&quiet_from to=$&settled_s
meas tran iavdd_off avg vavdd#branch from=$&quiet_from to=$&settled_s
meas tran vinp_max max v(inp)
meas tran vinn_max max v(inn)
let iavdd_off_ua = -iavdd_off * 1e6
print biasen_max ready_max clampa_min iavdd_off_ua vinp_max vinn_max
.include ../build/probes/channel.meas.inc
.endc
.end
