Model step error, attempt 4: the pair's tanh inside the inner loop
==================================================================

In the model the integrator u stands for node a and u - vod drives the output stage, so the
output's rate is the current of the first gain stage's pair into the inner Miller capacitors.
Attempt 4 makes that rate slew tanh(wp (u - vod) / slew), the law of a bipolar pair whose tail
sets the slew, in place of the hard clip. Inside the inner loop the tanh adds little distortion
(-119 dB of third harmonic at 1 MHz at tt with the error's cubic at zero), while it steers
softly on a step, so the quarter-scale step rises more slowly than the full-scale one, as the
transistors do. The parameters are fitted as in attempt 2, the cubic on the error to the 1 MHz
third harmonic and the windup to the full-scale overshoot.

On the transistor records of the model bench at commit 5dea1e8 the step error is 6.82 %,
4.75 % and 3.36 % at slow, tt and fast (attempt 2: 9.82, 9.33 and 5.09 %), the 5 MHz sine
within 1.47, 0.21 and 0.20 %, the 2 MHz third harmonic within 2.02, 2.81 and 5.87 dB and the
bandwidth within 1.20, 0.95 and 0.69 %. This model is the one kept. Two causes of the remaining
error were seen. The error's cubic, which the 1 MHz harmonic needs, also compresses the quarter
step's drive (e = 0.2 V), so node a winds up less and the overshoot comes out 0.219 V against
the transistors' 0.230 V at tt; with the cubic at zero the step error is 3.29 % at tt and
4.28 % at slow, but the third harmonic is then 22 dB low. At slow the transistors' full-scale
step also stalls near -1 V, where the output stage meets its swing at 2.375 V, which no part of
the model holds and which the windup fit then absorbs. A cubic that sits where the transistors'
distortion arises, in the input buffer's class-AB copies ahead of node a, with node a as a
state of its own, is the next model; it is not built.

In the clean-clone CI of commit 0e38135, with the bias, level shifters and pin ties extracted as
well, the step error was 7.07 %, 4.78 % and 3.54 % at slow, tt and fast, and in that of commit
f7cfd6e, whose step records ran on the KLU solver, 7.08 %, 4.79 % and 3.50 %.
