skarn-sense wake: skarn_afe off, en with a full-scale input already on the pins, then power-down at full scale
.include ../spice/skarn_afe.spice

* iwake (per pin) comes from the rows, which run it with either sign

* the sequencer's outputs at its counts, on the 20 MHz clock of the channel benches
.param tclk=50n
.param t_clock=20n
.param sync_flops=2
.param wake_cycles=20
.param settle_cycles=6
.param t_en=500.5n
.param en_high=1.8u
.param t_sample={t_clock + tclk * ceil((t_en - t_clock) / tclk)}
.param t_wake={t_sample + sync_flops * tclk}
.param t_release={t_wake + wake_cycles * tclk}
.param t_ready={t_release + settle_cycles * tclk}
.param t_en_off={t_en + en_high}
.param t_off={t_clock + tclk * ceil((t_en_off - t_clock) / tclk) + sync_flops * tclk}
.param t_stop={t_off + 300n}

vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})

* bias_en and clamp as the flops drive them, 1 ns edges; clamp follows dvdd up in off
vbiasen biasen_drive 0 pwl(0 0 {t_wake} 0 {t_wake + 1n} {dvdd} {t_off} {dvdd} {t_off + 1n} 0)
rbiasen biasen_drive bias_en 100
cbiasen bias_en 0 5f
vclamp clamp_drive 0 pwl(0 0 50n {dvdd} {t_release} {dvdd} {t_release + 1n} 0 {t_off} 0 {t_off + 1n} {dvdd})
rclamp clamp_drive clamp 100
cclamp clamp 0 5f

* inputs on once the supplies are up
iinp 0 inp pwl(0 0 100n 0 110n {iwake})
iinn 0 inn pwl(0 0 100n 0 110n {-iwake})
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe

.csparam en_edge_s={t_en}
.csparam wake_s={t_wake}
.csparam release_s={t_release}
.csparam ready_s={t_ready}
.csparam final_from_s={t_ready + 100n}
.csparam off_s={t_off}
.csparam stop_s={t_stop}

.option method=gear
.control
save outp outn
.include ../build/probes/afe.save.inc
* supplies ramp from zero, so the run starts from no operating point
tran 2n $&stop_s 0 1n uic
let vod = v(outp) - v(outn)
let vod_abs = abs(vod)
wrdata wake_vod.txt vod

* READY follows from the counts; the post script reads these times
echo "en_edge_s = $&en_edge_s"
echo "release_s = $&release_s"
echo "ready_s = $&ready_s"
echo "final_from_s = $&final_from_s"
echo "off_s = $&off_s"
let ready_us = (ready_s - en_edge_s) * 1e6
print ready_us

* the clamp from the wake edge up to its release, and again from 100 ns after the power-down edge
let clamped_until = release_s - 2e-9
meas tran vod_clamped_max max vod_abs from=$&wake_s to=$&clamped_until
let reclamped_from = off_s + 100e-9
meas tran vod_reclamped_max max vod_abs from=$&reclamped_from to=$&stop_s
let vod_clamped_mv = vod_clamped_max * 1e3
let vod_off_mv = vod_reclamped_max * 1e3
print vod_clamped_mv vod_off_mv
.include ../build/probes/afe.meas.inc
.endc
.end
