* skarn_gain1

.subckt skarn_gain1 a an vba b bn vrb cmo cmr vcm vbp vbn vcn en enb avdd avss

* pair bias
* the divider from vcm holds the tail near 0.5 V at every corner; a drop made by the bias current alone ran 0.43 to 0.65 V
xmba vba vbp avdd avdd sg13_hv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ 0.25 Iu
xqba vba vba dropba avss npn13G2 Nx=1 selft=0                                                    $ tracks the vbe of q9
xrbt vcm dropba avss rppd w=0.5u l=18.545u b=9                                           $ 99 kOhm, flat part of the tail voltage
xrbb dropba avss avss rppd w=0.5u l=21.06u b=5                                           $ 67 kOhm, 40 kOhm with xrbt for the bias-current part

* pair
xq9 b a tail avss npn13G2 Nx=1 selft=0                                                           $ 4 Iu, one emitter keeps node a light
xq10 bn an tail avss npn13G2 Nx=1 selft=0                                                        $ 4 Iu, one emitter keeps node an light
xmt tail vbn avss avss sg13_hv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 8 Iu
xm9 b cmr supply avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u     $ 2x m11
xm10 bn cmr supply avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u   $ 2x m11

* windup clamp
* in a full-scale step the buffer copies drive a and an apart by 1.7 V while the pair steers fully
* at 0.1 V, and the unwinding overshot by 40 %; the diodes stop a - an near 0.8 V and stay off in
* linear operation
xqwa a a an avss npn13G2 Nx=1 selft=0                                                            $ smallest emitter, a few fF on a
xqwb an an a avss npn13G2 Nx=1 selft=0                                                           $ same as xqwa

* common-mode sense
xrs1 b sense avss rppd w=0.5u l=19.305u b=23                                             $ 250 kOhm, above the next stage's r_pi
xrs2 bn sense avss rppd w=0.5u l=19.305u b=23                                            $ 250 kOhm, above the next stage's r_pi

* the sense resistors and the q11 base form a pole near 25 MHz; these bypass it
xcs1 b sense cap_cmim w=8u l=8u                                                          $ 100 fF, four times the sense node load
xcs2 bn sense cap_cmim w=8u l=8u                                                         $ 100 fF, four times the sense node load

* common-mode amplifier
xq11 other sense degsense avss npn13G2 Nx=1 selft=0                                              $ 2 Iu
xq12 cmo refbase degref avss npn13G2 Nx=1 selft=0                                                $ 2 Iu
xrref vrb refbase avss rppd w=0.5u l=19.335u b=11                                        $ 125 kOhm matches the sense resistors' base-current drop
xrd11 degsense cmtail avss rppd w=1u l=3.5u                                              $ 1 kOhm cuts the loop crossing for phase margin
xrd12 degref cmtail avss rppd w=1u l=3.5u                                                $ 1 kOhm cuts the loop crossing for phase margin
xmct cmtail vbn avss avss sg13_hv_nmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ 4 Iu
xm11 cmo cmo supply avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ vsg near 1.2 V keeps q12 vce in 0.4..1.3 V
xm12 other other supply avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches m11 so q11 sees the same vce

* the bleeds hold both diodes near 1 V of vsg when q11 or q12 turns off, so neither vce climbs past 1.3 V
xmbl11 bleedcmo vbn avss avss sg13_hv_nmos w=2u l=1.7u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ half the b bleed; a 1u width ran 30% low
xmcb11 cmo vcn bleedcmo avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ same density as the b bleed cascode
xmbl12 bleedother vbn avss avss sg13_hv_nmos w=2u l=1.7u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ same as xmbl11
xmcb12 other vcn bleedother avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xmcb11

* wake clamps
* q11 and q12 stay off for some 20 ns after the hold, until vrb and b, bn come up, and the bleeds
* alone let cmo and other float up to 1.7 V over emitters at 0 V; these hold both within a vth of sense
xmwk11 avss sense cmo cmo sg13_hv_pmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u       $ small gate keeps sense light; well on the source, as the body effect from avdd starved it
xmwk12 avss sense other other sg13_hv_pmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u   $ same as xmwk11

* twice the cmo bleed on b and bn keeps the load-to-diode ratio exact
xmblb bleedb vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u          $ 1 Iu
xmcbb b vcn bleedb avss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u           $ cascode keeps b high impedance
xmblbn bleedbn vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u        $ 1 Iu
xmcbbn bn vcn bleedbn avss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u        $ cascode keeps bn high impedance

* power-down
* the supply switch follows vbp, not enb, so the pmos side gets current only as the sinks do;
* switched by enb it let cmo float to avdd - vth during wake-up, with q12 vce past 1.4 V
xmsw supply vbp avdd avdd sg13_hv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=324.8u pd=324.8u $ 20x the reference, room for 200 uA against 135 uA used
xmsb b enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ holds b low
xmsbn bn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds bn low
xmscmo cmo enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ holds mirror diode low
xmsoth other enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds mirror diode low

.ends skarn_gain1
