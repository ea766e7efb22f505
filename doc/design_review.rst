Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and a
second review of the plan added the cases S1 and S2. After the first circuit landed, its
netlists and the plan's new parts were reviewed again (cases D1 to D9), and after the sign-off
the drawn core, the model, the logic and the run time were reviewed (cases E1 to E12) with the
revised plan (cases P1 to P5). The table keeps every
case that held, what was done about it and the run that covers it. Severity high means that a row
fails or the circuit does not work, medium that the margin is gone at a corner.

Project rows are the rows of the project's own configuration (signoff/skarn.toml). Its
benches simulate the core, bias, level shifters and pin ties as extracted from their drawings
(before those blocks were drawn, the core alone), except the stability bench, which carries its
own copy of the core's schematic with the loop probes.
Figures come from the sign-off run named in the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - With Q1 of the input buffer at 40 uA the 2 pF source puts the input node pole
       at about 107 MHz, inside the main loop, which then has no phase margin.
     - high
     - Q1 at 26 Iu (about 260 uA at typical, gm1 of 10 mS). 1.55 pF on its collector
       sets the buffer loop's crossing near 250 to 320 MHz.
     - stability bench with the 50 kOhm || 2 pF sources, buffer loops measured with the
       main loop opened for ac. Project row buffer_phase_margin (at least 45 deg) at
       every corner.
   * - R2
     - Cf of 0.6 pF at bcs and the PMOS mirror pole give 34 to 46 deg and up to 2.4 dB
       of peaking at fast.
     - high
     - Cf is 1.0 pF. The core uses nested Miller compensation (b to the outputs and a to
       the opposite outputs); a single Miller network at b was unstable.
     - loop_phase_margin at every corner; project row peaking (at most 1 dB) from the
       ac bench.
   * - R3
     - The class-AB drive scales with the bias and clips the full-scale steps and the
       1 MHz sine at slow.
     - high
     - Class-AB bias 9 Iu with FVF drive, output stage scaled with it.
     - thd and channel at slow (+-400 uA steps, rm_kohm). Peak drive is measured in a
       transient, since a dc sweep stops in ngspice when an output npn13G2 saturates:
       project row peak_drive from the step bench at +-800 uA, every corner.
   * - R4
     - The sequencer's flops have no state at an operating point, so ac and noise on
       skarn_channel are not reproducible.
     - high
     - skarn_afe with its control inputs as ports; only the transients use skarn_channel.
     - ac, noise, thd, stability, startup and offset run on skarn_afe; ac and noise print
       iavdd_ma, which shows the bias on.
   * - R5
     - In off, an npn13G2 that feeds a PMOS diode has its collector pulled near avdd by
       leakage, with Vce of 1.9 to 2.5 V.
     - high
     - Switches in the core hold those collectors and b, bn at avss and open the mirror
       sources. They are released by the hold from skarn_bias.
     - vce_max (channel, wake-up and power-down included); project row off_vce from the
       power_down bench.
   * - R6
     - In off a common-mode input current meets only the 50 kOhm source and drives the
       pins to -0.6 V or reverses Vbe.
     - high
     - Each pin is tied to avss in off by an sg13_hv NMOS (12 um, 4 fingers).
     - power_down bench at +200/-200, +200/+200 and -200/-200 uA per pin; project row
       off_pin (pins within 50 mV).
   * - R7
     - vcm of 0.46 avdd leaves the slow corner's lowest output too close to the output
       stage's room.
     - medium
     - vcm is a buffered Vbe plus PTAT reference of 1.16 V in skarn_bias.
     - project row vcm (1.135 to 1.185 V) from the ac bench; thd and channel at slow.
   * - R8
     - A perimeter tie ring leaves N+ devices up to 100 um from a tie.
     - high
     - Tie straps between device rows, at most 40 um apart.
     - the project's LU.b measurement (make rules) on the drawn core: every N+ region
       within 11.1 um of a tie.
   * - R9
     - The crossings of the corners put Rf within 0.5 % of the transimpedance limit.
     - medium
     - Rf drawn at 1.99 kOhm.
     - channel bench at the five crossings (verification runs outside CI): 1.787 to
       2.212 kOhm against 1.76 to 2.24 kOhm.
   * - R10
     - With avdd up and dvdd absent, a zero-current level shifter has no state.
     - medium
     - skarn_ls is a tilted latch that powers up with its output low.
     - skarn_ls was run alone with each supply order at the three corners, and the
       supply_order bench runs the channel with each order and both ramps (verification
       runs outside CI). One of those runs gives no figure and is on the pending list.
   * - R11
     - An NMOS cascode gate at 1.9 V lifts the npn13G2 below it near 1.4 V at fast.
     - medium
     - vcn is 1.31 V at typical and 1.44 V at fast.
     - vce_max at the fast corner.
   * - R12
     - The plan said that clamp and ready change before the bias at off entry.
     - low
     - All three outputs change on one edge; the clamp acts in nanoseconds.
     - channel bench, en falling edge, inside vce_max.
   * - S1
     - READY can rise before the output has settled, and nothing compares the two, in
       particular for a wake at full scale.
     - high
     - A project row requires READY no earlier than 1 % settling.
     - wake bench at +-400 uA differential and channel bench at 200 uA, project rows
       ready_after_settle at every corner.
   * - S2
     - Pin ties and collector pull-downs released on bias_en let Q1's collector and other
       collectors rise before the bias is up.
     - high
     - skarn_bias makes a hold that is released once vcm passes about 0.85 V; the core's
       switches and the pin ties follow it.
     - vce_max in the wake bench at both polarities of 400 uA.
   * - D1
     - While clamped, the running COA drove the clamp (0.31 V across it at slow with -200 uA
       per pin), the output swung 0.6 V at release, and the slow wakes at +-400 uA stopped
       in ngspice.
     - high
     - The core's hold is the NOR of the bias detector and the clamp line in skarn_bias, so
       drive, pin ties and clamp release on the clamp's one counted edge. SETTLE_CYCLES is 8,
       set from the slow wake at full scale.
     - wake bench at +400 and -400 uA at every corner: wake_vce, ready_after_settle_full_scale
       and the project row clamped_output (at most 50 mV). At the release the pushed pin's
       q2 saturates for some 80 ns at slow, with the shared pin reference pulled down by the
       other pin's saturated q1; the extracted core rides through it, and the schematic
       stops in ngspice there (see the design failures).
   * - D2
     - At power-down the clamp closed in nanoseconds while vbp took some 20 ns to rise, so
       it fought the COA again at full scale.
     - medium
     - The clamp line asserts the core's hold on the same edge.
     - wake bench, en falling at 2.8 us with +-400 uA: project row powerdown_clamped_output
       (at most 50 mV from 100 ns after the edge) and wake_vce over the whole run.
   * - D3
     - Each npn13G2 instance draws its area with 10 % sigma whatever its Nx, which gave the
       first cut's 39.5 uA of offset sigma.
     - medium (stretch row)
     - The buffer mirror and the pin reference are built of repeated unit instances with
       emitter resistors, and the PMOS copies are long.
     - offset row at tt (20 samples) and the stretch project row offset_sigma_corners at slow
       and fast.
   * - D4
     - Emitter degeneration cuts q2's Vce at slow, and q2 saturates in overload.
     - medium
     - The degeneration is chosen with q2's headroom in view.
     - project row q2_headroom (headroom bench at +200 uA per pin) and the step bench's
       overload rows overload_vce, overload_recovery and peak_drive at every corner.
   * - D5
     - With 200 uA in each pin before avdd is up, the pin rode up through q2 and the output
       junctions, and q2 reached 1.56 V at slow.
     - high
     - skarn_pintie ties each pin with an NMOS whose gate is pulled up from the pin itself and
       held off by the running bias, with 40 fF from pin to gate so that it follows a 50 ns
       ramp.
     - supply_order bench with both supplies up in 50 ns and +200 uA per pin: project row
       powerup_vce at slow; the typical and fast runs are recorded in the verification runs.
   * - D6
     - A full-scale step slewed at 26 V/us and overshot by about 40 %, because the inner
       Miller capacitors and node a wound up.
     - medium
     - Anti-parallel npn13G2 diodes across a and an stop the windup near 0.8 V. The model
       takes the slew as a clipped current into the output's integrator, inside the loop,
       with the first integrator's lead over the output bounded by a windup fitted to the
       transistors' overshoot; a clip on the first integrator's input alone overshot 0.7 %
       against the transistors' 23.9 % at slow.
     - step bench: slew_v_per_us and overshoot_pct at every corner, at both signs; model
       bench: the model's step against the transistors' at every corner. The slew and the
       windup are taken from the transistors' step, so the model's full-scale step matches it
       by construction; steps of 4, 100 and 200 uA, not fitted, are in the design failures.
   * - D7
     - Extracted npn13G2 carry the kit's default self-heating, and the extracted netlist is
       flat, so the schematic's nodesets miss its inner nodes.
     - low
     - The benches take the core as Magic's netlist with selft=0 added to every npn13G2, as in
       the schematic; the nodesets come from the startup bench run on that netlist and the Vce
       probe lists are walked on it, so both carry the flat names.
     - every bench but stability on the extracted core at every corner in the sign-off run;
       the ac bench at typical with Magic's netlist as extracted (selft=1) gave 61.03 MHz
       against 61.04 MHz with selft=0.
   * - D8
     - Split into drawn segments, Rf gains two contact ends a segment.
     - medium
     - Rf is drawn as two segments a side whose lengths are recomputed for the ends.
     - transimpedance rows of the channel bench at every corner, and the crossing runs.
   * - D9
     - A tie strap every 40 um leaves 19.5 um to the farthest N+ only if the edge rows also
       have a strap.
     - medium
     - Substrate-tie straps along both edge rows as well as between the device rows.
     - the project's LU.b measurement (make rules) and the kit's DRC on the drawn core.

   * - E1
     - The input devices q1p and q1n lay 59.2 um apart, each side's units on its own half with
       no dummies, and m1p and m1n 41 um apart, where the specification asks for
       common-centroid input devices.
     - high
     - q1 and the pin reference q0 cross-coupled in two rows with a dummy unit at each row
       end, m1 interdigitated in one row about the axis.
     - centroid print of layout/skarn_core.py at commit 837f0c6 (layout document, section
       "Matching"): q1 p to n, p to q0 and n to q0 0.00 um, m1 0.00 um. Offset sigma on the
       extracted core, 20 samples: 1.65, 1.97 and 2.37 uA at slow, tt and fast.
   * - E2
     - m6 and m7 were two devices 6.5 um apart with a 40 um switch beside m7n only, and q3's
       centroid lay 12 to 14 um from its copies'.
     - medium
     - m6 and m7 of each side one ABBA device between dummies, q3 on the centroid of q4 and
       q5 in six bands, the hold switch split into one device a side.
     - the same print: q3 to q4 and to q5 0.63 um, m6 to m7 0.00 um on both sides.
   * - E3
     - outp and outn ran side by side for 245 um (58 fF between them, 19 against 30 fF to the
       supplies), and fbp and fbn lay at unequal distances from their input tracks.
     - low
     - Twin nets drawn as mirror images with the same neighbours, the outputs between avss
       shields.
     - ``make twins`` on the extracted core: every pair within 3 %, worst a/an at 2.80 %.
       Project row cm_to_dm_rejection (at least 60 dB at 10 MHz): 71.4, 72.9 and 74.7 dB
       at slow, tt and fast (cm_rejection bench, extracted core, at commit 837f0c6 and again
       in the clean-clone CI of commit ee35da1).
   * - E4
     - At the clamp release of a +-400 uA wake the output first went the wrong way, +0.825 V
       before -0.867 V at slow.
     - medium
     - Cause recorded in the design failures ("Wrong-sign swing at the clamp release"): the
       pins drift apart while the output stage comes up. skarn_pintie shorts the pins for
       some 140 ns after the release; SETTLE_CYCLES 6.
     - project row release_excursion (at most 80 mV, both signs, every corner): 57.0, 46.7
       and 23.7 mV at slow, tt and fast, worst sign -400 uA (clean-clone CI of commit
       ee35da1, extracted common-centroid core); 57.3, 47.6 and 24.6 mV on the folded
       drawing at commit 0a01927. READY 1.42 us after en at every corner.
   * - E5
     - The model fits the ac magnitude only and leads the transistors by 1.78, 1.25 and
       0.97 ns at slow, tt and fast.
     - high
     - A delay from the same ac run's phase, with comparisons on inputs that no fit uses.
     - The loop's delay fitted inside the loop with wu and wp, in magnitude and phase over the
       ac run (1.98, 1.39 and 1.05 ns at slow, tt and fast), and the output stage as the
       pair's tanh. Clean-clone CI of commit f7cfd6e: bandwidth within 1.26, 0.97 and 0.66 %
       (the fit's residual); 5 MHz sine within 1.51, 0.24 and 0.23 % (model_sine_error, at
       most 3 %); +-100 uA steps within 7.08, 4.79 and 3.50 % (model_step_error, at most 3 %,
       out of reach after four recorded attempts and listed in signoff/pending).
   * - E6
     - The model's static cubic predicts a THD 22 to 32 dB better than the transistors'.
     - medium
     - The third-order term inside the loop, fitted at 1 MHz and compared at 2 MHz.
     - A cubic on the loop's error, fitted to the transistors' third harmonic at 1 MHz; the
       model's THD is now the transistors' (-87.3, -97.4 and -104.3 dB). The same CI: the
       2 MHz third harmonic within 2.07 and 2.90 dB at slow and tt and 6.18 dB at fast
       (model_hd3_error, at most 6 dB; fast out of reach after three recorded attempts and
       listed in signoff/pending).
   * - E7
     - The benches simulate Yosys's gate netlist (63 cells), not the flow's routed one (88
       cells with 21 hold buffers).
     - medium
     - The routed netlist in every bench.
     - not built yet; listed in signoff/pending (routed_gates).
   * - E8
     - The routed sequencer's DRC is the flow's minimal deck, without via enclosure rules.
     - medium
     - The macro's DRC with the kit's full deck covers the routed block.
     - not built yet; listed in signoff/pending (macro).
   * - E9
     - The supply rejection held only at zero input: with +-100 uA per pin the differential
       output moved -39.8 dB per volt at 10 MHz at tt.
     - medium
     - The datasheet gives the rejection at zero and full-scale input at every corner, with
       the worst of 20 samples at tt.
     - ``make rejection`` at commit 669bde6 (datasheet, section "Supply rejection"):
       differential at 10 MHz -29.2 dB at slow with full-scale input, -48.6 dB worst of 20
       samples at tt with none.
   * - E10
     - CI took 30 min 28 s on a clean clone, the channel bench 12.8 minutes a corner and the
       wake 7 to 8.5 minutes a run.
     - high
     - Benches budgeted by the microseconds they simulate: the channel bench 2.8 us, the wake
       and power-down benches on skarn_afe with the sequencer's edges, the configurations run
       side by side.
     - clean-clone .ci/run of commit ee35da1: 14 min 9 s, SIGNOFF PASS; channel bench 5.6
       to 5.7 min a corner, each wake run 0.5 min. With every analog block drawn and
       extracted, the clean-clone run of commit f7cfd6e took 22 min 40 s (channel bench 9.0
       to 9.7 min a corner, KLU for the large netlists); per-bench minutes in the verification
       record, section "CI run time".
   * - E11
     - The supply-order records disagreed on the pin current, most runs predated the matched
       buffer, and nothing said what rst_n must do.
     - medium
     - Both orders with 50 ns and 10 us ramps, +200, -200 and 0 uA per pin, three corners;
       one set of power-up conditions in the datasheet.
     - ``make supplies`` at commit 669bde6 (verification record, section "Supply order and
       power-up with pin current"): 36 runs, the channel off until en in each, READY 1.40 to 1.42 us after en, highest Vce 1.211 V.
   * - E12
     - The model integrates at a fixed 10 ps step, only some 45 times faster than ngspice.
     - medium
     - Exact discretisation of the linear part for a step of about 1 ns.
     - The loop steps at its delay divided into whole steps of at most 1 ns, updated in
       closed form. ``make model-speed`` at commit f7cfd6e: 44.4 simulated us per second
       against the transistors' 0.037, 1,211 times (verification record, section "Model
       speed").
   * - P1
     - The macro's 360 um x 420 um cannot hold the core beside the sequencer's 140 um die.
     - high
     - The sequencer re-floorplanned to at most 80 um x 80 um.
     - not built yet; listed in signoff/pending (macro). The core is now 248.6 um x 368.5 um.
   * - P2
     - Separate avss and dvss cannot pass LVS, because every NMOS and standard cell taps the
       one substrate.
     - high
     - One ground net in skarn_ls and the macro.
     - skarn_ls takes one ground (vss), which skarn_afe ties to avss, and its drawing matches
       that schematic in LVS (``signoff run signoff/skarn_ls.toml``); the macro's two pins of
       the one net are not built yet and are listed in signoff/pending (macro).
   * - P3
     - The light-load range with four times Rf loses 12 dB of loop gain and misses its
       20 MHz.
     - high
     - The COA's gain raised by the Rf ratio in that range.
     - not built yet; listed in signoff/pending (light_load_range).
   * - P4
     - The 22-minute budget could not close with the wake, power-down and supply-order
       benches on skarn_channel and the configurations run one after another.
     - medium
     - skarn_channel only where the sequencer is under test (the channel bench); wake,
       power_down and powerup on skarn_afe; configurations side by side.
     - the same clean-clone run as E10: skarn_channel in the channel bench alone, wake,
       power_down and powerup on skarn_afe, and signoff/skarn_core.toml (121 s) beside
       signoff/skarn.toml.
   * - P5
     - Unequal pin ties explain at most 0.1 V of the wrong-sign swing; the common-mode
       recovery is the suspect.
     - medium
     - The nodes recorded before a change was chosen.
     - the recorded run of the design failures: the pins 37 mV apart at the release and
       0.77 V apart 50 ns later, while vrb came up from 0.02 to 0.84 V.
