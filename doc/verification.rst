Verification runs outside CI
============================

These runs are too long for CI or stand apart from the corners of the specification. They use
the configuration benches/outside_ci.toml, which adds the crossing corners to signoff/skarn.toml,
and were made once on this machine, from the schematic unless the table says otherwise. The
commands are the Makefile targets ``crossings``, ``supplies`` and ``rejection``, which run
``signoff sim benches/outside_ci.toml BENCH --corner CORNER`` for each case. The crossings ran
on the matched buffer (commit da583c1). The supply-order runs were made at commit 669bde6, on
the extracted core of the common-centroid drawing with the pin equalizer and six settling
cycles. The last section gives the run time of CI.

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

The supply_order bench powers skarn_channel up from zero with one supply first and the other
starting once the first is up (at 100 ns for 50 ns ramps, at 10.1 us for 10 us ramps). A dc
current flows in each pin from the start: +200 uA into both pins, 200 uA out of both, or none.
rst_n is held low until 0.2 us after the later supply is up, en rises 0.3 us after rst_n and
falls 1.8 us later. The clock runs from 20 ns in the 50 ns cases, through the ramps, and from
20.1 us in the 10 us cases, once the ramps are done. The figures are the highest level of the
level-shifted bias enable before en, the lowest level of the level-shifted clamp line in the
0.2 us before en, the analog supply current in that window, the highest pin voltage before en,
READY after en, and the highest npn13G2 Vce of the whole run (power-up, wake and power-down)
with its device in the extracted core. Each run is ``make supplies`` at commit 669bde6, on the
extracted core. Two cases without pin current at slow (avdd first, with either ramp) stopped
with "timestep too small" on a clock edge with the default 1 ns step limit and ran through with
``--at step_limit=0.5n`` (design failures, "Timestep failure on the clock in a power-up without
pin current"); the table gives those runs.

.. csv-table::
   :header: "Case", "Pin current (uA)", "Corner", "Bias enable before en (V)", "Clamp before en (V)", "avdd current before en (uA)", "Highest pin (V)", "READY after en (us)", "Highest Vce (V)"

   "avdd first, 50 ns", +200, slow, 0.25, 2.38, 0.006, 1.17, 1.42, 1.177 (gain1 q11)
   "avdd first, 50 ns", +200, tt, 0.22, 2.50, 0.009, 1.06, 1.42, 1.211 (gain1 q11)
   "avdd first, 50 ns", +200, fast, 0.18, 2.62, 0.023, 0.93, 1.42, 1.200 (gain1 q11)
   "avdd first, 50 ns", -200, slow, 0.25, 2.38, 0.006, -0.00, 1.42, 1.114 (gain1 q11)
   "avdd first, 50 ns", -200, tt, 0.22, 2.50, 0.009, -0.00, 1.42, 1.139 (gain1 q11)
   "avdd first, 50 ns", -200, fast, 0.18, 2.62, 0.023, -0.00, 1.42, 1.141 (gain1 q11)
   "avdd first, 50 ns", 0, slow (0.5 ns step), 0.25, 2.38, 0.006, 0.02, 1.42, 1.128 (gain1 q11)
   "avdd first, 50 ns", 0, tt, 0.22, 2.50, 0.009, 0.02, 1.42, 1.156 (gain1 q11)
   "avdd first, 50 ns", 0, fast, 0.18, 2.62, 0.023, 0.01, 1.42, 1.161 (gain1 q11)
   "dvdd first, 50 ns", +200, slow, 0.23, 2.38, 0.007, 1.04, 1.42, 1.177 (gain1 q11)
   "dvdd first, 50 ns", +200, tt, 0.21, 2.50, 0.011, 0.94, 1.42, 1.211 (gain1 q11)
   "dvdd first, 50 ns", +200, fast, 0.17, 2.62, 0.026, 0.81, 1.42, 1.200 (gain1 q11)
   "dvdd first, 50 ns", -200, slow, 0.23, 2.38, 0.007, -0.00, 1.42, 1.114 (gain1 q11)
   "dvdd first, 50 ns", -200, tt, 0.21, 2.50, 0.011, -0.00, 1.42, 1.139 (gain1 q11)
   "dvdd first, 50 ns", -200, fast, 0.17, 2.62, 0.026, -0.00, 1.42, 1.141 (gain1 q11)
   "dvdd first, 50 ns", 0, slow, 0.23, 2.38, 0.007, 0.02, 1.42, 1.128 (gain1 q11)
   "dvdd first, 50 ns", 0, tt, 0.20, 2.50, 0.011, 0.02, 1.42, 1.156 (gain1 q11)
   "dvdd first, 50 ns", 0, fast, 0.17, 2.62, 0.026, 0.01, 1.42, 1.161 (gain1 q11)
   "avdd first, 10 us", +200, slow, 0.19, 2.38, 0.003, 1.04, 1.40, 1.178 (gain1 q11)
   "avdd first, 10 us", +200, tt, 0.14, 2.50, 0.003, 0.94, 1.40, 1.211 (gain1 q11)
   "avdd first, 10 us", +200, fast, 0.08, 2.62, 0.015, 0.81, 1.40, 1.200 (gain1 q11)
   "avdd first, 10 us", -200, slow, 0.19, 2.38, 0.003, -0.00, 1.40, 1.115 (gain1 q11)
   "avdd first, 10 us", -200, tt, 0.14, 2.50, 0.003, -0.00, 1.40, 1.139 (gain1 q11)
   "avdd first, 10 us", -200, fast, 0.08, 2.62, 0.014, -0.00, 1.40, 1.141 (gain1 q11)
   "avdd first, 10 us", 0, slow (0.5 ns step), 0.19, 2.38, 0.003, 0.00, 1.40, 1.129 (gain1 q11)
   "avdd first, 10 us", 0, tt, 0.14, 2.50, 0.003, 0.00, 1.40, 1.157 (gain1 q11)
   "avdd first, 10 us", 0, fast, 0.08, 2.62, 0.014, 0.00, 1.40, 1.161 (gain1 q11)
   "dvdd first, 10 us", +200, slow, 0.18, 2.38, 0.005, 1.04, 1.40, 1.178 (gain1 q11)
   "dvdd first, 10 us", +200, tt, 0.14, 2.50, 0.006, 0.94, 1.40, 1.211 (gain1 q11)
   "dvdd first, 10 us", +200, fast, 0.08, 2.62, 0.017, 0.81, 1.40, 1.199 (gain1 q11)
   "dvdd first, 10 us", -200, slow, 0.18, 2.38, 0.005, -0.00, 1.40, 1.115 (gain1 q11)
   "dvdd first, 10 us", -200, tt, 0.14, 2.50, 0.006, -0.00, 1.40, 1.139 (gain1 q11)
   "dvdd first, 10 us", -200, fast, 0.08, 2.62, 0.018, -0.00, 1.40, 1.141 (gain1 q11)
   "dvdd first, 10 us", 0, slow, 0.18, 2.38, 0.005, 0.00, 1.40, 1.129 (gain1 q11)
   "dvdd first, 10 us", 0, tt, 0.14, 2.50, 0.006, 0.00, 1.40, 1.157 (gain1 q11)
   "dvdd first, 10 us", 0, fast, 0.08, 2.62, 0.017, 0.00, 1.40, 1.161 (gain1 q11)

In every run the channel stayed off until en, with bias_en at most 0.25 V, the level-shifted
clamp at avdd and at most 0.026 uA from avdd, and READY came 1.40 to 1.42 us after en (en
meets the clock at another phase in the 10 us cases). With +200 uA in each pin the pins rose
to at most 1.17 V (slow); with 200 uA drawn from each pin they stayed below avss. The highest
Vce of every run is q11 of the first gain stage, at most 1.211 V (tt, +200 uA per pin), under
the 1.5 V of the specification. The slow case with both supplies together and +200 uA per pin
is the project row powerup_vce, which CI runs on skarn_afe with the sequencer's reset outputs.

Open-loop amplifier and supply rejection
----------------------------------------

The runs of ``make coa`` and ``make rejection`` are recorded with their commands and figures in
the datasheet, in its sections "Comparison with the published COA" and "Supply rejection".
