* skarn_outstage

.subckt skarn_outstage outp outn ip in yp yn vbp vbn vcp vcn en enb avdd avss

* supply switch
xmsw rail enb avdd avdd sg13_hv_pmos w=120u l=0.5u ng=12 as=36p ad=36p ps=247.2u pd=247.2u   $ opens the mirror sources when off, 21 mV at the 360 uA quiescent draw

* mirror of ic14p into outn
xm19 d19 ip rail avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ input, 300 uA at slow above the nmos cascode, gate pole near 1 GHz
xm19c ip vcp d19 avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ input cascode
xm20 d20 ip rail avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ 1:1 copy
xm20c outn vcp d20 avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u  $ output cascode, wide for 0.7 V headroom at peak

* mirror of ic14n into outp
xm22 d22 in rail avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ input, 300 uA at slow above the nmos cascode, gate pole near 1 GHz
xm22c in vcp d22 avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ input cascode
xm23 d23 in rail avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u    $ 1:1 copy
xm23c outp vcp d23 avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=12p ps=82.4u pd=82.4u  $ output cascode, wide for 0.7 V headroom at peak

* copy of q15p from outp, copy of q15n from outn
xq26 e26 yp avss avss npn13G2 Nx=2 selft=0                                                      $ same as q15p
xm26 outp vcn e26 avss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=82.4u pd=82.4u   $ cascode, wide for 0.65 V room at peak
xq27 e27 yn avss avss npn13G2 Nx=2 selft=0                                                      $ same as q15n
xm27 outn vcn e27 avss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=82.4u pd=82.4u   $ cascode, wide for 0.65 V room at peak

* the copies' collectors float when the cascodes are off; hold them in off
xmse26 e26 enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u         $ leakage only
xmse27 e27 enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u         $ leakage only

* offset sources
xmop sop vbp avdd avdd sg13_hv_pmos w=72u l=1u ng=6 as=21.6p ad=21.6p ps=147.6u pd=147.6u  $ ib3 = 9 Iu
xmopc outp vcp sop avdd sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=49.2u pd=49.2u    $ cascode as in the ib3 source
xmon son vbp avdd avdd sg13_hv_pmos w=72u l=1u ng=6 as=21.6p ad=21.6p ps=147.6u pd=147.6u  $ ib3 = 9 Iu
xmonc outn vcp son avdd sg13_hv_pmos w=24u l=0.5u ng=2 as=7.2p ad=7.2p ps=49.2u pd=49.2u    $ cascode as in the ib3 source

.ends skarn_outstage
