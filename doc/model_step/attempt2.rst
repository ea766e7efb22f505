Model step error, attempt 2: the delay inside the loop
======================================================

A delay inside the loop makes the output run on past its target by the slew rate times the
delay, which is the kind of overshoot that the first model lacked. The loop was refitted as an
integrator wu, an output pole wp and a delay ahead of the integrator, in magnitude and phase
over the same ac run (1.36 ns at tt), and the loop steps at the delay divided into whole steps,
so the delayed error is always a stored one. The model bench (commit 5dea1e8 with the model of
this attempt, extracted core, level shifters and pin ties) gave a step error of 9.82 %, 9.33 %
and 5.09 % at slow, tt and fast, with the sine within 2.22, 0.33 and 0.20 %, the 2 MHz third
harmonic within 3.36, 2.36 and 5.74 dB and the bandwidth within 1.20, 0.95 and 0.69 %. The
full-scale step now follows the transistors within a few per cent, but the quarter-scale step
still rises at the full-scale slew (27.3 V/us at tt) where the transistors rise at 24.2 V/us,
and overshoots to 0.208 V against their 0.230 V. Attempt 4 keeps this loop and changes the
output stage.
