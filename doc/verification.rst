Verification runs outside CI
============================

These runs are too long for CI or stand apart from the corners of the specification. They use
the configuration benches/outside_ci.toml, which adds the crossing corners to signoff/skarn.toml,
and were made once on this machine, from the schematic unless the table says otherwise. The
commands are the Makefile targets ``crossings``, ``supplies`` and ``rejection``, which run
``signoff sim benches/outside_ci.toml BENCH --corner CORNER`` for each case. The crossings ran
on the matched buffer (commit da583c1). The supply-order runs were made at commit 669bde6, on
the extracted core of the common-centroid drawing with the pin equalizer and six settling
cycles. The last sections give the model's speed and the run time of CI.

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

Model speed
-----------

``make model-speed`` (the bench model_speed of benches/outside_ci.toml at tt) fits the model at
the corner, then runs the transistors (skarn_afe with the extracted core, bias, level shifters
and pin ties, in ngspice on one thread) and the model (in Icarus) on the same full-scale 1 MHz
sine. The transistors took 54.5 s for 2 us, 0.037 simulated us per second. The model took
0.117 s for the same 2 us, whose record lies within 0.04 % of the transistors' peak of theirs,
and 45.0 s for 2 ms of the same sine writing one point in a thousand, 44.4 us per second: 1,211
times the transistors' rate. The run was made at commit f7cfd6e with nothing else running; both
times are wall times on this machine.

CI run time
-----------

The clean-clone run of .ci/run of commit f7cfd6e on this machine (empty HOME, the 8 cores,
nothing else running) took 22 min 40 s. signoff/skarn.toml ended in SIGNOFF OPEN with the two
model rows that are out of reach, signoff/skarn_core.toml in SIGNOFF OPEN with core_area alone
open, and the configurations of the bias, level shifter and pin ties in SIGNOFF PASS. The build
(synthesis, the four layout scripts, extraction, the nodesets at three corners on three mixes of
netlists and the project's tests) took about 3 min; ``signoff run signoff/skarn.toml`` took
692 s for its rows and 452 s for its three faults, two of which rebuild the drawn bias, and the
four configurations of the drawn blocks, which run beside it, took at most 2.5 min each. The
table gives each bench's minutes per run, read from the file times of its run folders (the first
file written to the last), with every run sharing the 8 cores with the others; the
operating-point and ac benches converge about ten times faster at slow than at tt and fast,
where the operating point needs gmin stepping.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - Minutes per run, slow / tt / fast
     - Run minutes
   * - channel (skarn_channel, 1 ns step limit)
     - 3
     - 2.8 us
     - 8.97 / 9.68 / 9.05
     - 27.7
   * - offset (20 samples a corner)
     - 60
     - operating point
     - 0.13 / 0.35 / 0.32
     - 13.3
   * - model (command bench, ngspice and Icarus)
     - 3
     - ac, transfer curve, 5 transients
     - 1.64 / 4.40 / 4.25
     - 10.3
   * - stability
     - 3
     - three ac runs
     - 0.18 / 5.28 / 4.07
     - 9.5
   * - step (both signs)
     - 6
     - 3 us, 1 ns step limit
     - 0.56 / 1.01 / 0.94
     - 4.8
   * - wake (skarn_afe, both signs)
     - 6
     - about 2.7 us, 1 ns step limit
     - 0.81 / 0.86 / 0.78
     - 4.7
   * - noise
     - 3
     - noise
     - 0.17 / 1.79 / 1.73
     - 3.7
   * - logic (command bench, the model's fit and Icarus)
     - 1
     - sequencer bench
     - tt 3.30
     - 3.3
   * - thd
     - 3
     - 4 us, 2 ns step limit
     - 0.70 / 1.20 / 1.26
     - 3.2
   * - ac
     - 3
     - ac
     - 0.13 / 1.13 / 1.26
     - 2.5
   * - cm_rejection
     - 3
     - two ac runs
     - 0.08 / 1.14 / 1.18
     - 2.4
   * - flow (command bench, OpenROAD)
     - 1
     - place and route
     - tt 1.39
     - 1.4
   * - startup
     - 3
     - 2.1 us, 2 ns step limit
     - 0.45 / 0.38 / 0.45
     - 1.3
   * - power_down (skarn_afe)
     - 3
     - 4.5 us, 5 ns step limit
     - 0.19 / 0.25 / 0.21
     - 0.7
   * - powerup (skarn_afe)
     - 1
     - about 0.55 us
     - slow 0.22
     - 0.2
   * - headroom
     - 1
     - operating point
     - slow 0.04
     - 0.0

With the bias, level shifters and pin ties extracted as well the netlists are larger than with
the core alone, and the channel bench's corners now take 9.0 to 9.7 min,
over the plan's 6 min a corner; CI as a whole is within its 25 min. The large netlists are
solved with KLU, which took a third off the operating points and ac runs; the noise bench and
the model bench's transfer curve and wake keep the default solver (see the configuration and
the decks). Three other benches exceed the plan's 2 min for every other bench: model (4.40 min
at tt), stability (5.28 min) and logic (3.30 min).
