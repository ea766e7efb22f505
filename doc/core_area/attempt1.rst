Core area, attempt 1: the first drawing
=======================================

The first drawing of skarn_core placed the input buffer's unit npn13G2 with their emitter
resistors in rows of the core's full width, not yet folded. The drawn core measured 246 um by
507 um, 124,800 um2, against the 62,500 um2 of the floorplan, with zero DRC errors and an LVS
match (``signoff run signoff/skarn_core.toml`` at commit da583c1). The height came from the
buffer's rows.
