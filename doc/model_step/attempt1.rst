Model step error, attempt 1: the delay ahead of two closed-loop poles
=====================================================================

The first model with a delay kept the two closed-loop poles fitted to the magnitude of the ac
run and put the excess phase that they leave, 1.26 ns at tt, as a pure delay on the input. The
cubic sat on the loop's error, fitted to the third harmonic of the full-scale 1 MHz sine, the
output slewed at the full-scale step's rate (27.3 V/us at tt, a hard clip) and the windup was
fitted to the full-scale overshoot. The model bench at tt (working copy before commit 23a0377,
extracted core) gave 9.99 % for the +100 uA step and 9.90 % for -100 uA, against 3 % allowed,
while the 5 MHz sine came within 0.35 % and the 2 MHz third harmonic within 2.45 dB. The
transistors' quarter-scale step overshoots by 15 % (0.230 V against 0.199 V) and the model's by
3.8 %. With the cubic's sign reversed (an expanding error stage) the step error was 10.2 %, and
the third harmonic's phase against the fundamental moved 150 degrees from the transistors'
(37 degrees with the compressing sign), so the compressing sign was kept.
