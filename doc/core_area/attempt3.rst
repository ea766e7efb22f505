Core area, attempt 3: half as many buffer units (not kept)
==========================================================

The buffer was drawn with half as many unit devices (q3 with 16 units and each mirror copy with
8), in a working copy that was not committed. It was DRC clean and matched in LVS at 63,693 um2,
still above the 62,500 um2 of the floorplan, and its offset sigma on the schematic rose to
3.0 uA at tt over the sign-off's 20 fixed seeds, against 1.50 uA with the full buffer and an
expected 2.3 uA from the parts. It was not kept. Emitter resistors of rhigh in place of rppd
would have shortened the units, but the larger drop leaves the buffer's q2 0.079 V of headroom
at slow with +200 uA per pin, under the 0.12 V of the project row q2_headroom, so that drawing
was not made.
