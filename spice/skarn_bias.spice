* skarn_bias

.subckt skarn_bias vbp vbn vcp vcn vcm hold holdb en enb clamp avdd avss

* npn13G2 at selft=0, as in skarn_core

* delta-vbe core
* xrd2 drops the xq2 collector to about one vbe, so no nmos cascode is needed;
* xmsw2 opens that path when off, since vbp then sits at avdd, and the kick
* holds the collector low while vbp comes down at wake-up
xmp1 q1top vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u              $ Iu reference size
xmp2 vbp vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u                $ Iu reference size, sets vbp
xmsw1 q1drop enb q1top avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u           $ matches xmsw2
xmsw2 q2drop enb vbp avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u             $ under 70 mV across it at Iu
* xrd1 and xrd2 are eight interleaved segments each, 80 kohm with their heads, so one
* matches the other and evens out the vsd of xmp1 and xmp2
xrd1a q1drop rd1_1 avss rppd w=0.5u l=19.01u
xrd1b rd1_1 rd1_2 avss rppd w=0.5u l=19.01u
xrd1c rd1_2 rd1_3 avss rppd w=0.5u l=19.01u
xrd1d rd1_3 rd1_4 avss rppd w=0.5u l=19.01u
xrd1e rd1_4 rd1_5 avss rppd w=0.5u l=19.01u
xrd1f rd1_5 rd1_6 avss rppd w=0.5u l=19.01u
xrd1g rd1_6 rd1_7 avss rppd w=0.5u l=19.01u
xrd1h rd1_7 base avss rppd w=0.5u l=19.01u
xrd2a q2drop rd2_1 avss rppd w=0.5u l=19.01u
xrd2b rd2_1 rd2_2 avss rppd w=0.5u l=19.01u
xrd2c rd2_2 rd2_3 avss rppd w=0.5u l=19.01u
xrd2d rd2_3 rd2_4 avss rppd w=0.5u l=19.01u
xrd2e rd2_4 rd2_5 avss rppd w=0.5u l=19.01u
xrd2f rd2_5 rd2_6 avss rppd w=0.5u l=19.01u
xrd2g rd2_6 rd2_7 avss rppd w=0.5u l=19.01u
xrd2h rd2_7 collector avss rppd w=0.5u l=19.01u
* xq2 is eight unit instances around xq1, because the kit draws the area of each instance
* with its own 10 % sigma whatever its Nx, so eight units average where one Nx=8 would not
xq1 base base avss avss npn13G2 Nx=1 selft=0                                                        $ unit emitter
xq2a collector base emitter avss npn13G2 Nx=1 selft=0                                           $ area ratio 8 over the eight, ln(8)*vt across xr1
xq2b collector base emitter avss npn13G2 Nx=1 selft=0
xq2c collector base emitter avss npn13G2 Nx=1 selft=0
xq2d collector base emitter avss npn13G2 Nx=1 selft=0
xq2e collector base emitter avss npn13G2 Nx=1 selft=0
xq2f collector base emitter avss npn13G2 Nx=1 selft=0
xq2g collector base emitter avss npn13G2 Nx=1 selft=0
xq2h collector base emitter avss npn13G2 Nx=1 selft=0
* xr1 and xr2 are 2 and 12 unit segments of 10.46 um, interleaved; 5.51 kohm for Iu = 10 uA at
* typical, and a ratio of 6.00 against the single devices' 6.05, which lowers vcm by about 3 mV
xr1a emitter r1_1 avss rppd w=1u l=10.46u
xr1b r1_1 avss avss rppd w=1u l=10.46u

* the core's loop is fast and its nodes light; these set its fastest pole near 100 MHz
xcbase base avss cap_cmim w=8u l=8u                                                                 $ 0.1 pF
xccoll collector avss cap_cmim w=8u l=8u                                                            $ 0.1 pF

* start-up
xms1 kicksource avss avdd avdd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u     $ weak pull-up, the only start-up current once running
xms5 kick enb kicksource avdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u     $ small gate keeps the en edge off the kick node
xms2 collector kick avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u         $ strong against xrd2, which alone sets the kick to some 25 uA out of vbp
xms3 kick vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u                 $ overpowers xms1 once vbn is up
xms4 kick enb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u           $ holds the kick off

* vbn
xmp3 vbn vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u                $ Iu
xmn3 vbn vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u                  $ Iu reference size

* vcn
xmp4 vcn vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u                $ Iu
xmn4 vcn vcn avss avss sg13_hv_nmos w=1u l=2.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u                $ vgs near 1.3 V at Iu

* vcp
xmp5 vcp vcp avdd avdd sg13_hv_pmos w=1.5u l=1u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u              $ vsg near 1.3 V at Iu
xmn5 vcp vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u                  $ Iu

* vbe plus ptat reference
xmp6 refsource vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u          $ Iu
xmp7 ref vcp refsource avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u           $ cascode against avdd
xr2a ref r2_1 avss rppd w=1u l=10.46u                                      $ ptat drop, ratio to xr1 sets the temperature slope
xr2b r2_1 r2_2 avss rppd w=1u l=10.46u
xr2c r2_2 r2_3 avss rppd w=1u l=10.46u
xr2d r2_3 r2_4 avss rppd w=1u l=10.46u
xr2e r2_4 r2_5 avss rppd w=1u l=10.46u
xr2f r2_5 r2_6 avss rppd w=1u l=10.46u
xr2g r2_6 r2_7 avss rppd w=1u l=10.46u
xr2h r2_7 r2_8 avss rppd w=1u l=10.46u
xr2i r2_8 r2_9 avss rppd w=1u l=10.46u
xr2j r2_9 r2_10 avss rppd w=1u l=10.46u
xr2k r2_10 r2_11 avss rppd w=1u l=10.46u
xr2l r2_11 refdiode avss rppd w=1u l=10.46u
xq3 refdiode refdiode avss avss npn13G2 Nx=1 selft=0                                                        $ vbe at Iu

* vcm buffer input stage
xmt tail vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u                  $ Iu tail, near the triode edge at slow, which only trims gm
xmia mirror feedback sourcea avss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u        $ wide for tail headroom
xmib pgate ref sourceb avss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u              $ wide for tail headroom
xrsa sourcea tail avss rhigh w=1u l=14u                                                             $ 20 kohm, cuts gm by three so a small xcc sets the bandwidth and slew is faster
xrsb sourceb tail avss rhigh w=1u l=14u                                                             $ 20 kohm, matches xrsa
xmla mirror mirror avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u            $ 5 uA at Iu density
xmlb pgate mirror avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u             $ 5 uA at Iu density

* class-ab control
xmtop pgate vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u             $ Iu into the floating pair
xmbot ngate vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u               $ Iu out of the floating pair
xmpf ngate pbias pgate avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u             $ half Iu at the density of xmpb2
xmnf pgate nbias ngate avss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u             $ half Iu at the density of xmnb2
xmpb1 pbiastop pbiastop avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u     $ replica of xmpo at 1/2.5
xmpb2 pbias pbias pbiastop avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u       $ replica of xmpf
xmnbiasp pbias vbn avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u            $ Iu
xmnb1 nbiasbottom nbiasbottom avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ replica of xmno at 1/2.5
xmnb2 nbias nbias nbiasbottom avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u      $ replica of xmnf
xmpbiasn nbias vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u          $ Iu

* output stage
xmpo vcm pgate avdd avdd sg13_hv_pmos w=20u l=1u ng=1 as=6p ad=6p ps=40.6u pd=40.6u                 $ 2.5x xmpb1, about 30 uA quiescent with the divider
xmno vcm ngate avss avss sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u              $ 2.5x xmnb1, about 20 uA quiescent
xra vcm feedback avss rhigh w=1u l=8u                                                               $ gain of 1.105 lifts the flat vbe plus ptat point to 1.16 V
xrb feedback avss avss rhigh w=1u l=37.89u b=1                                                      $ 110 kohm, about 10 uA through the divider, folded once
xrz vcm zero avss rppd w=1u l=10u                                                                   $ zero in the left half plane
xcc zero pgate cap_cmim w=23u l=23u                                                                 $ 0.8 pF miller

* off state
xmoff1 vbp en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u               $ small, leakage only
xmoff2 vcp en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u               $ small, leakage only
xmoff3 pgate en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u             $ small, leakage only
xmoff4 pbias en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u             $ small, leakage only
xmoff5 vbn enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u              $ small, leakage only
xmoff6 vcn enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u              $ small, leakage only
xmoff7 vcm enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u              $ small, leakage only
xmoff8 ngate enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ small, leakage only
xmoff9 nbias enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ small, leakage only
xmoff10 collector enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ small, leakage only
xmoff11 base enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u            $ small, leakage only

* hold for the core's drive, switches and pin ties
* the hold is asserted while vcm is not yet up or the clamp line is high, so the clamp never holds
* outputs that the core still drives, and ties, drive and clamp release on the clamp's one edge
xmdetp det vbp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u            $ half Iu load
xmdetn det vcm avss avss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u             $ outruns the load once vcm passes about 0.85 V
xmdetoff det en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u         $ holds in off
xmh1p norhigh det avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u       $ nor of det and clamp, series pair at twice the inverter width
xmh1c holdb clamp norhigh avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ second of the series pair
xmh1n holdb det avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ first inverter width
xmh1m holdb clamp avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ clamp asserts the hold at once
xmh2p hold holdb avdd avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u             $ weak, so the core is released over some 10 ns
xmh2n hold holdb avss avss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u          $ weak, so the core is released over some 10 ns

.ends skarn_bias
