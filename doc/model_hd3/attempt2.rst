Model HD3 error, attempt 2: the cubic on the output stage's drive (not kept)
===========================================================================

A cubic on the output stage's drive u - vod, fitted at 1 MHz in the same way, is cut by one
integrator's gain less than the error's cubic and so should rise more slowly with frequency. On
the transistor records of commit 5dea1e8 it did not: with its knee set below the drive at 2 MHz
the harmonic rose 28 dB at tt, and the 2 MHz figure missed by 12.2 dB at tt and 8.0 dB at slow.
It was not kept (the step error of this form is in the model step error's attempt 3).
