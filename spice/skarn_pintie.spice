* skarn_pintie
.subckt skarn_pintie inp inn holdb avss

* power-up ties
* with avdd absent the core's pin ties have no gate drive, and a pin current rides the pin up
* through q2 and the output junctions; these ties take their gate from the pin itself and hold
* it near one threshold, and the running bias holds them off
xmtp inp gatep avss avss sg13_hv_nmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=25.8u pd=25.8u     $ 200 uA at about 0.4 V of overdrive, pin near 1.1 V at slow
xmtn inn gaten avss avss sg13_hv_nmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=25.8u pd=25.8u     $ same as xmtp
xrgp inp gatep avss rhigh w=0.5u l=24.4u b=5                                                    $ 408 kohm in six stripes, 2.9 uA of common-mode pin current when running
xrgn inn gaten avss rhigh w=0.5u l=24.4u b=5                                                    $ same as xrgp
xccp inp gatep cap_cmim w=6.5u l=6.5u                                                            $ 40 fF, lets the gate follow a fast pin, since 408 kohm on the gate alone lagged a 50 ns ramp
xccn inn gaten cap_cmim w=6.5u l=6.5u                                                            $ same as xccp
xmop gatep holdb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ off switch, only the resistor's current
xmon gaten holdb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u        $ same as xmop

* pin equalizer after the release
* at the release both pins start near avss and the output stage stays dead for some 80 ns at slow;
* the pin with current drawn from it cannot rise, and the difference reaches the outputs through Rf
* with the wrong sign; the pins are shorted from the rise of holdb until the timer passes half of holdb
xmeq inp eqgate inn avss sg13_hv_nmos w=80u l=0.45u ng=16 as=12p ad=12p ps=84.8u pd=84.8u     $ about 150 ohm with its gate at holdb and the pins low
xmeqp eqgate timer holdb holdb sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ inverter on holdb, so nothing is drawn when off or settled
xmeqn eqgate timer avss avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ holds the equalizer off once the timer is up
xrtimer holdb timer avss rhigh w=0.5u l=22.36u b=15                                              $ 1.0 Mohm in sixteen stripes, with xctimer about 140 ns of equalizing at every corner
xctimer timer avss cap_cmim w=11.5u l=11.5u                                                      $ 0.2 pF
xreqg eqgate avss avss rhigh w=0.5u l=22.36u b=15                                                $ keeps the gate at avss while holdb is low
.ends skarn_pintie
