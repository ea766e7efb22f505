Model HD3 error, attempt 1: a cubic on the loop's error
=======================================================

The cubic sits on the loop's error ahead of the integrator and is fitted to the transistors'
third harmonic of a full-scale 1 MHz sine. Since the error grows with frequency and the loop's
gain falls, the model's third harmonic rises by about 18 dB for each doubling of frequency. The
transistors' rises by 21.8, 15.8 and 12.1 dB from 1 to 2 MHz at slow, tt and fast (-87.4 to
-65.6, -97.6 to -81.8 and -104.6 to -92.5 dB), so one law cannot follow every corner. With the
delay ahead of two closed-loop poles (model bench at tt on the working copy before commit
23a0377) the 2 MHz harmonic came within 2.45 dB at tt; with the delay inside the loop, in the
same working copy, within 5.96 dB at fast, and at commit 5dea1e8 within 3.36, 2.36 and 5.74 dB
at slow, tt and fast. These met the 6 dB of the row, with fast at its edge.
