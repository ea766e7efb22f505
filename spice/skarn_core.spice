* skarn_core
* sub-blocks: skarn_inbuf, skarn_gain1, skarn_gain2, skarn_outstage, skarn_comp, skarn_rmnet (spice/core)
* every npn13G2 here and in skarn_bias runs with selft=0: the kit's self-heating network returns nan
* in ngspice at zero current and in overload, which stopped operating points and transients

.subckt skarn_core inp inn outp outn fbp fbn vbp vbn vcp vcn vcm hold holdb clamp clampb avdd avss

* the sub-blocks' enable ports take the hold from skarn_bias, which follows the bias up

* input current buffer; its local loops are joined here (cp to cpr, cn to cnr)
xinbuf inp inn a an vba cp cp cn cn vcm vbp vbn vcn holdb hold avdd avss skarn_inbuf

* first gain stage; its common-mode loop is joined here (cmo to cmr)
xgain1 a an vba b bn vrb cm cm vcm vbp vbn vcn holdb hold avdd avss skarn_gain1

xgain2 b bn vrb ip in yp yn vbp vbn vcp vcn holdb hold avdd avss skarn_gain2
xout outp outn ip in yp yn vbp vbn vcp vcn holdb hold avdd avss skarn_outstage
xcomp a an b bn outp outn avss skarn_comp

* feedback network, clamp and pin ties
xrm inp inn outp outn fbp fbn clamp clampb hold avdd avss skarn_rmnet
.ends skarn_core
