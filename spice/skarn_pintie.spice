* skarn_pintie
.subckt skarn_pintie inp inn holdb avss

* power-up ties
* with avdd absent the core's pin ties have no gate drive, and a pin current rides the pin up
* through q2 and the output junctions; these ties take their gate from the pin itself and hold
* it near one threshold, and the running bias holds them off
xmtp inp gatep avss avss sg13_hv_nmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=25.8u pd=25.8u     $ 200 uA at about 0.4 V of overdrive, pin near 1.1 V at slow
xmtn inn gaten avss avss sg13_hv_nmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=25.8u pd=25.8u     $ same as xmtp
xrgp inp gatep avss rhigh w=0.5u l=150u                                                          $ 408 kohm, 2.9 uA of common-mode pin current when running
xrgn inn gaten avss rhigh w=0.5u l=150u                                                          $ same as xrgp
xccp inp gatep cap_cmim w=6.5u l=6.5u                                                            $ 40 fF, lets the gate follow a fast pin, since 408 kohm on the gate alone lagged a 50 ns ramp
xccn inn gaten cap_cmim w=6.5u l=6.5u                                                            $ same as xccp
xmop gatep holdb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ off switch, only the resistor's current
xmon gaten holdb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ same as xmop

* wire loads
xwgp gatep avss cparasitic c=3f
xwgn gaten avss cparasitic c=3f
.ends skarn_pintie
