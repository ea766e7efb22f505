* skarn_rmnet
.subckt skarn_rmnet inp inn outp outn fbp fbn clamp clampb tie avdd avss

* feedback network, two segments a side, interleaved with the other side's in layout
xrfp1 inp midp avss rppd w=2u l=7.435u        $ 1.99 kohm at typical with xrfp2, centred for the corner crossings
xrfp2 midp fbp avss rppd w=2u l=7.435u        $ the split's two extra contact ends are taken off the body length
xrfn1 inn midn avss rppd w=2u l=7.435u        $ same as xrfp1
xrfn2 midn fbn avss rppd w=2u l=7.435u        $ same as xrfp2
xcfp fbp inp cap_cmim w=25.8u l=25.8u         $ 1.0 pF, closed-loop pole near 80 MHz; top plate on the output side
xcfn fbn inn cap_cmim w=25.8u l=25.8u         $ same as xcfp

* output clamp, closed in off and wake
xcln outp clamp outn avss sg13_hv_nmos w=4u l=0.45u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u          $ about 300 ohm with the pmos at 1.16 V common mode
xclp outp clampb outn avdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u        $ twice the nmos width for equal conductance

* input pin ties to avss in off
xtiep inp tie avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u        $ under 250 ohm at fast and 105 C, 200 uA of either sign within 50 mV
xtien inn tie avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.8p ad=1.8p ps=12.6u pd=12.6u        $ same as xtiep

.ends skarn_rmnet
