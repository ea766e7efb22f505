skarn-sense channel: off, wake at 200 uA, steps to +-400 uA, off, with the sequencer as transistors
.include ../spice/skarn_afe.spice
.include ../spice/skarn_channel.spice

vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* 20 MHz clock from a pad driver with 1 ns edges, reset released at 0.1 us, en from 0.2 to 2.5 us;
* with 0.2 ns edges the slow run on the extracted core stopped at the edge at 1.72 us, during the
* clamp release
vclk clkpad 0 pulse(0 {dvdd} 20n 1n 1n 24n 50n)
rclk clkpad clk 50
cclk clk 0 0.5p
vrst rst_n 0 pwl(0 0 100n 0 101n {dvdd})
ven en 0 pwl(0 0 200n 0 201n {dvdd} 2.5u {dvdd} 2.501u 0)

* inputs on once the supplies are up; 200 uA differential at wake, then +400 uA and -400 uA
iinp 0 inp pwl(0 0 100n 0 110n 100u 1.9u 100u 1.91u 200u 2.2u 200u 2.21u -200u)
iinn 0 inn pwl(0 0 100n 0 110n -100u 1.9u -100u 1.91u -200u 2.2u -200u 2.21u 200u)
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
save avdd dvdd outp outn ready vavdd#branch vdvdd#branch inp inn
.include ../build/probes/channel.save.inc
* supplies ramp from zero, so the run starts from no operating point; the 1 ns step limit carries
* the fast corner through the step to -400 uA, where a 5 ns limit stopped on the bias core
tran 2n 2.8u 0 1n uic

let vod = v(outp) - v(outn)
wrdata channel_vod.txt vod
meas tran vod_final avg vod from=1.8u to=1.9u
meas tran vod_plus avg vod from=2.1u to=2.2u
meas tran vod_minus avg vod from=2.4u to=2.5u
meas tran t_ready when v(ready)=0.6 rise=1
meas tran iavdd_on avg vavdd#branch from=1.75u to=1.9u
meas tran idvdd_on avg vdvdd#branch from=1.75u to=1.9u
meas tran vavdd_on avg v(avdd) from=1.75u to=1.9u
meas tran vdvdd_on avg v(dvdd) from=1.75u to=1.9u
meas tran vin_off_max max v(inp) from=2.7u to=2.8u
let rm_kohm = -(vod_plus - vod_minus) / 800u / 1e3
let ready_us = t_ready * 1e6 - 0.2005
let power_mw = -(vavdd_on * iavdd_on + vdvdd_on * idvdd_on) * 1e3
print rm_kohm ready_us power_mw vod_final vin_off_max
.include ../build/probes/channel.meas.inc
.endc
.end
