Layout
======

skarn_core
----------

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
~~~~

The drawn core measures 248.6 um by 368.5 um, 91,612 um2 (figure skarn_core.area_um2 of
``signoff run signoff/skarn_core.toml``). The width fits the 250 um by 250 um floorplan
(62,500 um2), but the height is 118.5 um over it. The common-centroid redraw added 37.0 um of
height to the folded drawing of 329.1 um, mostly because the mirror units now fill six bands in
place of five, so that every band balances q3 units against copies. The twin-net tracks and the
output stage added 2.4 um more. The attempts to reach the floorplan are recorded in "Core area,
attempt 1", "attempt 2" and "attempt 3".

Matching
~~~~~~~~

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
~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

skarn_bias
----------

skarn_bias is drawn by layout/skarn_bias.py from the kit's PCells (npn13G2, pmosHV, nmosHV, rppd,
rhigh, cmim, ptap1, ntap1 and via_stack). The block is a stack of bands, each with its own
substrate or well tap. From the bottom up it holds the delta-Vbe array, the two capacitors of
that loop, the matched resistors in two rows, the vcm buffer's resistors, two nmosHV rows, three
pmosHV rows in one NWell and the Miller capacitor of the vcm buffer.

Metal1 joins the devices, Metal2 carries the horizontal tracks on a 0.6 um pitch and Metal3 the
stubs from the device pins to the tracks. Every net that leaves its band runs on a Metal3 column
of its own to the right of the devices. The ten signal ports (vbp, vbn, vcp, vcn, vcm, hold,
holdb, en, enb and clamp) are labelled on their columns at the top edge. avss and avdd run on
TopMetal2 straps at x = -3 and -8 um on the left, fed from every tap rail.

The drawing is DRC clean with the kit's deck and matches its schematic in LVS (81 devices as
netgen counts them after merging, 12 ports), with no LU.b or wide-metal violation in
``make rules``.

.. image:: skarn_bias_layout.png
   :width: 150

The schematic follows the drawing in these places:

- xq2 is eight unit npn13G2 in parallel, because the kit draws the area of each instance with
  its own 10 % sigma whatever its Nx.
- xr1 and xr2 are 2 and 12 segments of one 10.46 um unit. The ratio is 6.00 against 6.05 for
  the single devices, which lowers vcm by 2 to 4 mV.
- xrd1 and xrd2 are eight segments of 19.01 um each, 78.3 kOhm as before.
- xrb is folded once (b = 1), at the resistance of the straight 77 um device.
- The six estimated wire loads of the bias lines are gone from skarn_bias. skarn_afe keeps its
  own loads on the same lines, which count the wiring from the bias to and across the core once.

Area
~~~~

The drawn bias measures 91 um by 289 um, 26,323 um2 (figure skarn_bias.area_um2 of
``signoff run signoff/skarn_bias.toml``). The width fits the column of at most 100 um that the
macro's floorplan leaves beside the core.

Matching
~~~~~~~~

- xq1 is the middle unit of a 3 x 3 array whose other eight units are xq2, inside a ring of
  sixteen dummy units tied to avss. xq3 stands outside the ring.
- The segments of xr1 (A) and xr2 (B) read D B B B A B B B B B B A B B B D in one row, and those
  of xrd1 (A) and xrd2 (B) read D A B B A A B B A A B B A A B B A D, with dummy segments (D) at
  the ends tied to avss.
- The vbp mirror (xmp1, xmp2, xmp3, xmp4, xmp6, xmtop and xmpbiasn) is one row of 4 um fingers,
  each device two fingers placed symmetrically about xmdetp in the middle, with a dummy at each
  end. The vbn mirror is one row of single 2 um fingers between two dummies.
- xmla and xmlb share one 8-finger device with their drains in ABBA order.
- xmsw1 and xmsw2, and the vcm buffer's input pair xmia and xmib, are placed side by side. Their
  centroid distances are only recorded.

The fingers keep the widths of the schematic's devices. A narrower finger moves the kit's hv
nmos threshold by tens of millivolts (45 mV at slow between 2 x 1 um and 1 x 2 um), which shifts
every current that the core mirrors from vbn.

Centroid distances as printed by layout/skarn_bias.py on the committed drawing:

.. list-table::
   :header-rows: 1

   * - Group
     - Pair
     - Distance (um)
     - Limit (um)
   * - npn
     - xq1-xq2
     - 0.00
     - 1
   * - r1_r2
     - xr1-xr2
     - 0.00
     - 1
   * - rd
     - xrd1-xrd2
     - 0.00
     - 1
   * - vbp
     - xmp2 to each of xmp1, xmp3, xmp4, xmp6, xmtop, xmpbiasn, xmdetp
     - 0.00
     - 1
   * - load
     - xmla-xmlb
     - 0.00
     - 1
   * - switches
     - xmsw1-xmsw2
     - 2.61
     - recorded
   * - buffer_pair
     - xmia-xmib
     - 4.59
     - recorded

Start-up kick
~~~~~~~~~~~~~

The kick node rises at the enable edge by charge sharing from kicksource, so it must stay light.
xms2, xms3 and xms4 end the upper nmosHV row and xms1 and xms5 the lower pmosHV row, and the kick
joins them through a riser beside the rows instead of a column (21 fF of wiring in all). The
first drawing ran it through a column (58 fF), and the kick then came 68 ns late.

Results on the extracted bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias's own row comes from ``signoff run signoff/skarn_bias.toml``, which ends SIGNOFF PASS.
Its bench (benches/bias.sp) drives skarn_bias alone with ideal en and enb edges, the clamp line
low, and the core's gate area on each bias line as a fixed capacitor (2.7 pF on vbp, 0.4 pF on
vcp, 0.2 pF on vcm, hold and holdb, 0.15 pF on vcn and 0.1 pF on vbn). The limit of 1 us is the
plan's row limit for the bias to settle from bias_en, whose design budget is 500 ns.

.. list-table::
   :header-rows: 1

   * - Figure (bias bench, extracted bias)
     - slow
     - tt
     - fast
     - Limit
   * - Start-up, vcm within 5 % after en (us)
     - 0.608
     - 0.395
     - 0.268
     - at most 1
   * - vcm (V)
     - 1.1598
     - 1.1600
     - 1.1586
     - none
   * - avdd current (uA)
     - 90.4
     - 132.4
     - 187.9
     - none

The channel's figures below come from ``signoff sim signoff/skarn.toml BENCH --corner CORNER``
with the extracted core and the extracted bias, against the sign-off run of commit ee35da1, in
which the bias was a schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - slow
     - tt
     - fast
     - ee35da1 (slow, tt, fast)
   * - Bias start-up (startup, us)
     - 0.708
     - 0.487
     - 0.345
     - 0.67, 0.46, 0.33
   * - Bandwidth (ac, MHz)
     - 55.0
     - 62.3
     - 74.0
     - 54.7, 61.9, 73.6
   * - vcm (ac, V)
     - 1.1613
     - 1.1622
     - 1.1617
     - 1.1635, 1.1651, 1.1654
   * - Release excursion (wake, mV)
     - 55.6
     - 40.8
     - 18.0
     - 57.0, 46.7, 23.7
   * - Settling (channel, us)
     - 1.333
     - 1.265
     - 1.220
     - 1.33, 1.26, 1.22
   * - Common-mode and buffer loop phase margin, worst (stability, deg)
     - 65.9
     - 65.2
     -
     - 62.5, 58.0
   * - Differential loop phase margin (stability, deg)
     - 60.8
     - 64.3
     -
     - 61.1, 64.5

Every row of these benches is met. vcm is 2 to 4 mV lower because of the resistor ratio of
6.00. The start-up takes 4 to 6 % longer with the drawn wiring. The input buffer's common-mode
loop gains 7 deg at typical because vcm now carries 105 fF of drawn wiring in place of the
estimated 10 fF; the same run of ee35da1 with 95 fF more on vcm gives 64.0 deg in place of
58.0 deg. The release excursion at fast falls from 23.7 to 18.0 mV. It does not come from the
changed schematic (24.1 mV with the new schematic and the old netlists) nor from the drawn bias
lines (22.8 mV with their capacitance added as loads to the old netlists). It comes from the
drawn wiring of the vcm buffer's inner nodes, pgate alone carrying 134 fF: the same loads on the
schematic give 19.9 mV. The stability bench keeps its schematic copy of the core, and ran at slow
and typical only.

skarn_pintie
------------

skarn_pintie is drawn by layout/skarn_pintie.py from the kit's PCells (sg13_hv_nmos and
sg13_hv_pmos, rhigh, cap_cmim). The ties of inp on the left and of inn on the right are mirror
images about a vertical axis, so each pin sees the same devices, neighbours and wiring. The
bottom row holds, from the axis outwards, one half of the equalizer xmeq, the pin tie (xmtp,
xmtn), the off switch (xmop, xmon) and the gate capacitor (xccp, xccn), above a substrate tie
that runs the full width. The gate resistors (xrgp, xrgn) stand at the outer edges. The
equalizer's timer is placed on the axis: the timer capacitor xctimer between xrtimer on the left
and xreqg on the right, and the inverter (xmeqn, xmeqp) above it with a substrate tie of its
own and an NWell on holdb.

xmeq is drawn as two devices of eight 5 um fingers, one on each side of the axis. Each half has
its sources on its own side's pin and its drains on the other pin, so each pin owns nine of the
eighteen diffusion strips, and LVS merges the halves into the schematic's one device of 80 um.
The rhigh resistors are folded, the gate resistors into six stripes (l = 24.4 um, b = 5) and
the two 1 MOhm resistors into sixteen (l = 22.36 um, b = 15). The schematic carries the same l
and b, which the kit's model turns into effective lengths within 0.2 % of the straight 150 um
and 368 um. The schematic's estimated wire loads on gatep, gaten and eqgate are removed, since
the extracted netlist holds the drawn wiring.

Metal1 joins the devices, Metal2 carries the horizontal tracks on a 0.6 um pitch and Metal3 the
vertical ties and trunks. Each pin has its own track below the device row. The drains of each
equalizer half cross to the other side between the device row and the resistors, on two tracks
with the eqgate track between them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - inp
     - Metal3
     - bottom edge, 0.75 um left of the axis
   * - inn
     - Metal3
     - bottom edge, 0.75 um right of the axis
   * - holdb
     - Metal3
     - top edge, 1.0 um left of the axis
   * - avss
     - Metal2
     - substrate tie rail along the bottom edge

The drawing is DRC clean with the kit's deck and matches its schematic in LVS (14 devices and 4
ports), with no LU.b or wide-metal violation in ``make rules``. The picture below is written by
``make picture`` through layout/picture.py.

.. image:: skarn_pintie_layout.png
   :width: 300

Area
~~~~

The pin ties measure 56.2 um by 41.7 um, 2,342 um2 (figure skarn_pintie.area_um2 of ``signoff
run signoff/skarn_pintie.toml``). They fit beside the input pins in the column of at most 100 um
that the floorplan of the plan (section "Macro") leaves beside the core.

Matching and twin nets
~~~~~~~~~~~~~~~~~~~~~~

Every pair of the two pins is mirrored about the axis, so its centroid distance is twice its
distance from the axis and is only recorded. As printed by layout/skarn_pintie.py:

.. list-table::
   :header-rows: 1

   * - Group
     - Pair
     - Distance (um)
   * - ties
     - p-n
     - 23.62
   * - gate_resistors
     - p-n
     - 47.90
   * - gate_caps
     - p-n
     - 46.50
   * - offs
     - p-n
     - 33.18
   * - equalizer
     - p-n
     - 8.14

Wiring capacitance of the twins in the netlist that ``signoff run signoff/skarn_pintie.toml``
extracts, summed as ``make twins`` sums the core's:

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
     - 19.06
     - 19.59
     - -2.76
   * - gatep
     - gaten
     - total
     - 10.54
     - 10.53
     - +0.08
   * - inp:eqgate
     - inn:eqgate
     - coupling
     - 3.16
     - 3.30
     - -4.20

The pins differ by 0.53 fF, within the 3 % that the twins must hold. The difference comes from
the crossing of the equalizer's drains, where the inn track lies 1.2 um higher than the inp
track and its ties are longer. Against the 84 fF of each pin in the core and the source's 2 pF
it is negligible, and the eqgate coupling that switches at the release differs by 0.14 fF.

Results
~~~~~~~

The configuration's own row is the highest pin voltage of the pin ties alone (benches/pintie.sp)
with holdb low, as with avdd absent, while 200 uA rises in 50 ns into each pin through the
source's 50 kOhm and 2 pF. With avdd absent the pin is the collector of the input buffer's q2,
whose emitter sits near avss, so the pin must stay under the 1.5 V that any npn13G2 may see.
The bench also prints the current that the running pin ties draw from each pin held at vcm
(1.16 V) with holdb at avdd. Figures of ``signoff run signoff/skarn_pintie.toml`` on the
extracted pin ties:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - Limit
   * - Highest pin voltage, held (V)
     - 1.174
     - 1.053
     - 0.902
     - at most 1.5
   * - Pin current when running (uA)
     - 1.64
     - 2.38
     - 3.79
     - none

With the extracted pin ties in skarn_afe (``signoff sim signoff/skarn.toml BENCH --corner
CORNER``, extracted core and pin ties), the rows that the pin ties bear on are:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Extracted pin ties
     - Schematic pin ties, ee35da1
     - Limit
   * - release_excursion, +400 / -400 uA (mV)
     - slow
     - 51.5 / 57.0
     - 57.0 (worst)
     - at most 80
   * - release_excursion, +400 / -400 uA (mV)
     - tt
     - 41.8 / 46.7
     - 46.7 (worst)
     - at most 80
   * - powerup_vce (V)
     - slow
     - 1.184
     - 1.162
     - at most 1.5
   * - off_pin (mV)
     - tt
     - 28.4
     - 28.4
     - at most 50

The power-up case rises by 22 mV because the drawn gate nodes carry more capacitance to quiet
nodes than the 3 fF that the schematic estimated (7.2 fF to avss and 0.8 fF to holdb, which is
low while avdd is absent), so the tie's gate follows a fast pin more slowly. The pins reach
1.193 V in that run. With the pin ties simulated as their schematic, which now carries no wire
loads, the same bench gives 1.135 V.

skarn_ls
--------

skarn_ls is drawn by layout/skarn_ls.py from the kit's PCells: the input inverter in sg13_lv
devices on dvdd, the latch and its output drivers in sg13_hv devices on avdd, and the two
cap_cmim power-up capacitors. The latch's two halves are mirrored about a vertical axis, the set
side (nset, outb) on the left and the reset side (nreset, out) on the right. From the bottom up
the cell holds the input inverter in its own NWell with its dvdd tap, the vss strap, the NMOS
row, six Metal2 tracks, the PMOS row turned over so that its gates face the tracks, and the avdd
strap. From the axis outwards each half holds the latch pull-down and pull-up, the first driver
inverter and the output inverter, with the capacitors at the two ends. The keeper sits on the
axis between the pull-downs. The input and its complement rise on Metal3 at equal distances
either side of the axis.

Every device has a twin of the same size at the mirrored place, except the pull-ups (xmp1 at
1 um and xmp2 at 0.5 um, in the same column) and the keeper, and these sizes with the
capacitors' bottom plates (xcup on avdd, xcdown on vss) are what tilts the latch at power-up.
Each latch node has its track on its own half and crosses to the other half's pull-up gate on
a track above (nset on the fifth track, nreset on the sixth), which is the one place where the
wiring of the halves differs. In the extracted netlist nset carries 8.61 fF of wiring and
nreset 8.21 fF, 2.02 fF of it between the two. The difference of 0.4 fF, 2 % of one power-up
capacitor, is mostly xmp1's longer drain strip over its well, so it comes from the sizes too.

The standard cells and every NMOS tap the one p substrate, so the cell has a single ground,
vss, for the inverter and the latch. skarn_afe ties it to avss, and keeps dvss as a port of the
same net so that the macro can give the chip two pins of it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - in
     - Metal2
     - left
   * - out
     - Metal2
     - right
   * - outb
     - Metal2
     - left
   * - dvdd, vss, avdd
     - Metal2 rails
     - left, across the cell

The drawing is DRC clean with the kit's deck and matches its schematic in LVS (17 devices and 6
ports) in ``signoff run signoff/skarn_ls.toml``. It measures 39.26 um by 21.02 um, 825 um2
(figure skarn_ls.area_um2).

.. image:: skarn_ls_layout.png
   :width: 300

The halves are mirrored rather than interleaved, because the latch is tilted on purpose and its
pull-downs overpower the pull-ups by far. The centroid distances printed by
layout/skarn_ls.py are therefore only recorded:

.. list-table::
   :header-rows: 1

   * - Group
     - Pair
     - Distance (um)
   * - latch_nmos
     - nset-nreset
     - 7.13
   * - latch_pmos
     - nset-nreset
     - 7.28
   * - capacitors
     - nset-nreset
     - 31.70

Results on the extracted level shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level_shift bench runs both level shifters of skarn_afe alone, each loaded with the gates
of its lines in skarn_bias and skarn_core, the core's wiring of clamp and clampb, and the 10 fF
line estimate of skarn_afe. Both supplies ramp together from zero in 50 ns with in low, in rises
at 0.5 us and falls at 1 us. The figures below come from ``signoff run
signoff/skarn_ls.toml`` on the extracted netlist. The delays are the longer of the two
instances, from in at dvdd/2 to out or outb at avdd/2, and the current is the larger of the two
instances in the high and the low state.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - Limit
   * - avdd current in either state (nA)
     - 0.114
     - 0.121
     - 0.862
     - at most 25
   * - delay, in rising (ns)
     - 4.03
     - 2.61
     - 2.28
     - none
   * - delay, in falling (ns)
     - 2.62
     - 1.89
     - 1.63
     - none
   * - en after power-up with in low (V)
     - 0.000
     - 0.000
     - 0.000
     - none

The row's limit gives each of the two level shifters a twentieth of the 0.5 uA power-down
budget at fast that the architecture sets, and so holds the plan's "zero static current" to a
figure. The delays are a few percent of the 50 ns clock period, so the three control lines still
change within one cycle of the sequencer's edge, as the wake timing assumes.

Outside CI, the ls_avdd_first bench of benches/outside_ci.toml ramps avdd alone, with dvdd and
in held at zero, on the same loads (``signoff sim benches/outside_ci.toml ls_avdd_first --corner
CORNER --at ramp=50n``, and ``ramp=10u``, extracted level shifter). Both level shifters came up
with out low and outb at avdd at the three corners with either ramp. The highest out during a
ramp was 0.36 V, on en at slow with the 50 ns ramp.
