Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and a
second review of the plan added the cases S1 and S2. The table keeps every case that
held, what was done about it and the run that covers it. Severity high means that a row
fails or the circuit does not work, medium that the margin is gone at a corner.

Project rows are the rows of the project's own configuration (signoff/skarn.toml). All
figures come from the schematic, from the sign-off run named in the README.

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
     - thd and channel at slow (+-400 uA steps, rm_kohm). The project figure of peak
       output current from a dc sweep is not built: the sweep stops in ngspice when an
       output npn13G2 saturates. It is on the pending list.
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
     - The layout is not drawn yet; it is on the pending list.
   * - R9
     - The crossings of the corners put Rf within 0.5 % of the transimpedance limit.
     - medium
     - Rf drawn at 1.99 kOhm.
     - The crossing runs are not made yet; they are on the pending list.
   * - R10
     - With avdd up and dvdd absent, a zero-current level shifter has no state.
     - medium
     - skarn_ls is a tilted latch that powers up with its output low.
     - skarn_ls was run alone with each supply order at the three corners. The benches
       ramp both supplies together from zero. A channel run with each order is on the
       pending list.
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
