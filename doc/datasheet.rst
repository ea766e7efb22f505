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

Block diagram
-------------

::

                avdd                                                     dvdd
                 |                                                         |
   clk, rst_n, en ------------------------------------------------> skarn_seq --> ready
                 |                                           bias_en |  clamp |
                 |                                            skarn_ls   skarn_ls
                 |                                                 |         |
            skarn_bias: constant-gm bias, vcm 1.16 V, hold --------+         |
                 |                                                           |
   inp --+--[ input buffer ]--a--[ pair + CMFB ]--b--[ class-AB ]--[ output stage ]--+-- outp
         |                nested Miller compensation                   clamp --------+
   inn --+                                                                           +-- outn
         |                                                                           |
         +------------------- Rf 1.99 kOhm || Cf 1.0 pF, each side ------------------+

skarn_core holds the amplifier, the feedback network, the clamp and the pin ties' drive; it
is the drawn part of the macro. skarn_bias, the level shifters, the supply-less pin ties
(skarn_pintie) and the sequencer are placed beside it.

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
     - logic supply and ground; dvss is the same net as avss through the substrate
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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - avdd
     - 2.375
     - 2.5
     - 2.625
     - V
   * - dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - clk frequency
     -
     - 20
     -
     - MHz
   * - differential input current, linear range
     - -400
     -
     - 400
     - uA
   * - current per pin
     - -200
     -
     - 200
     - uA
   * - source at each pin (characterised)
     -
     - 50 kOhm || 2 pF
     -
     -
   * - load at each output (characterised)
     -
     - 1 pF
     -
     -

Power-up
~~~~~~~~

The supplies may come up in either order, with ramps from 50 ns to 10 us, and a current of up
to 200 uA of either sign may already flow in each pin. rst_n must be held low from the start of
the dvdd ramp until both supplies are within their ranges, and en must stay low until rst_n has
risen. rst_n clears the sequencer asynchronously, so the clock may run through the ramps or
start once they are done, before rst_n rises (both were run). Under these conditions the channel stays off until en, with bias_en below 0.25 V, the
clamp asserted, less than 0.03 uA from avdd and the pins at most 1.17 V, and READY follows
1.40 to 1.42 us after en. These conditions are those of the 36 supply-order runs of ``make supplies``
(either order, 50 ns and 10 us ramps, +200, -200 and 0 uA per pin, three corners), listed with
their figures in the verification record, section "Supply order and power-up with pin current",
and of the project row powerup_vce, which CI runs at slow. A reset released before both
supplies are up, or en raised during the ramps, was not run.

The outputs must be read differentially, because their common mode follows avdd above 1 MHz
(see the supply rejection below).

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
(6 cycles) and ON. Its registered outputs bias_en, clamp and ready change on one clock edge.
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

At the clamp release both pins start near avss while the output stage and the common-mode loop
take some 50 ns to come up. A pin that takes current from its source would rise alone in that
time and the pins would reach the outputs with the wrong sign, so skarn_pintie shorts inp to
inn through an 80 um sg13_hv NMOS (about 150 Ohm) for some 140 ns after the release. The pins
then rise together, and the largest output of the wrong sign after the release is the project
row release_excursion (at most 80 mV).

.. list-table::
   :header-rows: 1

   * - Event after the en edge
     - Time at typical
   * - bias_en
     - 120 ns (two synchroniser flops and the state register)
   * - clamp released, core released
     - 1.12 us
   * - ready
     - 1.42 us

Electrical characteristics
--------------------------

Each figure is the worst over the settings that its bench runs at that corner (for example
both signs of a full-scale wake). Slow is ss with wcs passives and HBT at 2.375 V and -40 C;
fast is ff with bcs passives and HBT at 2.625 V and 105 C. "extracted" means skarn_core,
skarn_bias, skarn_ls and skarn_pintie as the netlists extracted from their layouts, with the
sequencer as its Yosys gate netlist; "schematic copy" means the stability bench's own copy of
the core with its loop joints, with the other blocks extracted; "model" means the model's own
run with the parameters from that corner's transistors, and "model and extracted" its
comparison with the transistors on records that no fit uses.

.. include:: electrical.inc.rst

Active power is specified at the typical corner only. The channel bench of the same run, with
the channel awake and 200 uA in each pin, gives 2.81 mW at slow (1.18 mA from avdd, 5.5 uA
from dvdd), 4.15 mW at tt (1.66 mA, 6.4 uA) and 6.00 mW at fast (2.28 mA, 9.3 uA): the
constant-gm bias sets every current as VT/R, which rises with temperature and with the bcs
resistors, so a supply sized for the fast corner needs 2.28 mA from avdd per channel.

Output noise density, transimpedance against frequency, the wake and a full-scale step, from
the sign-off run of the clean-clone .ci/run of commit 10d2794 (the folded core drawing, with
the other blocks as schematics), by ``make plots RUN=...``. gnuplot is not on this machine, so
they were not made again from the run of the electrical table; the figures of that table are
the current ones.

.. image:: img/transimpedance.png
   :width: 500

.. image:: img/wake.png
   :width: 500

.. image:: img/step.png
   :width: 500

.. image:: img/noise.png
   :width: 500

Model
-----

model/skarn_channel.sv is a real-number SystemVerilog model of the channel for chip-level
simulation in Icarus Verilog (module skarn_channel_model, pins as the macro's, with pin
currents and output voltages as reals). It contains the RTL sequencer, so en, clk and rst_n act
as on the transistors. Its parameters come from the model bench's runs on the transistors at
each corner (file skarn_channel.params of that run) and are passed as parameter overrides; none
has a usable default. The loop carries the channel's delay inside it, where in the buck's
current-mode loop it is a stability term, and its linear part is exact for each step of at most
1 ns; it runs about 1,200 times as fast as the transistors in ngspice (verification record,
section "Model speed").

The parameters and the model's figures at each corner, from the model bench in the same
sign-off run as the electrical table (files skarn_channel.params and the bench's log):

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - Slow
     - Typical
     - Fast
   * - Rm, DC transimpedance (kOhm)
     - 2.168
     - 1.992
     - 1.821
   * - a3, cubic term of the transfer curve; its share of the output at 400 uA (ppm)
     - 4.70
     - 2.98
     - 2.01
   * - wu, the loop's integrator (1/ns); wp, its inner loop (1/ns)
     - 0.1692; 0.8880
     - 0.2029; 0.9385
     - 0.2470; 1.0326
   * - delay inside the loop (ns)
     - 1.978
     - 1.387
     - 1.053
   * - b3, cubic on the loop's error (1/V2)
     - 4.32
     - 2.81
     - 2.76
   * - slew (V/us); windup bound (V)
     - 15.7; 0.399
     - 27.3; 0.399
     - 45.2; 0.386
   * - output common mode (V)
     - 1.162
     - 1.163
     - 1.163
   * - bias settling under the clamp, output common mode rise and fall (ns)
     - 569, 71.0, 38.2
     - 366, 58.2, 33.0
     - 248, 54.1, 28.0
   * - -3 dB bandwidth, model against transistors (MHz)
     - 54.3 / 55.0
     - 61.7 / 62.3
     - 73.5 / 74.0
   * - full-scale step overshoot, model against transistors (%)
     - 24.1 / 24.1
     - 28.4 / 28.4
     - 31.4 / 31.4
   * - THD at 1 MHz, 400 uA peak, model (dB)
     - -87.3
     - -97.4
     - -104.3
   * - third harmonic at 2 MHz, 400 uA peak, model against transistors (dB)
     - -67.6 / -65.5
     - -78.8 / -81.7
     - -86.1 / -92.2
   * - largest difference over +-100 uA steps; over a 5 MHz sine of 200 uA peak (% of peak)
     - 7.08; 1.51
     - 4.79; 0.24
     - 3.50; 0.23

The poles and the delay are fitted to the ac run in magnitude and phase, so the bandwidth row
(model_bandwidth) is the fit's residual, not a prediction. The slew and the windup come from the
transistors' full-scale step and the cubic b3 from their third harmonic at 1 MHz, so those
match by construction. The comparisons are the last two rows: records that no fit uses, in the
rows model_step_error, model_sine_error and model_hd3_error. The 5 MHz sine is held within
3 % at every corner; the +-100 uA steps are not (up to 7.1 % at slow, where the transistors'
quarter-scale step slews more slowly than their full-scale one), and at fast the 2 MHz third
harmonic is 6.2 dB above the transistors'. Both are listed as out of reach in the pending list
with their recorded attempts. The model has no noise, offset or supply rejection.

Comparison with the published COA
---------------------------------

The bench coa opens the main loop of the core for ac: the far ends of Rf and the outputs are
held by 1 F capacitors, whose meters give the currents, while 1 GH inductors keep the loop
closed for the operating point. The current gain is the differential short-circuit output
current over the current that enters the core's inputs. The peak output current comes from a
50 uA step of either sign at the inputs with the outputs held by 100 nF, and its ratio is
taken over the quiescent collector current of the output npn13G2 (q26). The runs are on the
schematic, because the bench reads that device's current by name (``make coa``, which runs
``signoff sim benches/outside_ci.toml coa --corner CORNER --schematic``, at the commit that
added this section). Safari and Azhari's figures are from their Table 2 ("A High Performance
Fully Differential Pure Current Mode Operational Amplifier and Its Applications", section 3),
for a 0.8 um BiCMOS process at +-1.2 V, taken in PSPICE.

.. list-table::
   :header-rows: 1

   * - Figure
     - Published COA
     - Slow
     - Typical
     - Fast
   * - DC current gain
     - 82.4 dB
     - 84.5 dB
     - 85.1 dB
     - 85.8 dB
   * - current gain -3 dB frequency
     - 486.3 kHz
     - 370 kHz
     - 467 kHz
     - 531 kHz
   * - unity current gain frequency
     - 698 MHz
     - 144 MHz
     - 181 MHz
     - 221 MHz
   * - phase at unity current gain, from its DC value
     - (phase margin 52.3 deg)
     - -225.6 deg
     - -218.7 deg
     - -214.4 deg
   * - input resistance, differential, 10 kHz
     - 31 Ohm
     - 0.58 Ohm
     - 0.55 Ohm
     - 0.54 Ohm
   * - output resistance, differential, 0.3 Hz
     - 31.7 MOhm
     - 3.76 MOhm
     - 3.32 MOhm
     - 3.06 MOhm
   * - CMRR, 1 kHz, no mismatch
     - 179 dB
     - 192.0 dB
     - 191.7 dB
     - 192.5 dB
   * - power of the core (bias excluded)
     - 2 mW
     - 2.50 mW
     - 3.79 mW
     - 5.52 mW
   * - peak output current, least of both outputs and signs
     - +-1.5 mA
     - 255 uA
     - 379 uA
     - 538 uA
   * - peak output current over output bias
     - 25
     - 2.14
     - 2.21
     - 2.32

The core is compensated for the Rm configuration, in which Rf and the output impedance divide
the loop gain, and not as a unity-gain current follower: the current gain has turned by more
than 180 degrees where it crosses unity, so the published figure of phase margin has no
counterpart here. The loop's own margins are those of the stability bench (61.1 to 65.6 deg in
the sign-off run). The output resistance rolls off above about 2 Hz through the Miller
networks (607 Ohm at 10 kHz), and the plateau is read at 0.3 Hz. The CMRR of a matched
schematic is set by numerical noise and says little; the supply rejection below carries
mismatch. The output's quiescent current is large next to its peak, because the class-AB
stage feeds the output stage's devices at rest with their full copy of the gain stage's
current. The published PSRR has no definition in the paper's text and is not compared.

Supply rejection
----------------

The bench supply_rejection puts a 1 V ac ripple on avdd of skarn_afe, on, with the benches'
sources and loads and a dc current in each pin, and reads the differential and the common-mode
output. The figures are in dB of output per volt of ripple, on the extracted core of the
common-centroid drawing, from ``make rejection`` at commit 669bde6: ``signoff sim
benches/outside_ci.toml supply_rejection --corner CORNER --at ipin=I`` at each corner, and the
same at tt with ``--samples 20`` (fixed seeds), whose worst sample and sigma are given.

.. list-table::
   :header-rows: 1

   * - Input per pin
     - Output
     - Slow
     - Typical
     - Typical, 20 samples (worst, sigma)
     - Fast
   * - 0
     - differential, 1 MHz
     - -85.0
     - -85.7
     - -61.9, 5.8
     - -86.4
   * - 0
     - differential, 10 MHz
     - -64.8
     - -65.2
     - -48.6, 7.3
     - -66.0
   * - 0
     - common mode, 1 MHz
     - -8.4
     - -10.4
     - -10.1, 0.2
     - -13.0
   * - 0
     - common mode, 10 MHz
     - -3.9
     - -3.2
     - -1.6, 0.9
     - -3.4
   * - +200 uA into inp, -200 uA into inn
     - differential, 1 MHz
     - -88.5
     - -87.1
     - -61.4, 5.7
     - -86.8
   * - +200 uA into inp, -200 uA into inn
     - differential, 10 MHz
     - -29.4
     - -35.6
     - -32.0, 2.0
     - -42.4
   * - +200 uA into inp, -200 uA into inn
     - common mode, 1 MHz
     - -8.3
     - -10.4
     - -10.0, 0.2
     - -13.0
   * - +200 uA into inp, -200 uA into inn
     - common mode, 10 MHz
     - -3.9
     - -3.3
     - -2.2, 0.6
     - -3.4
   * - -200 uA into inp, +200 uA into inn
     - differential, 1 MHz
     - -81.6
     - -84.5
     - -61.5, 5.8
     - -85.9
   * - -200 uA into inp, +200 uA into inn
     - differential, 10 MHz
     - -29.2
     - -35.1
     - -31.4, 2.1
     - -41.3
   * - -200 uA into inp, +200 uA into inn
     - common mode, 1 MHz
     - -8.3
     - -10.4
     - -10.0, 0.2
     - -13.0
   * - -200 uA into inp, +200 uA into inn
     - common mode, 10 MHz
     - -3.9
     - -3.3
     - -2.2, 0.6
     - -3.4

At zero input the differential part is set by mismatch: the nominal core rejects the ripple by
85 dB at 1 MHz, and the worst of 20 samples by 62 dB. With full-scale input the two sides sit at
different operating points and the differential rejection at 10 MHz falls to -29 dB at slow
(35 mV per volt of ripple), -35 dB at typical and -41 dB at fast, whatever the mismatch. At
-29 dB, 10 mV of avdd ripple at 10 MHz gives 0.35 mV of differential output, 0.04 % of the
0.8 V full scale.

The output common mode follows avdd closely above 1 MHz, because nothing holds it but the input
pins through Rf and the output stage's PMOS sources follow avdd. The loop that reads the channel
must take the outputs differentially.

Layout
------

The core is drawn by layout/skarn_core.py from the kit's PCells, with the two sides mirrored
about a vertical axis, the inputs at the bottom and the outputs at the top. The input devices,
the pin reference and the pin currents are cross-coupled about the axis, each side's mirrors
share one centroid, and the twin nets are mirror images within 3 % of each other in wiring
capacitance (layout document, sections "Matching" and "Twin nets"). It is DRC clean and
matches its schematic in LVS. It measures 248.6 um by 368.5 um (91,612 um2), against the
planned 250 um by 250 um, because the input buffer's rows of unit npn13G2 with their emitter
resistors fill six bands of the core's width.

.. image:: skarn_core_layout.png
   :width: 300

The bias (layout/skarn_bias.py, 91 um by 289 um, with the delta-Vbe pair as a 3 x 3 array
inside a ring of dummies and its resistors interleaved), the level shifter (layout/skarn_ls.py,
39.3 um by 21.0 um, the latch's halves mirrored) and the pin ties (layout/skarn_pintie.py,
56.2 um by 41.7 um, the two pins' halves mirrored about the equalizer) are drawn too, each DRC
clean and matched in LVS by its own configuration (layout document). The level shifter has one
ground, because the standard cells and every NMOS tap the one p substrate: dvss and avss are one
net inside the channel, and a chip may bring them out as two pins of that net. The blocks are
not yet placed together as one macro.

Limitations
-----------

- Every npn13G2 is simulated with selft=0, because the kit's self-heating network returns
  NaN in ngspice at zero current and in overload. The hottest device dissipates about
  0.3 mW, about 3 K of self-heating.
- The extracted netlists hold wiring capacitance only, with no wire resistance. The stability
  bench runs on a schematic copy of the core without wiring, because it needs the loop joints
  that the drawn core does not bring out. The wiring between the blocks is an estimate until the
  macro is drawn.
- A full-scale step with 2 ns edges slews and overshoots by about a quarter of the step (see
  the step plot above).
- The drawn core is 248.6 um by 368.5 um, against a floorplan of 250 um by 250 um.
- The output common mode follows avdd ripple above 1 MHz; only the differential output is
  specified.
- Every transistor-level figure comes from ngspice with reltol=1e-4, trtol=4 and rshunt=1e12
  (1 TOhm from every node to ground) and with 0.5 pF on clk; simulate the netlists the same
  way. Copies of the decks run outside the configuration at commit 726849a with ngspice's
  default tolerances stopped with "timestep too small": the wake bench at fast, with either
  sign of 200 uA, on an npn13G2 of skarn_bias about 25 ns after the clamp release, and the
  sequencer's gates alone at tt (Gear, 1 ns step limit, the channel's clock buffer and clk
  drive) at a clock edge at 0.72 us. With the three options both ran through, and the gates
  raised bias_en, released the clamp and raised ready on the 3rd, 23rd and 29th clock edges
  after en, as the RTL counts. With no load on clk the channel stopped at a clock edge even
  with the options (Design failures, "Timestep failure at a counting edge after the hold
  change").
- The model has no noise, offset or supply rejection. Its +-100 uA steps differ from the
  transistors' by up to 7.1 % of the step at slow, and its 2 MHz third harmonic is 6.2 dB above
  the transistors' at fast (section "Model").
