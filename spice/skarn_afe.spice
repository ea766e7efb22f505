* skarn_afe
.subckt skarn_afe inp inn outp outn bias_en clamp avdd avss dvdd dvss

* control level shifters, on avss: dvss is the same net through the substrate, and stays a port
* so that the macro can give the chip two pins of it
xlsbias bias_en en enb dvdd avdd avss skarn_ls
xlsclamp clamp clampa clampb dvdd avdd avss skarn_ls

xbias vbp vbn vcp vcn vcm hold holdb en enb clampa avdd avss skarn_bias

* the core's output and the far end of its feedback network are joined here
xcore inp inn outp outn outp outn vbp vbn vcp vcn vcm hold holdb clampa clampb avdd avss skarn_core
xpintie inp inn holdb avss skarn_pintie

* estimated wire loads of the lines between the blocks, counted here only; they were sized for the
* bias lines' run across the core too, which the core's extraction now holds as well, and stay
* until the macro's extraction gives their values
xwvbp vbp avss cparasitic c=20f
xwvbn vbn avss cparasitic c=20f
xwvcp vcp avss cparasitic c=15f
xwvcn vcn avss cparasitic c=15f
xwvcm vcm avss cparasitic c=15f
xwen en avss cparasitic c=10f
xwenb enb avss cparasitic c=10f
xwclampa clampa avss cparasitic c=10f
xwclampb clampb avss cparasitic c=10f
xwhold hold avss cparasitic c=15f
xwholdb holdb avss cparasitic c=15f
.ends skarn_afe
