skarn-sense ls_avdd_first: the two skarn_ls of skarn_afe with their lines' loads, avdd ramping with no dvdd
* ramp (avdd's rise time) comes from the command line; dvdd and in stay at zero, so only the
* latch's own tilt sets its state
.param ramp=50n
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 0
vin in 0 0

xbias in en enb dvdd avdd 0 skarn_ls
xclamp in clampa clampb dvdd avdd 0 skarn_ls

* the loads of the level_shift bench
xlen1 avdd en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xwen en 0 cparasitic c=10f
xlenb1 avdd enb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlenb2 avdd enb avdd avdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xlenb3 0 enb 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlenb4 0 enb 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=7 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xwenb enb 0 cparasitic c=10f
xlca1 avdd clampa avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlca2 0 clampa 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlca3 0 clampa 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
ccorea clampa 0 4.7f
ccoreab clampa clampb 9.4f
xwclampa clampa 0 cparasitic c=10f
xlcb1 avdd clampb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
ccoreb clampb 0 7.7f
xwclampb clampb 0 cparasitic c=10f

.csparam stop={1.5 * ramp + 1u}
.csparam probe={1.5 * ramp + 0.99u}

.option method=gear
.control
save en enb clampa clampb
tran 10n $&stop 0 10n uic
meas tran en_end find v(en) at=$&probe
meas tran enb_end find v(enb) at=$&probe
meas tran clampa_end find v(clampa) at=$&probe
meas tran clampb_end find v(clampb) at=$&probe
meas tran en_peak max v(en)
meas tran clampa_peak max v(clampa)
print en_end enb_end clampa_end clampb_end en_peak clampa_peak
.endc
.end
