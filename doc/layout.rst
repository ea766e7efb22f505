skarn_core layout
=================

skarn_core is drawn by layout/skarn_core.py from the kit's PCells (npn13G2, sg13_hv_pmos and
sg13_hv_nmos, rppd and rsil resistors, cap_cmim). The two halves of the amplifier are mirrored
about a vertical axis, the p side on the left. From the bottom up the core holds the pin ties
with Rf and Cf, the input buffer's two pin rows and its six bands of unit npn13G2 with emitter
resistors, the first and second gain stages, and the output stage with the clamp. The Miller
capacitors and their resistors are placed at both sides of the gain stages.

Metal1 joins the devices, Metal2 carries the horizontal tracks on a 0.6 um pitch, Metal3 the
vertical trunks and Metal4 the bias lines. avss and avdd run on TopMetal2 straps at
x = -57, -52, 52 and 57 um. inp and inn leave at the bottom edge, outp, outn, fbp and fbn at
the top edge, and the bias and control lines at the left edge. The cap_cmim plates are
contacted on Metal5 and TopMetal1.

The drawing is DRC clean with the kit's deck and matches its schematic in LVS (420 devices and
17 ports), with no LU.b or wide-metal violation in ``make rules``.

.. image:: skarn_core_layout.png
   :width: 300

Area
----

The drawn core measures 248.6 um by 368.5 um, 91,612 um2 (figure skarn_core.area_um2 of
``signoff run signoff/skarn_core.toml``). The width fits the 250 um by 250 um floorplan
(62,500 um2), but the height is 118.5 um over it. The common-centroid redraw added 37.0 um of
height to the folded drawing of 329.1 um, mostly because the mirror units now fill six bands in
place of five, so that every band balances q3 units against copies. The twin-net tracks and the
output stage added 2.4 um more. The attempts to reach the floorplan are recorded in "Core area,
attempt 1", "attempt 2" and "attempt 3".

Matching
--------

Every matched group is placed about the axis or about its own centroid:

- q1p and q1n are cross-coupled across the axis in two rows, whose slots read n p p n n p and
  p n n p p n from the axis outwards on both sides. The pin reference q0 is on the same
  centroid, and a dummy unit ends every row.
- The q3 diodes and the q4 and q5 copies of each side share one centroid within the side, and
  the two sides are mirror images.
- The m1 units of both pins are interdigitated in one row about the axis, with the same
  neighbours on both sides and dummies at the row's ends.
- m6 and m7 of each side are one 8-finger device with its drains in ABBA order, between two
  dummies.
- m19 and m20, m22 and m23, and the two offset sources are interdigitated in one NWell row.
  The offset sources are one 12-finger device on the axis with drains in p n n p p n order,
  and the clamp pmos at the n side's end faces a dummy of its size at the p side's end.
- The two segments of each Rf are interleaved ABAB with the other Rf's, with a dummy resistor
  at each end. Cf and the Miller capacitors are mirrored about the axis.

q9 and q10 (the first gain stage's pair) and q11 and q12 (its common-mode sense and reference) are one
single-emitter unit each, so they cannot be split and cross-coupled. One emitter is used to keep
nodes a and an light. Each pair is instead placed in one row adjacent about the axis, q9 and q10
innermost with q11 and q12 beside them and a dummy diode unit outside each. Every device has
the same neighbours as its twin, so a gradient along the height cancels. A gradient across the
axis is not cancelled, and the centroid distances are only recorded.

Centroid distances as printed by layout/skarn_core.py on the committed drawing:

.. list-table::
   :header-rows: 1

   * - Group
     - Pair
     - Distance (um)
     - Limit (um)
   * - q1
     - p-n
     - 0.00
     - 1
   * - q1
     - p-q0
     - 0.00
     - 1
   * - q1
     - n-q0
     - 0.00
     - 1
   * - m1
     - p-n
     - 0.00
     - 1
   * - mirrors_p
     - q3-q4
     - 0.63
     - 2
   * - mirrors_p
     - q3-q5
     - 0.63
     - 2
   * - mirrors_n
     - q3-q4
     - 0.63
     - 2
   * - mirrors_n
     - q3-q5
     - 0.63
     - 2
   * - m6_m7_p
     - m6-m7
     - 0.00
     - 1
   * - m6_m7_n
     - m6-m7
     - 0.00
     - 1
   * - q9_q10
     - q9-q10
     - 8.00
     - recorded
   * - q11_q12
     - q11-q12
     - 23.00
     - recorded
   * - m19_m20
     - m19-m20
     - 0.00
     - 1
   * - m22_m23
     - m22-m23
     - 0.00
     - 1
   * - offset
     - mop-mon
     - 0.92
     - 1
   * - rf
     - p-n
     - 3.00
     - 3
   * - cf
     - p-n
     - 173.80
     - recorded
   * - miller_outer
     - p-n
     - 175.00
     - recorded
   * - miller_inner
     - p-n
     - 200.00
     - recorded

Twin nets
---------

The twins are mirror images except where a net crosses the axis or where the two tracks of a
twin must take different heights. The pin tracks swap heights between the two pin rows, the
outputs run between avss shields, the feedback ends run at one height beside the pins with fbp
crossing above fbn, and the bias tracks beside a, an and b, bn are placed symmetrically. Wiring capacitance of the twins from ``make twins``, on the extracted core with the
nominal netlist:

.. list-table::
   :header-rows: 1

   * - p net
     - n net
     - Sum
     - p (fF)
     - n (fF)
     - Difference (%)
   * - inp
     - inn
     - total
     - 84.25
     - 84.18
     - +0.08
   * - a
     - an
     - total
     - 42.89
     - 41.71
     - +2.80
   * - b
     - bn
     - total
     - 38.05
     - 37.55
     - +1.34
   * - ip
     - in
     - total
     - 31.89
     - 31.91
     - -0.05
   * - outp
     - outn
     - total
     - 128.82
     - 131.06
     - -1.72
   * - fbp:inp
     - fbn:inn
     - coupling
     - 6.21
     - 6.22
     - -0.19

The worst pair is a and an at 2.80 %, within the 3 % that the twins must hold.

Results on the extracted core
-----------------------------

The figures below come from ``signoff sim signoff/skarn.toml BENCH --corner CORNER`` on the
extracted core of the drawing at commit 837f0c6, with skarn_bias, skarn_ls and skarn_pintie as
schematics. Offset is the sigma of 20 mismatch samples with the fixed seeds of signoff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - slow
     - tt
     - fast
     - Limit
   * - CM to DM rejection, 10 MHz (dB)
     - cm_rejection
     - 71.4
     - 72.9
     - 74.7
     - at least 60
   * - CM to DM rejection, 50 MHz (dB)
     - cm_rejection
     - 56.5
     - 58.4
     - 60.6
     - none
   * - Bandwidth, -3 dB (MHz)
     - ac
     - 54.7
     - 61.9
     - 73.6
     - at least 40
   * - THD, 1 MHz, 400 uA peak (dB)
     - thd
     - -87.2
     - -97.5
     - -104.5
     - at most -50 (-60 at tt, stretch)
   * - Offset sigma (uA)
     - offset
     - 1.65
     - 1.97
     - 2.37
     - at most 2 (stretch)

Every row is met except the offset stretch target at fast, which is missed by 0.37 uA. The
offset figure comes from the mismatch draws of each device in the extracted netlist, not from
the placement. The centroids above remove gradients that these draws do not model.
