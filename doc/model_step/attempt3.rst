Model step error, attempt 3: a soft output stage (not kept)
===========================================================

The transistors' quarter-scale step slews more slowly than their full-scale step (24.2 against
27.1 V/us at tt, 15.2 against 15.7 V/us at slow), because the pair of the first gain stage,
whose tail charges the inner Miller capacitors, steers fully only for the larger step. Three
forms that soften the output stage were run on the same transistor records as attempt 2, in
working copies that were not committed:

- the cubic moved from the loop's error to the output stage's drive u - vod and fitted at
  1 MHz: step error 4.9 % at tt and 4.5 % at slow, but the 2 MHz third harmonic missed by
  12.2 dB at tt and 8.0 dB at slow against 6 dB allowed;
- a soft knee on the slew, linear up to a share of the slew and exponential above it, with
  the share from 0.4 to 1.0 and the windup from 0.3 to 0.5 V: best quarter step 4.9 % at tt
  (share 0.4), with the full-scale step then 16 to 20 % off;
- the pair's tanh charging the integrator, rate = slew tanh(wu e / slew), which gives the
  quarter step's 24.5 V/us: step error 16.6 % at tt, and a 1 MHz third harmonic of -81 dB
  against the transistors' -97.6 dB.

The third form came nearest the quarter step's slope but added far too much distortion,
because there the tanh sat ahead of the loop's integrator, where only one integrator's gain
cuts it. The transistors are linear at 1 MHz because the core's nested Miller loop (the outer
capacitor from node a, the inner from node b) has the pair inside its inner loop, whose gain
cuts the pair's distortion much further. Attempt 4 puts the tanh there.
