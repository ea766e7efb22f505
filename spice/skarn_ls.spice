* skarn_ls

* the standard cells and every nmos tap the one p substrate, so the logic and analog returns are
* one net (vss); a chip that wants two returns gets two pins of it at the macro
.subckt skarn_ls in out outb dvdd avdd vss

* input inverter
xmpi inb in dvdd dvdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u               $ long channel against hot leakage, still fast on the xmn2 gate
xmni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u            $ minimum length leaks least here, halo implant

* latch
xmn1 nset in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u               $ beats xmp1 with a 1.08 V gate at slow
xmn2 nreset inb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u            $ beats xmp2 with a 1.08 V gate at slow
xmp1 nset nreset avdd avdd sg13_hv_pmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u          $ weak against xmn1, twice xmp2 for the power-up bias
xmp2 nreset nset avdd avdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u      $ weak against xmn2

* power-up bias
* without dvdd both pull-downs are off, so the latch is tilted towards nset high (off state):
* xmp1 is the stronger pull-up, nset is coupled to avdd and nreset to vss while avdd ramps,
* and the keeper xmk, which carries no current in either state, holds nreset down
xmk nreset nset vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u           $ weaker than xmp2 so the latch still sets
xcup nset avdd cap_cmim w=3.7u l=3.7u                                                             $ 20 fF, several times the node capacitance
xcdown nreset vss cap_cmim w=3.7u l=3.7u                                                          $ 20 fF, several times the node capacitance

* output drivers
xmpa ndrive nreset avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ light load on the latch
xmna ndrive nreset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u     $ light load on the latch
xmpo out ndrive avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u         $ 0.5 pF in about 1 ns
xmno out ndrive vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u            $ 0.5 pF in about 1 ns
xmpab ndriveb nset avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ light load on the latch
xmnab ndriveb nset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u     $ light load on the latch
xmpob outb ndriveb avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u      $ 0.5 pF in about 1 ns
xmnob outb ndriveb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u         $ 0.5 pF in about 1 ns

.ends skarn_ls
