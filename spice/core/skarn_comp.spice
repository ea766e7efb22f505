* skarn_comp

.subckt skarn_comp a an b bn outp outn avss

* inner miller, across the class-ab and output stages
xcbp b mbp cap_cmim w=40u l=40u          $ 2.41 pF; keeps about 10 dB of gain margin at the phase crossover
xrbp mbp outp avss rsil w=0.5u l=20u     $ 280 ohm, left-half-plane zero
xcbn bn mbn cap_cmim w=40u l=40u         $ same as xcbp
xrbn mbn outn avss rsil w=0.5u l=20u     $ same as xrbp

* outer miller, across the first stage too; a to outn is the inverting path
* a single miller at b left the first stage's current gain of about 11 flat in the loop above 100 MHz
xcap a map cap_cmim w=15u l=15u          $ 0.34 pF; sets the crossing, 69 deg at 54 MHz at typical
xrap map outn avss rsil w=0.5u l=20u     $ 280 ohm
xcan an man cap_cmim w=15u l=15u         $ same as xcap
xran man outp avss rsil w=0.5u l=20u     $ same as xrap
.ends skarn_comp
