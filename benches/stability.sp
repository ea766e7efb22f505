skarn-sense stability: Tian probes in the main loop, the input buffer loops and the first stage's common-mode loop
.include sources.inc
.include ../spice/skarn_afe.spice
.include ../spice/core/skarn_inbuf.spice
.include ../spice/core/skarn_gain1.spice
.include ../spice/core/skarn_gain2.spice
.include ../spice/core/skarn_outstage.spice
.include ../spice/core/skarn_comp.spice
.include ../spice/core/skarn_rmnet.spice
.include ../build/nodeset_stability.inc

* the bench's own copies of skarn_afe and skarn_core, with every loop joint brought out
.subckt skarn_core_probe inp inn outp outn fbp fbn vbp vbn vcp vcn vcm hold holdb clamp clampb avdd avss
xinbuf inp inn a an vba cp cpr cn cnr vcm vbp vbn vcn holdb hold avdd avss skarn_inbuf
xgain1 a an vba b bn vrb cm cmr vcm vbp vbn vcn holdb hold avdd avss skarn_gain1
xgain2 b bn vrb ip in yp yn vbp vbn vcp vcn holdb hold avdd avss skarn_gain2
xout outp outn ip in yp yn vbp vbn vcp vcn holdb hold avdd avss skarn_outstage
xcomp a an b bn outp outn avss skarn_comp
xrm inp inn outp outn fbp fbn clamp clampb hold avdd avss skarn_rmnet

* probes in the joints of the inner loops: a source from the driving end to the returning end, and a current into the driving end
vpbuf cpr cp dc 0 ac 0
vnbuf cnr cn dc 0 ac 0
ipbuf 0 cp dc 0 ac 0
inbuf 0 cn dc 0 ac 0
vcmfb cmr cm dc 0 ac 0
icmfb 0 cm dc 0 ac 0
.ends skarn_core_probe

.subckt skarn_afe_probe inp inn outp outn fbp fbn bias_en clamp avdd avss dvdd dvss
xlsbias bias_en en enb dvdd dvss avdd avss skarn_ls
xlsclamp clamp clampa clampb dvdd dvss avdd avss skarn_ls
xbias vbp vbn vcp vcn vcm hold holdb en enb clampa avdd avss skarn_bias
xcore inp inn outp outn fbp fbn vbp vbn vcp vcn vcm hold holdb clampa clampb avdd avss skarn_core_probe
xpintie inp inn holdb avss skarn_pintie
xwvbp vbp avss cparasitic c=20f
xwvbn vbn avss cparasitic c=20f
xwvcp vcp avss cparasitic c=15f
xwvcn vcn avss cparasitic c=15f
xwvcm vcm avss cparasitic c=15f
xwen en avss cparasitic c=10f
xwenb enb avss cparasitic c=10f
xwhold hold avss cparasitic c=15f
xwholdb holdb avss cparasitic c=15f
.ends skarn_afe_probe

vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
xdut inp inn outp outn fbp fbn bias_en clamp avdd 0 dvdd 0 skarn_afe_probe

* main loop probes between the core's outputs and its feedback network
vpmain fbpj outp dc 0 ac 0
vnmain fbnj outn dc 0 ac 0

* the inner loops are measured with the main loop opened for ac only: the inductors are raised
* and the capacitors hold the far end of the feedback network, which keeps the operating point
lbreakp fbpj fbp 1e-15
lbreakn fbnj fbn 1e-15
cbreakp fbp 0 1e-21
cbreakn fbn 0 1e-21
ipmain 0 outp dc 0 ac 0
inmain 0 outn dc 0 ac 0

.control
op
let iavdd_ma = -i(vavdd) * 1e3
print iavdd_ma

* main loop, differential then common mode
alter @vpmain[acmag] = 1
alter @vnmain[acmag] = 1
alter @vnmain[acphase] = 180
ac dec 20 1 3g
let vx = (v(outp) - v(outn)) / 2
let vy = (v(fbpj) - v(fbnj)) / 2
wrdata loop_main_dm_v.txt vx vy
alter @vnmain[acphase] = 0
ac dec 20 1 3g
let vx = (v(outp) + v(outn)) / 2
let vy = (v(fbpj) + v(fbnj)) / 2
wrdata loop_main_cm_v.txt vx vy
alter @vpmain[acmag] = 0
alter @vnmain[acmag] = 0
alter @ipmain[acmag] = 1
alter @inmain[acmag] = 1
alter @inmain[acphase] = 180
ac dec 20 1 3g
let ivi = (vpmain#branch - vnmain#branch) / 2
wrdata loop_main_dm_i.txt ivi
alter @inmain[acphase] = 0
ac dec 20 1 3g
let ivi = (vpmain#branch + vnmain#branch) / 2
wrdata loop_main_cm_i.txt ivi
alter @ipmain[acmag] = 0
alter @inmain[acmag] = 0

* input buffer loops
alter lbreakp = 1e3
alter lbreakn = 1e3
alter cbreakp = 1
alter cbreakn = 1
alter @v.xdut.xcore.vpbuf[acmag] = 1
alter @v.xdut.xcore.vnbuf[acmag] = 1
alter @v.xdut.xcore.vnbuf[acphase] = 180
ac dec 20 1 3g
let vx = (v(xdut.xcore.cp) - v(xdut.xcore.cn)) / 2
let vy = (v(xdut.xcore.cpr) - v(xdut.xcore.cnr)) / 2
wrdata loop_buffer_dm_v.txt vx vy
alter @v.xdut.xcore.vnbuf[acphase] = 0
ac dec 20 1 3g
let vx = (v(xdut.xcore.cp) + v(xdut.xcore.cn)) / 2
let vy = (v(xdut.xcore.cpr) + v(xdut.xcore.cnr)) / 2
wrdata loop_buffer_cm_v.txt vx vy
alter @v.xdut.xcore.vpbuf[acmag] = 0
alter @v.xdut.xcore.vnbuf[acmag] = 0
alter @i.xdut.xcore.ipbuf[acmag] = 1
alter @i.xdut.xcore.inbuf[acmag] = 1
alter @i.xdut.xcore.inbuf[acphase] = 180
ac dec 20 1 3g
let ivi = (v.xdut.xcore.vpbuf#branch - v.xdut.xcore.vnbuf#branch) / 2
wrdata loop_buffer_dm_i.txt ivi
alter @i.xdut.xcore.inbuf[acphase] = 0
ac dec 20 1 3g
let ivi = (v.xdut.xcore.vpbuf#branch + v.xdut.xcore.vnbuf#branch) / 2
wrdata loop_buffer_cm_i.txt ivi
alter @i.xdut.xcore.ipbuf[acmag] = 0
alter @i.xdut.xcore.inbuf[acmag] = 0

alter lbreakp = 1e-15
alter lbreakn = 1e-15
alter cbreakp = 1e-21
alter cbreakn = 1e-21

* first stage common-mode feedback
alter @v.xdut.xcore.vcmfb[acmag] = 1
ac dec 20 1 3g
let vx = v(xdut.xcore.cm)
let vy = v(xdut.xcore.cmr)
wrdata loop_cmfb_v.txt vx vy
alter @v.xdut.xcore.vcmfb[acmag] = 0
alter @i.xdut.xcore.icmfb[acmag] = 1
ac dec 20 1 3g
let ivi = v.xdut.xcore.vcmfb#branch
wrdata loop_cmfb_i.txt ivi
.endc
.end
