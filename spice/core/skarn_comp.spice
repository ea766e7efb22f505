* skarn_comp

.subckt skarn_comp a an b bn outp outn avss

* inner miller, across the class-ab and output stages
xcbp b mbp cap_cmim w=30u l=30u          $ 1.36 pF; with the outer pair it gives 82 deg at a 58 MHz crossing at typical
xrbp mbp outp avss rsil w=0.5u l=20u     $ 280 ohm, left-half-plane zero
xcbn bn mbn cap_cmim w=30u l=30u         $ same as xcbp
xrbn mbn outn avss rsil w=0.5u l=20u     $ same as xrbp

* outer miller, across the first stage too; a to outn is the inverting path
* a single miller at b left the first stage's current gain of about 11 flat in the loop above 100 MHz
xcap a map cap_cmim w=16u l=16u          $ 0.39 pF
xrap map outn avss rsil w=0.5u l=20u     $ 280 ohm
xcan an man cap_cmim w=16u l=16u         $ same as xcap
xran man outp avss rsil w=0.5u l=20u     $ same as xrap
.ends skarn_comp
