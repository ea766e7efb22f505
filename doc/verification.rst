Verification runs outside CI
============================

These runs are too long for CI or stand apart from the corners of the specification. They use
the configuration benches/outside_ci.toml, which adds the crossing corners to signoff/skarn.toml,
and were made once on this machine, from the schematic unless the table says otherwise. The commands are the Makefile targets
``crossings`` and ``supplies``, which run ``signoff sim benches/outside_ci.toml BENCH --corner
CORNER`` for each case. The supply-order runs were made before the matched input buffer and
the drawn core's resistor folds replaced the first buffer (commit 22a8d60 with the wire loads
of three core files already removed); the crossings ran on the matched buffer (commit da583c1).

Crossings of the corners
------------------------

Each crossing takes the transistor corner named first, with the passives, temperature and
supply given.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, passives, HBT
     - Supply, temperature
     - Bandwidth (MHz)
     - Bias start-up (us)
     - vcm (V)
   * - slow_hot
     - ss, wcs, wcs
     - 2.375 V, 105 C
     - 44.8
     - 0.523
     - 1.171
   * - fast_cold
     - ff, bcs, bcs
     - 2.625 V, -40 C
     - 77.7
     - 0.427
     - 1.160
   * - fast_low
     - ff, bcs, bcs
     - 2.375 V, 105 C
     - 68.5
     - 0.345
     - 1.163
   * - fast_wcs
     - ff, wcs, bcs
     - 2.625 V, 105 C
     - 43.4
     - 0.413
     - 1.159
   * - slow_bcs
     - ss, bcs, wcs
     - 2.375 V, -40 C
     - 80.2
     - 0.535
     - 1.168

Peaking stayed below 0.02 dB at every crossing. The channel bench ran at the two crossings
that carry the largest Rf:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transimpedance (kOhm)
     - Settling (us)
     - READY (us)
     - Highest Vce (V)
     - Power (mW)
   * - fast_wcs
     - 2.212
     - 1.233
     - 1.520
     - 1.174
     - 5.04
   * - slow_hot
     - 2.211
     - 1.237
     - 1.520
     - 1.055
     - 4.42

Every row of the specification holds at these crossings, with 28 Ohm left to the 2.24 kOhm
limit of the transimpedance. The bandwidth margin is thinnest where wcs passives meet 105 C
(43.4 MHz), which is the margin that the extracted wiring must not spend.

The other three channel runs, and the ac bench again at the two Rf crossings, were made later
on the extracted core (the folded layout of the commit that adds them, with the benches of
signoff/skarn.toml simulating the drawn core):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transimpedance (kOhm)
     - Settling (us)
     - READY (us)
     - Highest Vce (V)
     - Power (mW)
   * - fast_cold
     - 1.787
     - 1.254
     - 1.520
     - 1.302
     - 3.81
   * - fast_low
     - 1.821
     - 1.215
     - 1.520
     - 1.039
     - 5.44
   * - slow_bcs
     - 1.787
     - 1.271
     - 1.520
     - 1.121
     - 3.39

The transimpedance holds the 1.76 kOhm limit with 27 Ohm to spare where bcs passives meet
-40 C. The row that binds the transimpedance to 1.94 to 2.06 kOhm applies to the typical
corner only and is printed as missed at the crossings. On the extracted core the bandwidth is
45.5 MHz at fast_wcs and 47.0 MHz at slow_hot, above the schematic's figures. The netlists
show one cause: the drawn drain junctions of the NMOS copies xm4p and xm4n on a and an are
3.0 um2 each against the schematic's estimate of 4.8 um2. Other causes were not looked for.

Supply order and power-up with pin current
------------------------------------------

The supply_order bench powers skarn_channel up with the supplies in either order, holds reset
until both are up, raises en and later drops it. Every run had +200 uA flowing into each pin
from the start, the hardest case for the input buffer (the row powerup_vce sets these pin
currents, and signoff applied them to each run of the bench). The figures are the highest
level of the level-shifted bias enable before en, the lowest level of the level-shifted clamp
line in the 0.2 us before en, the analog supply current in that window, and the highest
npn13G2 Vce of the whole run.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Bias enable before en (V)
     - Clamp before en (V)
     - avdd current before en (uA)
     - Highest pin (V)
     - Highest Vce (V)
   * - avdd first, 50 ns
     - slow
     - 0.25
     - 2.38
     - 0.006
     - 1.17
     - 1.250 (gain1 q11, wake)
   * - avdd first, 50 ns
     - fast
     - 0.18
     - 2.62
     - 0.024
     - 0.91
     - 1.230 (gain1 q11, wake)
   * - dvdd first, 50 ns
     - slow, extracted core
     - 0.23
     - 2.38
     - 0.007
     - 1.04
     - 1.184
   * - dvdd first, 50 ns
     - fast
     - 0.17
     - 2.62
     - 0.030
     - 0.81
     - 1.230 (gain1 q11, wake)
   * - avdd first, 10 us
     - slow
     - 0.19
     - 2.38
     - 0.001
     - 1.05
     - 1.250 (gain1 q11, wake)
   * - avdd first, 10 us
     - fast
     - 0.08
     - 2.62
     - 0.015
     - 0.81
     - 1.230 (gain1 q11, wake)
   * - dvdd first, 10 us
     - typical
     - 0.14
     - 2.50
     - 0.006
     - 0.94
     - 1.286 (gain1 q11, wake)
   * - dvdd first, 10 us
     - slow
     - 0.18
     - 2.38
     - 0.005
     - 1.05
     - 1.250 (gain1 q11, wake)
   * - dvdd first, 10 us
     - fast
     - 0.08
     - 2.62
     - 0.020
     - 0.81
     - 1.230 (gain1 q11, wake)
   * - both together, 50 ns
     - typical
     - 0.22
     - 2.50
     - 0.009
     - 1.05
     - 1.286 (gain1 q11, wake)
   * - both together, 50 ns
     - fast
     - 0.18
     - 2.62
     - 0.027
     - 0.91
     - 1.230 (gain1 q11, wake)

In every finished run the channel stayed off until en, with the clamp asserted, and READY came
1.52 us after en. The highest Vce lies in the wake, not in the power-up. The run with dvdd first
and 50 ns ramps at slow stopped on the schematic in ngspice with "timestep too small" at 27 ns
on node ready, while the sequencer was in reset during the dvdd ramp. It was made again later
on the extracted core, as the benches now simulate it, and finished with the figures in its
row. The slow case with both supplies together is the project row powerup_vce, which runs in
CI on the current design.

Open-loop amplifier and supply rejection
----------------------------------------

The runs of ``make coa`` are recorded with their commands and figures in the datasheet, in its
sections "Comparison with the published COA" and "Supply rejection".
