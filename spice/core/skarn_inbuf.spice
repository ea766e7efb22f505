* skarn_inbuf

.subckt skarn_inbuf inp inn a an vba cp cpr cn cnr vcm vbp vbn vcn en enb avdd avss

* pin reference, side p
xm0p refp vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u   $ 1 Iu keeps the reference cheap
xq0p refp refp degp avss npn13G2 Nx=1 selft=0                                                    $ same emitter as q1
xr0p degp vcm avss rppd w=1u l=39u                                                       $ 10 kOhm makes up vt*ln(26) so inp sits at vcm

* pin reference, side n
xm0n refn vbp avdd avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u   $ 1 Iu keeps the reference cheap
xq0n refn refn degn avss npn13G2 Nx=1 selft=0                                                    $ same emitter as q1
xr0n degn vcm avss rppd w=1u l=39u                                                       $ 10 kOhm makes up vt*ln(26) so inn sits at vcm

* common-base input and shunt feedback, side p
xq1p cp refp inp avss npn13G2 Nx=1 selft=0                                                       $ 260 uA gives gm1 = 10 mS
xm1p cp vbp avdd avdd sg13_hv_pmos w=208u l=1u ng=8 as=62.4p ad=62.4p ps=420.8u pd=420.8u   $ 26 Iu for q1
xc1p cp avss cap_cmim w=32u l=32u                                                        $ 1.55 pF sets the buffer loop crossing near 350 MHz
xq2p inp cpr mirp avss npn13G2 Nx=1 selft=0                                                      $ carries 260 uA plus the pin current
xq3p mirp mirp avss avss npn13G2 Nx=8 selft=0                                                    $ mirror input, 8x each copy

* common-base input and shunt feedback, side n
xq1n cn refn inn avss npn13G2 Nx=1 selft=0                                                       $ 260 uA gives gm1 = 10 mS
xm1n cn vbp avdd avdd sg13_hv_pmos w=208u l=1u ng=8 as=62.4p ad=62.4p ps=420.8u pd=420.8u   $ 26 Iu for q1
xc1n cn avss cap_cmim w=32u l=32u                                                        $ 1.55 pF sets the buffer loop crossing near 350 MHz
xq2n inn cnr mirn avss npn13G2 Nx=1 selft=0                                                      $ carries 260 uA plus the pin current
xq3n mirn mirn avss avss npn13G2 Nx=8 selft=0                                                    $ mirror input, 8x each copy

* copies of side p: sink from a, source into an
xq4p sinkp mirp avss avss npn13G2 Nx=1 selft=0                                                   $ 1/8 copy
xm4p a vcn sinkp avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u     $ cascode keeps q4 vce near 0.5 V
xq5p feedp mirp avss avss npn13G2 Nx=1 selft=0                                                   $ 1/8 copy
xm5p diodep vcn feedp avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ cascode keeps q5 vce near 0.5 V
xm6p diodep diodep supply avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 33 uA at moderate overdrive
xm7p an diodep supply avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u      $ matches m6p

* copies of side n: sink from an, source into a
xq4n sinkn mirn avss avss npn13G2 Nx=1 selft=0                                                   $ 1/8 copy
xm4n an vcn sinkn avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u    $ cascode keeps q4 vce near 0.5 V
xq5n feedn mirn avss avss npn13G2 Nx=1 selft=0                                                   $ 1/8 copy
xm5n dioden vcn feedn avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ cascode keeps q5 vce near 0.5 V
xm6n dioden dioden supply avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 33 uA at moderate overdrive
xm7n a dioden supply avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u       $ matches m6n

* load of a, an to the pair bias
xrap a vba avss rppd w=0.5u l=195u                                                       $ 100 kOhm; more gives gain but lowers the pole at a
xran an vba avss rppd w=0.5u l=195u                                                      $ 100 kOhm; more gives gain but lowers the pole at an

* power-down
xmsw supply enb avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=82.4u pd=82.4u   $ 130 uA at a few tens of mV
xmcp cp enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ holds q1 collector low
xmcn cn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ holds q1 collector low
xmdp diodep enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds mirror diode low
xmdn dioden enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds mirror diode low

* wire loads; the pins' own load sits in skarn_rmnet
xwa a avss cparasitic c=5f
xwan an avss cparasitic c=5f
xwcp cp avss cparasitic c=3f
xwcn cn avss cparasitic c=3f
xwcpr cpr avss cparasitic c=3f
xwcnr cnr avss cparasitic c=3f
xwvcm vcm avss cparasitic c=5f

.ends skarn_inbuf
