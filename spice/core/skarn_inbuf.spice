* skarn_inbuf
* written by spice/core/skarn_inbuf.tcl, which types out the rows of unit instances; do not edit

.subckt skarn_inbuf inp inn a an vba cp cpr cn cnr vcm vbp vbn vcn en enb avdd avss

* the kit draws each npn13G2 instance's area on its own whatever its Nx, and a MOS's length with a
* fixed error, so every matched device here is a row of separate instances

* pin reference, shared by both pins so that its own mismatch is common
xm0 ref vbp avdd avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 2 Iu, one for each unit below
xq0a ref ref dega avss npn13G2 Nx=1 selft=0   $ unit emitter, as in q1
xr0a dega vcm avss rppd w=1u l=3.875u b=1   $ 2.4 kOhm makes up vt*ln(2.2) so the pins sit at vcm
xq0b ref ref degb avss npn13G2 Nx=1 selft=0   $ same as xq0a
xr0b degb vcm avss rppd w=1u l=3.875u b=1   $ same as xr0a

* common-base input and shunt feedback, side p
xq1p_1 cp ref inp avss npn13G2 Nx=1 selft=0   $ twelve units average the pin offset; no emitter resistor, since the current is forced
xq1p_2 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_3 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_4 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_5 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_6 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_7 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_8 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_9 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_10 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_11 cp ref inp avss npn13G2 Nx=1 selft=0
xq1p_12 cp ref inp avss npn13G2 Nx=1 selft=0
xm1p_1 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u   $ eight of 26 Iu in all for q1; its error reaches the pin one to one
xm1p_2 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_3 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_4 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_5 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_6 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_7 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1p_8 cp vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xc1p cp avss cap_cmim w=18u l=18u   $ 0.49 pF sets the buffer loop crossing near 250 MHz against the degenerated mirror
xq2p inp cpr mirp avss npn13G2 Nx=1 selft=0   $ carries 260 uA plus the pin current

* mirror input, side p
xq3p_1 mirp mirp e3p_1 avss npn13G2 Nx=4 selft=0   $ 32 units of four emitters, 8x each copy
xr3p_1 e3p_1 avss avss rppd w=0.5u l=3.455u b=8   $ 19 kOhm, a quarter of the copy unit's
xq3p_2 mirp mirp e3p_2 avss npn13G2 Nx=4 selft=0
xr3p_2 e3p_2 avss avss rppd w=0.5u l=3.455u b=8
xq3p_3 mirp mirp e3p_3 avss npn13G2 Nx=4 selft=0
xr3p_3 e3p_3 avss avss rppd w=0.5u l=3.455u b=8
xq3p_4 mirp mirp e3p_4 avss npn13G2 Nx=4 selft=0
xr3p_4 e3p_4 avss avss rppd w=0.5u l=3.455u b=8
xq3p_5 mirp mirp e3p_5 avss npn13G2 Nx=4 selft=0
xr3p_5 e3p_5 avss avss rppd w=0.5u l=3.455u b=8
xq3p_6 mirp mirp e3p_6 avss npn13G2 Nx=4 selft=0
xr3p_6 e3p_6 avss avss rppd w=0.5u l=3.455u b=8
xq3p_7 mirp mirp e3p_7 avss npn13G2 Nx=4 selft=0
xr3p_7 e3p_7 avss avss rppd w=0.5u l=3.455u b=8
xq3p_8 mirp mirp e3p_8 avss npn13G2 Nx=4 selft=0
xr3p_8 e3p_8 avss avss rppd w=0.5u l=3.455u b=8
xq3p_9 mirp mirp e3p_9 avss npn13G2 Nx=4 selft=0
xr3p_9 e3p_9 avss avss rppd w=0.5u l=3.455u b=8
xq3p_10 mirp mirp e3p_10 avss npn13G2 Nx=4 selft=0
xr3p_10 e3p_10 avss avss rppd w=0.5u l=3.455u b=8
xq3p_11 mirp mirp e3p_11 avss npn13G2 Nx=4 selft=0
xr3p_11 e3p_11 avss avss rppd w=0.5u l=3.455u b=8
xq3p_12 mirp mirp e3p_12 avss npn13G2 Nx=4 selft=0
xr3p_12 e3p_12 avss avss rppd w=0.5u l=3.455u b=8
xq3p_13 mirp mirp e3p_13 avss npn13G2 Nx=4 selft=0
xr3p_13 e3p_13 avss avss rppd w=0.5u l=3.455u b=8
xq3p_14 mirp mirp e3p_14 avss npn13G2 Nx=4 selft=0
xr3p_14 e3p_14 avss avss rppd w=0.5u l=3.455u b=8
xq3p_15 mirp mirp e3p_15 avss npn13G2 Nx=4 selft=0
xr3p_15 e3p_15 avss avss rppd w=0.5u l=3.455u b=8
xq3p_16 mirp mirp e3p_16 avss npn13G2 Nx=4 selft=0
xr3p_16 e3p_16 avss avss rppd w=0.5u l=3.455u b=8
xq3p_17 mirp mirp e3p_17 avss npn13G2 Nx=4 selft=0
xr3p_17 e3p_17 avss avss rppd w=0.5u l=3.455u b=8
xq3p_18 mirp mirp e3p_18 avss npn13G2 Nx=4 selft=0
xr3p_18 e3p_18 avss avss rppd w=0.5u l=3.455u b=8
xq3p_19 mirp mirp e3p_19 avss npn13G2 Nx=4 selft=0
xr3p_19 e3p_19 avss avss rppd w=0.5u l=3.455u b=8
xq3p_20 mirp mirp e3p_20 avss npn13G2 Nx=4 selft=0
xr3p_20 e3p_20 avss avss rppd w=0.5u l=3.455u b=8
xq3p_21 mirp mirp e3p_21 avss npn13G2 Nx=4 selft=0
xr3p_21 e3p_21 avss avss rppd w=0.5u l=3.455u b=8
xq3p_22 mirp mirp e3p_22 avss npn13G2 Nx=4 selft=0
xr3p_22 e3p_22 avss avss rppd w=0.5u l=3.455u b=8
xq3p_23 mirp mirp e3p_23 avss npn13G2 Nx=4 selft=0
xr3p_23 e3p_23 avss avss rppd w=0.5u l=3.455u b=8
xq3p_24 mirp mirp e3p_24 avss npn13G2 Nx=4 selft=0
xr3p_24 e3p_24 avss avss rppd w=0.5u l=3.455u b=8
xq3p_25 mirp mirp e3p_25 avss npn13G2 Nx=4 selft=0
xr3p_25 e3p_25 avss avss rppd w=0.5u l=3.455u b=8
xq3p_26 mirp mirp e3p_26 avss npn13G2 Nx=4 selft=0
xr3p_26 e3p_26 avss avss rppd w=0.5u l=3.455u b=8
xq3p_27 mirp mirp e3p_27 avss npn13G2 Nx=4 selft=0
xr3p_27 e3p_27 avss avss rppd w=0.5u l=3.455u b=8
xq3p_28 mirp mirp e3p_28 avss npn13G2 Nx=4 selft=0
xr3p_28 e3p_28 avss avss rppd w=0.5u l=3.455u b=8
xq3p_29 mirp mirp e3p_29 avss npn13G2 Nx=4 selft=0
xr3p_29 e3p_29 avss avss rppd w=0.5u l=3.455u b=8
xq3p_30 mirp mirp e3p_30 avss npn13G2 Nx=4 selft=0
xr3p_30 e3p_30 avss avss rppd w=0.5u l=3.455u b=8
xq3p_31 mirp mirp e3p_31 avss npn13G2 Nx=4 selft=0
xr3p_31 e3p_31 avss avss rppd w=0.5u l=3.455u b=8
xq3p_32 mirp mirp e3p_32 avss npn13G2 Nx=4 selft=0
xr3p_32 e3p_32 avss avss rppd w=0.5u l=3.455u b=8

* copies of side p: sink from a, source into an
xq4p_1 sinkp mirp e4p_1 avss npn13G2 Nx=1 selft=0   $ 16 units a copy
xr4p_1 e4p_1 avss avss rppd w=0.5u l=12.84u b=10   $ 76 kOhm, about 0.12 V at typical, which leaves q2 0.15 V at slow with 200 uA a pin
xq4p_2 sinkp mirp e4p_2 avss npn13G2 Nx=1 selft=0
xr4p_2 e4p_2 avss avss rppd w=0.5u l=12.84u b=10
xq4p_3 sinkp mirp e4p_3 avss npn13G2 Nx=1 selft=0
xr4p_3 e4p_3 avss avss rppd w=0.5u l=12.84u b=10
xq4p_4 sinkp mirp e4p_4 avss npn13G2 Nx=1 selft=0
xr4p_4 e4p_4 avss avss rppd w=0.5u l=12.84u b=10
xq4p_5 sinkp mirp e4p_5 avss npn13G2 Nx=1 selft=0
xr4p_5 e4p_5 avss avss rppd w=0.5u l=12.84u b=10
xq4p_6 sinkp mirp e4p_6 avss npn13G2 Nx=1 selft=0
xr4p_6 e4p_6 avss avss rppd w=0.5u l=12.84u b=10
xq4p_7 sinkp mirp e4p_7 avss npn13G2 Nx=1 selft=0
xr4p_7 e4p_7 avss avss rppd w=0.5u l=12.84u b=10
xq4p_8 sinkp mirp e4p_8 avss npn13G2 Nx=1 selft=0
xr4p_8 e4p_8 avss avss rppd w=0.5u l=12.84u b=10
xq4p_9 sinkp mirp e4p_9 avss npn13G2 Nx=1 selft=0
xr4p_9 e4p_9 avss avss rppd w=0.5u l=12.84u b=10
xq4p_10 sinkp mirp e4p_10 avss npn13G2 Nx=1 selft=0
xr4p_10 e4p_10 avss avss rppd w=0.5u l=12.84u b=10
xq4p_11 sinkp mirp e4p_11 avss npn13G2 Nx=1 selft=0
xr4p_11 e4p_11 avss avss rppd w=0.5u l=12.84u b=10
xq4p_12 sinkp mirp e4p_12 avss npn13G2 Nx=1 selft=0
xr4p_12 e4p_12 avss avss rppd w=0.5u l=12.84u b=10
xq4p_13 sinkp mirp e4p_13 avss npn13G2 Nx=1 selft=0
xr4p_13 e4p_13 avss avss rppd w=0.5u l=12.84u b=10
xq4p_14 sinkp mirp e4p_14 avss npn13G2 Nx=1 selft=0
xr4p_14 e4p_14 avss avss rppd w=0.5u l=12.84u b=10
xq4p_15 sinkp mirp e4p_15 avss npn13G2 Nx=1 selft=0
xr4p_15 e4p_15 avss avss rppd w=0.5u l=12.84u b=10
xq4p_16 sinkp mirp e4p_16 avss npn13G2 Nx=1 selft=0
xr4p_16 e4p_16 avss avss rppd w=0.5u l=12.84u b=10
xq5p_1 feedp mirp e5p_1 avss npn13G2 Nx=1 selft=0   $ same as the q4 units
xr5p_1 e5p_1 avss avss rppd w=0.5u l=12.84u b=10   $ same as the q4 resistors
xq5p_2 feedp mirp e5p_2 avss npn13G2 Nx=1 selft=0
xr5p_2 e5p_2 avss avss rppd w=0.5u l=12.84u b=10
xq5p_3 feedp mirp e5p_3 avss npn13G2 Nx=1 selft=0
xr5p_3 e5p_3 avss avss rppd w=0.5u l=12.84u b=10
xq5p_4 feedp mirp e5p_4 avss npn13G2 Nx=1 selft=0
xr5p_4 e5p_4 avss avss rppd w=0.5u l=12.84u b=10
xq5p_5 feedp mirp e5p_5 avss npn13G2 Nx=1 selft=0
xr5p_5 e5p_5 avss avss rppd w=0.5u l=12.84u b=10
xq5p_6 feedp mirp e5p_6 avss npn13G2 Nx=1 selft=0
xr5p_6 e5p_6 avss avss rppd w=0.5u l=12.84u b=10
xq5p_7 feedp mirp e5p_7 avss npn13G2 Nx=1 selft=0
xr5p_7 e5p_7 avss avss rppd w=0.5u l=12.84u b=10
xq5p_8 feedp mirp e5p_8 avss npn13G2 Nx=1 selft=0
xr5p_8 e5p_8 avss avss rppd w=0.5u l=12.84u b=10
xq5p_9 feedp mirp e5p_9 avss npn13G2 Nx=1 selft=0
xr5p_9 e5p_9 avss avss rppd w=0.5u l=12.84u b=10
xq5p_10 feedp mirp e5p_10 avss npn13G2 Nx=1 selft=0
xr5p_10 e5p_10 avss avss rppd w=0.5u l=12.84u b=10
xq5p_11 feedp mirp e5p_11 avss npn13G2 Nx=1 selft=0
xr5p_11 e5p_11 avss avss rppd w=0.5u l=12.84u b=10
xq5p_12 feedp mirp e5p_12 avss npn13G2 Nx=1 selft=0
xr5p_12 e5p_12 avss avss rppd w=0.5u l=12.84u b=10
xq5p_13 feedp mirp e5p_13 avss npn13G2 Nx=1 selft=0
xr5p_13 e5p_13 avss avss rppd w=0.5u l=12.84u b=10
xq5p_14 feedp mirp e5p_14 avss npn13G2 Nx=1 selft=0
xr5p_14 e5p_14 avss avss rppd w=0.5u l=12.84u b=10
xq5p_15 feedp mirp e5p_15 avss npn13G2 Nx=1 selft=0
xr5p_15 e5p_15 avss avss rppd w=0.5u l=12.84u b=10
xq5p_16 feedp mirp e5p_16 avss npn13G2 Nx=1 selft=0
xr5p_16 e5p_16 avss avss rppd w=0.5u l=12.84u b=10
xm4p a cp sinkp avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ gate on cp, so the copies keep a vbe of vce above their emitter resistors
xm5p diodep cp feedp avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ same as xm4p
xm6p diodep diodep supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 2 um long for matching; longer brings the mirror pole down into the main loop
xm7p an diodep supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ matches xm6p

* common-base input and shunt feedback, side n
xq1n_1 cn ref inn avss npn13G2 Nx=1 selft=0   $ twelve units average the pin offset; no emitter resistor, since the current is forced
xq1n_2 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_3 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_4 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_5 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_6 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_7 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_8 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_9 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_10 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_11 cn ref inn avss npn13G2 Nx=1 selft=0
xq1n_12 cn ref inn avss npn13G2 Nx=1 selft=0
xm1n_1 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u   $ eight of 26 Iu in all for q1; its error reaches the pin one to one
xm1n_2 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_3 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_4 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_5 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_6 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_7 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xm1n_8 cn vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u
xc1n cn avss cap_cmim w=18u l=18u   $ 0.49 pF sets the buffer loop crossing near 250 MHz against the degenerated mirror
xq2n inn cnr mirn avss npn13G2 Nx=1 selft=0   $ carries 260 uA plus the pin current

* mirror input, side n
xq3n_1 mirn mirn e3n_1 avss npn13G2 Nx=4 selft=0   $ 32 units of four emitters, 8x each copy
xr3n_1 e3n_1 avss avss rppd w=0.5u l=3.455u b=8   $ 19 kOhm, a quarter of the copy unit's
xq3n_2 mirn mirn e3n_2 avss npn13G2 Nx=4 selft=0
xr3n_2 e3n_2 avss avss rppd w=0.5u l=3.455u b=8
xq3n_3 mirn mirn e3n_3 avss npn13G2 Nx=4 selft=0
xr3n_3 e3n_3 avss avss rppd w=0.5u l=3.455u b=8
xq3n_4 mirn mirn e3n_4 avss npn13G2 Nx=4 selft=0
xr3n_4 e3n_4 avss avss rppd w=0.5u l=3.455u b=8
xq3n_5 mirn mirn e3n_5 avss npn13G2 Nx=4 selft=0
xr3n_5 e3n_5 avss avss rppd w=0.5u l=3.455u b=8
xq3n_6 mirn mirn e3n_6 avss npn13G2 Nx=4 selft=0
xr3n_6 e3n_6 avss avss rppd w=0.5u l=3.455u b=8
xq3n_7 mirn mirn e3n_7 avss npn13G2 Nx=4 selft=0
xr3n_7 e3n_7 avss avss rppd w=0.5u l=3.455u b=8
xq3n_8 mirn mirn e3n_8 avss npn13G2 Nx=4 selft=0
xr3n_8 e3n_8 avss avss rppd w=0.5u l=3.455u b=8
xq3n_9 mirn mirn e3n_9 avss npn13G2 Nx=4 selft=0
xr3n_9 e3n_9 avss avss rppd w=0.5u l=3.455u b=8
xq3n_10 mirn mirn e3n_10 avss npn13G2 Nx=4 selft=0
xr3n_10 e3n_10 avss avss rppd w=0.5u l=3.455u b=8
xq3n_11 mirn mirn e3n_11 avss npn13G2 Nx=4 selft=0
xr3n_11 e3n_11 avss avss rppd w=0.5u l=3.455u b=8
xq3n_12 mirn mirn e3n_12 avss npn13G2 Nx=4 selft=0
xr3n_12 e3n_12 avss avss rppd w=0.5u l=3.455u b=8
xq3n_13 mirn mirn e3n_13 avss npn13G2 Nx=4 selft=0
xr3n_13 e3n_13 avss avss rppd w=0.5u l=3.455u b=8
xq3n_14 mirn mirn e3n_14 avss npn13G2 Nx=4 selft=0
xr3n_14 e3n_14 avss avss rppd w=0.5u l=3.455u b=8
xq3n_15 mirn mirn e3n_15 avss npn13G2 Nx=4 selft=0
xr3n_15 e3n_15 avss avss rppd w=0.5u l=3.455u b=8
xq3n_16 mirn mirn e3n_16 avss npn13G2 Nx=4 selft=0
xr3n_16 e3n_16 avss avss rppd w=0.5u l=3.455u b=8
xq3n_17 mirn mirn e3n_17 avss npn13G2 Nx=4 selft=0
xr3n_17 e3n_17 avss avss rppd w=0.5u l=3.455u b=8
xq3n_18 mirn mirn e3n_18 avss npn13G2 Nx=4 selft=0
xr3n_18 e3n_18 avss avss rppd w=0.5u l=3.455u b=8
xq3n_19 mirn mirn e3n_19 avss npn13G2 Nx=4 selft=0
xr3n_19 e3n_19 avss avss rppd w=0.5u l=3.455u b=8
xq3n_20 mirn mirn e3n_20 avss npn13G2 Nx=4 selft=0
xr3n_20 e3n_20 avss avss rppd w=0.5u l=3.455u b=8
xq3n_21 mirn mirn e3n_21 avss npn13G2 Nx=4 selft=0
xr3n_21 e3n_21 avss avss rppd w=0.5u l=3.455u b=8
xq3n_22 mirn mirn e3n_22 avss npn13G2 Nx=4 selft=0
xr3n_22 e3n_22 avss avss rppd w=0.5u l=3.455u b=8
xq3n_23 mirn mirn e3n_23 avss npn13G2 Nx=4 selft=0
xr3n_23 e3n_23 avss avss rppd w=0.5u l=3.455u b=8
xq3n_24 mirn mirn e3n_24 avss npn13G2 Nx=4 selft=0
xr3n_24 e3n_24 avss avss rppd w=0.5u l=3.455u b=8
xq3n_25 mirn mirn e3n_25 avss npn13G2 Nx=4 selft=0
xr3n_25 e3n_25 avss avss rppd w=0.5u l=3.455u b=8
xq3n_26 mirn mirn e3n_26 avss npn13G2 Nx=4 selft=0
xr3n_26 e3n_26 avss avss rppd w=0.5u l=3.455u b=8
xq3n_27 mirn mirn e3n_27 avss npn13G2 Nx=4 selft=0
xr3n_27 e3n_27 avss avss rppd w=0.5u l=3.455u b=8
xq3n_28 mirn mirn e3n_28 avss npn13G2 Nx=4 selft=0
xr3n_28 e3n_28 avss avss rppd w=0.5u l=3.455u b=8
xq3n_29 mirn mirn e3n_29 avss npn13G2 Nx=4 selft=0
xr3n_29 e3n_29 avss avss rppd w=0.5u l=3.455u b=8
xq3n_30 mirn mirn e3n_30 avss npn13G2 Nx=4 selft=0
xr3n_30 e3n_30 avss avss rppd w=0.5u l=3.455u b=8
xq3n_31 mirn mirn e3n_31 avss npn13G2 Nx=4 selft=0
xr3n_31 e3n_31 avss avss rppd w=0.5u l=3.455u b=8
xq3n_32 mirn mirn e3n_32 avss npn13G2 Nx=4 selft=0
xr3n_32 e3n_32 avss avss rppd w=0.5u l=3.455u b=8

* copies of side n: sink from an, source into a
xq4n_1 sinkn mirn e4n_1 avss npn13G2 Nx=1 selft=0   $ 16 units a copy
xr4n_1 e4n_1 avss avss rppd w=0.5u l=12.84u b=10   $ 76 kOhm, about 0.12 V at typical, which leaves q2 0.15 V at slow with 200 uA a pin
xq4n_2 sinkn mirn e4n_2 avss npn13G2 Nx=1 selft=0
xr4n_2 e4n_2 avss avss rppd w=0.5u l=12.84u b=10
xq4n_3 sinkn mirn e4n_3 avss npn13G2 Nx=1 selft=0
xr4n_3 e4n_3 avss avss rppd w=0.5u l=12.84u b=10
xq4n_4 sinkn mirn e4n_4 avss npn13G2 Nx=1 selft=0
xr4n_4 e4n_4 avss avss rppd w=0.5u l=12.84u b=10
xq4n_5 sinkn mirn e4n_5 avss npn13G2 Nx=1 selft=0
xr4n_5 e4n_5 avss avss rppd w=0.5u l=12.84u b=10
xq4n_6 sinkn mirn e4n_6 avss npn13G2 Nx=1 selft=0
xr4n_6 e4n_6 avss avss rppd w=0.5u l=12.84u b=10
xq4n_7 sinkn mirn e4n_7 avss npn13G2 Nx=1 selft=0
xr4n_7 e4n_7 avss avss rppd w=0.5u l=12.84u b=10
xq4n_8 sinkn mirn e4n_8 avss npn13G2 Nx=1 selft=0
xr4n_8 e4n_8 avss avss rppd w=0.5u l=12.84u b=10
xq4n_9 sinkn mirn e4n_9 avss npn13G2 Nx=1 selft=0
xr4n_9 e4n_9 avss avss rppd w=0.5u l=12.84u b=10
xq4n_10 sinkn mirn e4n_10 avss npn13G2 Nx=1 selft=0
xr4n_10 e4n_10 avss avss rppd w=0.5u l=12.84u b=10
xq4n_11 sinkn mirn e4n_11 avss npn13G2 Nx=1 selft=0
xr4n_11 e4n_11 avss avss rppd w=0.5u l=12.84u b=10
xq4n_12 sinkn mirn e4n_12 avss npn13G2 Nx=1 selft=0
xr4n_12 e4n_12 avss avss rppd w=0.5u l=12.84u b=10
xq4n_13 sinkn mirn e4n_13 avss npn13G2 Nx=1 selft=0
xr4n_13 e4n_13 avss avss rppd w=0.5u l=12.84u b=10
xq4n_14 sinkn mirn e4n_14 avss npn13G2 Nx=1 selft=0
xr4n_14 e4n_14 avss avss rppd w=0.5u l=12.84u b=10
xq4n_15 sinkn mirn e4n_15 avss npn13G2 Nx=1 selft=0
xr4n_15 e4n_15 avss avss rppd w=0.5u l=12.84u b=10
xq4n_16 sinkn mirn e4n_16 avss npn13G2 Nx=1 selft=0
xr4n_16 e4n_16 avss avss rppd w=0.5u l=12.84u b=10
xq5n_1 feedn mirn e5n_1 avss npn13G2 Nx=1 selft=0   $ same as the q4 units
xr5n_1 e5n_1 avss avss rppd w=0.5u l=12.84u b=10   $ same as the q4 resistors
xq5n_2 feedn mirn e5n_2 avss npn13G2 Nx=1 selft=0
xr5n_2 e5n_2 avss avss rppd w=0.5u l=12.84u b=10
xq5n_3 feedn mirn e5n_3 avss npn13G2 Nx=1 selft=0
xr5n_3 e5n_3 avss avss rppd w=0.5u l=12.84u b=10
xq5n_4 feedn mirn e5n_4 avss npn13G2 Nx=1 selft=0
xr5n_4 e5n_4 avss avss rppd w=0.5u l=12.84u b=10
xq5n_5 feedn mirn e5n_5 avss npn13G2 Nx=1 selft=0
xr5n_5 e5n_5 avss avss rppd w=0.5u l=12.84u b=10
xq5n_6 feedn mirn e5n_6 avss npn13G2 Nx=1 selft=0
xr5n_6 e5n_6 avss avss rppd w=0.5u l=12.84u b=10
xq5n_7 feedn mirn e5n_7 avss npn13G2 Nx=1 selft=0
xr5n_7 e5n_7 avss avss rppd w=0.5u l=12.84u b=10
xq5n_8 feedn mirn e5n_8 avss npn13G2 Nx=1 selft=0
xr5n_8 e5n_8 avss avss rppd w=0.5u l=12.84u b=10
xq5n_9 feedn mirn e5n_9 avss npn13G2 Nx=1 selft=0
xr5n_9 e5n_9 avss avss rppd w=0.5u l=12.84u b=10
xq5n_10 feedn mirn e5n_10 avss npn13G2 Nx=1 selft=0
xr5n_10 e5n_10 avss avss rppd w=0.5u l=12.84u b=10
xq5n_11 feedn mirn e5n_11 avss npn13G2 Nx=1 selft=0
xr5n_11 e5n_11 avss avss rppd w=0.5u l=12.84u b=10
xq5n_12 feedn mirn e5n_12 avss npn13G2 Nx=1 selft=0
xr5n_12 e5n_12 avss avss rppd w=0.5u l=12.84u b=10
xq5n_13 feedn mirn e5n_13 avss npn13G2 Nx=1 selft=0
xr5n_13 e5n_13 avss avss rppd w=0.5u l=12.84u b=10
xq5n_14 feedn mirn e5n_14 avss npn13G2 Nx=1 selft=0
xr5n_14 e5n_14 avss avss rppd w=0.5u l=12.84u b=10
xq5n_15 feedn mirn e5n_15 avss npn13G2 Nx=1 selft=0
xr5n_15 e5n_15 avss avss rppd w=0.5u l=12.84u b=10
xq5n_16 feedn mirn e5n_16 avss npn13G2 Nx=1 selft=0
xr5n_16 e5n_16 avss avss rppd w=0.5u l=12.84u b=10
xm4n an cn sinkn avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ gate on cn, so the copies keep a vbe of vce above their emitter resistors
xm5n dioden cn feedn avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ same as xm4n
xm6n dioden dioden supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ 2 um long for matching; longer brings the mirror pole down into the main loop
xm7n a dioden supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u   $ matches xm6n

* load of a, an to the pair bias
xrap a vba avss rppd w=0.5u l=9.06u b=19   $ 100 kOhm; more gives gain but lowers the pole at a
xran an vba avss rppd w=0.5u l=9.06u b=19   $ 100 kOhm; more gives gain but lowers the pole at an

* power-down
xmsw supply enb avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=82.4u pd=82.4u   $ 130 uA at a few tens of mV
xmcp cp enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ holds q1 collectors and the cascode gates low
xmcn cn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ holds q1 collectors and the cascode gates low
xmdp diodep enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ holds mirror diode low
xmdn dioden enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ holds mirror diode low

.ends skarn_inbuf
