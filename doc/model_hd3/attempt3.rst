Model HD3 error, attempt 3: the pair's tanh inside the inner loop
=================================================================

The model kept for the step error (its attempt 4) adds the pair's tanh on the output stage and
refits the error's cubic at 1 MHz. On the transistor records of commit 5dea1e8 the 2 MHz
harmonic came within 2.02, 2.81 and 5.87 dB at slow, tt and fast. With the bias, level shifters
and pin ties extracted as well (clean-clone CI of commit 0e38135) the transistors' harmonic at
fast moved to -92.3 dB at 2 MHz and the model's error to 6.30 dB, over the 6 dB of the row,
with 2.10 dB at slow and 2.88 dB at tt. The transistors' rise from 1 to 2 MHz is 12 dB at fast
against 22 dB at slow: at fast a term that rises about 6 dB for each doubling, such as a static
nonlinearity of the output stage inside one integrator's loop, takes a larger share than the
error's cubic. Two terms cannot be told apart from the one fitting frequency that the row
allows, so the row stays open at fast. In the clean-clone CI of commit f7cfd6e, whose transistor
records ran on the KLU solver, the error was 2.07, 2.90 and 6.18 dB.
