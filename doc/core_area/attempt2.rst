Core area, attempt 2: the buffer folded into bands (kept)
=========================================================

The buffer's unit rows were folded into five full-width bands, with the outer copies in the
side slots beside the gain stages, and the tie straps kept at 40 um or less. The drawn core
measures 248.6 um by 329.1 um, 81,811 um2, with zero DRC errors, an LVS match, no LU.b or
wide-metal violation, and the extracted core's bandwidth met at every corner (54.0 MHz at slow)
in ``signoff run signoff/skarn_core.toml`` at commit 3ca1504 and in every clean-clone run of
``.ci/run`` since. This drawing is kept. Its height is still set by the buffer's 156 unit
devices, which the offset needs (see attempt 3).

The common-centroid redraw of this arrangement, with the mirror units in six bands, measures
248.6 um by 368.5 um, 91,612 um2 (``signoff run signoff/skarn_core.toml`` at commit 837f0c6).
