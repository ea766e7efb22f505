skarn-sense datasheet
=====================

skarn-sense is a fully differential current-to-voltage channel for the current-mode loop of
a multiphase buck, built as a hard macro on IHP SG13G2. It converts the differential
replica-FET current of one phase into a differential voltage with a transimpedance of
2 kOhm, Vod = -Rf (Iinp - Iinn), and powers down between load bursts under the control of
its own wake sequencer.

The core is a bipolar current-mode operational amplifier in an Rm configuration, after
Safari and Azhari, "A High Performance Fully Differential Pure Current Mode Operational
Amplifier and Its Applications" (sections 2 and 4.2). Each output returns to the input pin
of the same side through Rf (rppd, 1.99 kOhm) shunted by Cf (cap_cmim, 1.0 pF), so that
Vo = -Rf Iin Ai / (1 + Ai) and the input impedance is Rin / (1 + Ai).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - avdd, avss
     - supply
     - 2.375 to 2.625 V
     - analog supply and ground (substrate)
   * - dvdd, dvss
     - supply
     - 1.08 to 1.32 V
     - logic supply and ground
   * - inp, inn
     - analog in
     - avdd
     - current inputs, held at vcm (1.16 V) when on, tied to avss when off
   * - outp, outn
     - analog out
     - avdd
     - differential output, common mode at vcm, 1 pF load each
   * - clk
     - in
     - dvdd
     - 20 MHz clock
   * - rst_n
     - in
     - dvdd
     - asynchronous reset, active low
   * - en
     - in
     - dvdd
     - enable request, asynchronous to clk
   * - ready
     - out
     - dvdd
     - output valid

Operation
---------

In normal operation the input pins sit at vcm, a buffered Vbe plus PTAT reference of
1.16 V, and the differential input current flows through Rf to the outputs. The input
buffer holds each pin with a common-base npn13G2 whose collector drives a shunt npn13G2
(negative feedback, Rin = (1/gm1)/(1 + beta)). Its side currents are copied at one eighth to
the nodes a and an through cross-coupled npn and PMOS mirrors, which cancel the common-mode
current. The first stage is an npn pair driven at its bases, with a resistive-sense
common-mode loop that holds its outputs b and bn at the class-AB stage's reference. The
class-AB stage drives its gain transistors from flipped voltage followers, so its peak
current is not limited by its 9 Iu bias. The output stage sums a PMOS cascode copy of one
side with an npn copy of the other, behind NMOS cascodes, which cancels the stage's
common-mode current and leaves the output common mode to follow the input pins through Rf.
The loop is compensated by two nested Miller networks (cap_cmim with rsil nulling
resistors), from b to the outputs and from a to the opposite outputs.

All currents come from a constant-gm (Delta-Vbe over R) bias with a unit current of 10 uA at
typical. It scales by about 0.71 at slow and 1.4 at fast.

Power-down and wake
-------------------

The sequencer synchronises en with two flops and runs OFF, WAKE (20 cycles), SETTLE
(8 cycles) and ON. Its registered outputs bias_en, clamp and ready change on one clock edge.
In OFF every bias line sits at its off rail, the output clamp shorts outp to outn and each
pin is tied to avss by an sg13_hv NMOS. Switches in the core hold every npn13G2 collector
that feeds a PMOS mirror, and the nodes b and bn, at avss, with the mirror sources opened.
These switches, the drive of the core and the pin ties follow one hold from skarn_bias, which
is asserted while vcm is below about 0.85 V or the clamp line is high. The clamp therefore
never holds outputs that the core still drives, and ties, drive and clamp release together on
the clamp's counted edge. At power-down the same edge drops bias_en and asserts the hold.

While avdd is absent, skarn_pintie ties each pin through an NMOS whose gate follows the pin,
so a pin current that arrives before avdd cannot ride the pin up through the input buffer.
The running bias holds these ties off; their 408 kOhm gate resistors draw 2.9 uA of common-mode
current from each pin in operation.

.. list-table::
   :header-rows: 1

   * - Event after the en edge
     - Time at typical
   * - bias_en
     - 120 ns (two synchroniser flops and the state register)
   * - clamp released, core released
     - 1.12 us
   * - ready
     - 1.52 us

Layout
------

The core is drawn by layout/skarn_core.py from the kit's PCells, with the two sides mirrored
about a vertical axis, the inputs at the bottom and the outputs at the top. It is DRC clean
and matches its schematic in LVS. It measures 249 um by 329 um (81,800 um2), a third more
than the planned 250 um by 250 um, because the input buffer's rows of unit npn13G2 with
their emitter resistors fill five bands of the core's width.

.. image:: skarn_core_layout.png
   :width: 300

Characteristics
---------------

The characteristics are those of the README's results table, in the sign-off run named there,
with skarn_core simulated as its extracted netlist and the other blocks as schematics. In
short: transimpedance 1.991 kOhm at typical (1.821 to 2.168 kOhm over the corners), bandwidth
54.0 to 72.4 MHz without peaking, THD -87.2 dB or better at 1 MHz and full scale, dynamic range
68.3 dB or more, 4.2 mW at typical, 17 nA in power-down at the fast corner, and an untrimmed
offset of 1.9 to 2.8 uA sigma. A full-scale step with 2 ns edges slews at 15.7 to 45.4 V/us and
overshoots by 24 to 31 %. At +-800 uA the outputs deliver at least 272 uA each and return
within 1 % of full scale in 0.12 us.

Limitations
-----------

- Every npn13G2 is simulated with selft=0, because the kit's self-heating network returns
  NaN in ngspice at zero current and in overload. The hottest device dissipates about
  0.3 mW, about 3 K of self-heating.
- The extracted netlist holds wiring capacitance only, with no wire resistance. The stability
  bench runs on a schematic copy of the core without wiring, because it needs the loop joints
  that the drawn core does not bring out.
- The untrimmed offset misses the 2 uA stretch target on the extracted core (2.31 uA sigma at
  typical over 20 samples).
- A full-scale step with 2 ns edges slews and overshoots (see the step bench's figures in the
  README's run).
