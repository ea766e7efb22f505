* skarn_gain2

.subckt skarn_gain2 b bn vrb ip in yp yn vbp vbn vcp vcn en enb avdd avss

* reference
xmr top vbp avdd avdd sg13_hv_pmos w=24u l=1u ng=2 as=7.2p ad=7.2p ps=49.2u pd=49.2u     $ 3 Iu
xqra top top mid avss npn13G2 Nx=1 selft=0                                                      $ top = 2 vbe, at most 1.65 V at slow, sets the cascode sources near one vbe
xqrb mid mid avss avss npn13G2 Nx=1 selft=0                                                     $ lower diode
xct top avss cap_cmim w=18u l=18u                                                       $ 0.5 pF holds the cascode gates under 1.7 V when cp jumps
xrra top vrb avss rppd w=0.5u l=11.395u b=5                                             $ 38 kOhm, half of the top diode
xrrb vrb mid avss rppd w=0.5u l=11.395u b=5                                             $ 38 kOhm, vrb = 1.5 vbe leaves vbe/2 across q15 and q14

* follower and shunt, side p
xmsp srcp vbp avdd avdd sg13_hv_pmos w=72u l=1u ng=6 as=21.6p ad=21.6p ps=147.6u pd=147.6u   $ ib3 = 9 Iu
xmcp yp vcp srcp avdd sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=49.2u pd=49.2u      $ cascode matches ib3 to the offset sources
xq13p yp vrb xp avss npn13G2 Nx=1 selft=0                                                       $ follower, fixed at ib3
xq14p cp b xp avss npn13G2 Nx=1 selft=0                                                         $ gain device, same size as q13 so ic14 = ib3 at b = vrb
xq15p xp yp avss avss npn13G2 Nx=2 selft=0                                                      $ shunt, takes ic13 + ic14
xmqcp ip top cp avss sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u     $ cascode takes the mirror headroom, so q14 vce stays below 1 V in every state

* follower and shunt, side n
xmsn srcn vbp avdd avdd sg13_hv_pmos w=72u l=1u ng=6 as=21.6p ad=21.6p ps=147.6u pd=147.6u   $ ib3 = 9 Iu
xmcn yn vcp srcn avdd sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=49.2u pd=49.2u      $ cascode matches ib3 to the offset sources
xq13n yn vrb xn avss npn13G2 Nx=1 selft=0                                                       $ follower, fixed at ib3
xq14n cn bn xn avss npn13G2 Nx=1 selft=0                                                        $ gain device, same size as q13 so ic14 = ib3 at bn = vrb
xq15n xn yn avss avss npn13G2 Nx=2 selft=0                                                      $ shunt, takes ic13 + ic14
xmqcn in top cn avss sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u     $ cascode takes the mirror headroom, so q14 vce stays below 1 V in every state

* power-down
xmstop top enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ holds the reference low
xmsyp yp enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the shunt bases low
xmsyn yn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the shunt bases low
xmsip ip enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the mirror input low
xmsin in enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the mirror input low
xmscp cp enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the q14 collector low
xmscn cn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the q14 collector low

.ends skarn_gain2
