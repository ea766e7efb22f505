Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Sequencer miscounts with a slow clock edge
------------------------------------------

The gate-level sequencer, simulated in ngspice with a 1 ns clock edge straight from the
bench, stayed 22 cycles in WAKE instead of 20 and sometimes counted up. The counter's
next-state logic changed the D input of its own flops while the slow edge was still
rising, which is a hold failure of the kit flops at that slope. The same netlist passed in
Icarus with zero delays. skarn_channel now drives the sequencer's clock through a kit
buffer (sg13g2_buf_4), and the benches take the clock from a 50 ohm pad source with
0.2 ns edges. The run that showed it was a hand-run deck of skarn_seq alone at typical.

ngspice stops on the standard cells with a slow ramp
----------------------------------------------------

With a 1 ns input ramp on a kit buffer, ngspice stopped with "timestep too small" inside
the cell, with trapezoidal or Gear integration and reltol of 1e-3 or 1e-4 alike. Sharper
clock edges (0.2 ns) ran cleanly at reltol 1e-4. The benches keep those edges.

Miller compensation at b alone left the loop unstable
------------------------------------------------------

With a single Miller network from b to the output, the loop had a phase margin of -99 deg
at a 407 MHz crossing at typical. Above the closed-loop pole of Rf and Cf the Miller
capacitor passes the first stage's current straight to the output, so the loop gain
levelled out at the first stage's current gain times Cf over Cc, about 10 dB, and never
fell through unity before the input node and the output mirrors added their phase. A
larger Cc only lowered the plateau with the crossing. The fix is a nested Miller pair: an
outer network from a to outn (and an to outp) wraps the first stage, whose feed-forward is
only the input buffer's copy current. The runs were a hand-run Tian-probe deck on the
core with ideal bias lines, at typical.

The operating point of skarn_afe does not converge from zero
-------------------------------------------------------------

With the real bias, ngspice did not find the on state of skarn_afe by Newton, gmin
stepping, source stepping or its transient fallback, with either solver, although the
same core converged with ideal bias lines and the start-up transient settled cleanly.
Nodesets on the main nodes alone were not enough. The benches that need an operating point
now take nodesets for every node from the settled end of the startup bench at the same
corner (make nodesets), which converge in one step.

The HBT self-heating network stops ngspice
------------------------------------------

ngspice reported that the temperature limiting function received NaN, and the off-state
operating point and two wake transients stopped with "timestep too small" on npn13G2
devices at zero current or in overload. With selft=0 on those devices the same runs
finished. Every npn13G2 of the design now runs with selft=0. The hottest device, q1 of the
input buffer, dissipates about 0.3 mW, which is about 3 K with the kit's thermal resistance,
so the figures carry that much temperature error on the input pair.

Floating collectors of the output copies in the off state
---------------------------------------------------------

The collectors of the output stage's npn copies have no path when their NMOS cascodes are
off, and the off-state operating point failed on them. Small pull-downs on the hold signal
now define them.

Pin ties released with bias_en lifted collectors during wake
------------------------------------------------------------

Released on bias_en, the core's collector pull-downs and the pin ties opened while the
mirrors and cascodes were still coming up, and the first stage's common-mode pair reached
1.93 V of Vce at typical in the channel bench. skarn_bias now makes a hold signal that is
released only once vcm passes about 0.85 V, and the core's switches and pin ties follow it.

The first stage's common-mode pair at the release of the hold
-------------------------------------------------------------

With the hold, q11 and q12 of the first stage's common-mode loop still reached 1.56 V of
Vce at typical and 1.69 V at fast, at the moment of release. For some 20 ns vrb and b, bn
are still near avss, so both transistors are off and their PMOS diodes float up on the
bleed current alone. Two PMOS clamps gated by the sense node now hold the diode nodes
within a threshold of it while b and bn come up, and are off in steady state. The wake
bench then gave 1.18 V at fast. Each clamp sits in a well tied to its own source, because
from avdd the body effect starved it.

Timestep failures at clock edges
--------------------------------

The channel transient at fast stopped with "timestep too small" at 1.57 us, on a clock
edge, with trtol at its default of 7. trtol of 4 or less ran through; the configuration now
sets trtol=4 for every run, together with rshunt of 1e12 ohm on every node, which cured
the same failure at the en edge at typical. rshunt draws at most a few nanoamperes over the
whole netlist, against the 2 uA of the power-down limit.

Input current during a fast power-up
------------------------------------

With 200 uA already in each pin while both supplies ramp from zero in 50 ns, the pin rose
before the pin ties could close, and q2 of the input buffer reached 1.50 V of Vce at slow.
The benches now switch the inputs on 100 ns after the supplies; the case with current
flowing during power-up is on the pending list.

Timestep failures in the bias core
----------------------------------

Transients at slow stopped with "timestep too small" on the diode of the bias core (xq1)
at instants with nothing special in the bias, in the channel bench after the hold was
released and once at typical in the wake bench. The core's loop had only device
capacitance on its two high-impedance nodes. 0.1 pF of cap_cmim on the base line and on the
collector of the larger transistor slows its fastest mode, and the same runs finished. The
start-up time at slow stayed at 0.66 us.

Timestep failure at a counting edge after the hold change
---------------------------------------------------------

Once the core's hold followed the clamp line as well, the channel transient at typical stopped
with "timestep too small" at 1.57 us, on node clk, at an ordinary counting edge in WAKE with
nothing else moving. It is the edge that had stopped the fast corner before trtol was lowered.
The clock reached the buffer through 50 ohm onto a bare gate, a time constant of well under a
picosecond. A hand-run copy of the deck went through with 0.2 pF or 0.5 pF on clk, and also with a
1 ns step limit or reltol of 1e-3. The benches now load clk with 0.5 pF, the capacitance of a
pad and a clock line, and keep reltol and the step limit as they were.

Overshoot after slewing on a full-scale step
--------------------------------------------

A full-scale step with 2 ns edges slewed at 26 V/us at typical and overshot by 41.5 %. During
the slew the buffer copies drove nodes a and an 1.7 V apart, although the first pair steers
fully at about 0.1 V, and the loop overshot while that difference unwound. Four hand-run
variants of the step bench at typical were compared: two npn13G2 diodes in anti-parallel across
a and an (24.1 %), two such diodes in series each way (37.1 %), two diode-connected sg13_hv NMOS
(27.7 %), and the diode pair with twice the first stage's tail current (49.7 V/us but 46.0 %).
The single diode pair is in skarn_gain1. It holds a - an near 0.8 V and left the stability
margins and the bandwidth unchanged. The rest of the overshoot comes from the Miller integrators
themselves and is recorded by the step bench.

Pin current during a fast power-up
----------------------------------

With +200 uA in each pin while both supplies rose from zero in 50 ns, the pins rode up to
1.56 V through q2 and the output junctions, since the pin ties have no gate drive without avdd,
and q2 of the input buffer reached 1.56 V of Vce at slow. skarn_pintie now ties each pin
with an NMOS whose gate is pulled up from the pin itself (408 kohm of rhigh) and held off by
the running bias. Its gate first lagged the pin through the resistor and held the pin only
to 1.51 V. 40 fF of cap_cmim from pin to gate lets the gate follow a fast pin, and the run
then gave 1.17 V on the pins.

Buffer copies saturated under emitter degeneration
--------------------------------------------------

With the copy cascodes' gates on vcn, 0.14 V of emitter degeneration left q4 and q5 only
0.08 V of Vce, and q2 0.13 V, at slow with +200 uA per pin, because the copies' collectors sat
one Vgs below vcn. The cascode gates now follow cp and cn, and the degeneration is held to about
0.12 V at typical, which leaves q2 0.151 V at slow.

Pin current error of the q1 source
----------------------------------

The current of m1 adds straight into the buffer's mirror input, and the kit's length error of
each MOS instance gave about 1.6 uA of input offset. A longer m1 slowed the bias start-up at slow
to 1.05 us, since vbp then carries more gate charge. m1 is now eight equal instances.

Buffer loop slowed by the degenerated mirror
--------------------------------------------

The degenerated mirror cut q2's effective transconductance by about 3.6, the buffer loop fell
to 100 MHz and the main loop's margin to 50.6 deg at typical. C1 went from 1.55 pF to 0.49 pF,
which put the buffer loop's crossing back near 260 MHz.

Channel transient at fast with the matched buffer
-------------------------------------------------

With the matched buffer, the channel bench at fast stopped with "timestep too small" at
4.038 us, in the step to -400 uA, on the bias core's xq1. A larger C1 did not change it, and a
1 ns step limit ran through with settling in about 40 ns. The channel bench now runs with a
1 ns step limit.

Layout: extraction hang, upside-down via stack, labels at the origin
--------------------------------------------------------------------

Magic's extraction ran without end on the first drawing of the matched buffer, because the poly
strap of the long m1 fingers touched the ntap strap; the tap moved up by 1 um. The kit's
via_stack PCell, given its upper layer as bottom, drew a stack up to TopMetal2 and shorted inp
to inn, so the script sorts the two layers first. Whole-number coordinates given to DTrans are
read as a rotation code, which put the port labels at the origin; labels now take a DVector.

Hierarchical nodesets on a flat extracted core
----------------------------------------------

With the extracted core, every nodeset inside skarn_core under its hierarchical name (and every
name with a value in braces that the netlist lacks) is a fatal ngspice error, not a warning.
Hints renamed to the flat names reached only 57 of the core's nets, since the extraction names
the nets of the unit rows on its own, and the operating point of skarn_afe still failed in the
bias core. The hints are now written from the startup bench run on the extracted core itself,
which needs none, so that every name is the netlist's own. The stability bench keeps its own
copy of the core's schematic and reads a second set, written from the same bench on the
schematic.

The same counting edge with the matched buffer
----------------------------------------------

With the matched input buffer, the slow wakes and the slow power-up run stopped again with
"timestep too small" at 1.57 us, the counting edge in WAKE, on clk and on inp. The channel,
wake and supply-order benches now run with a 1 ns step limit, which carried the same edge in
the hand-run decks.

Saturation at the release of a full-scale wake
----------------------------------------------

With the matched buffer the slow wakes at +-400 uA still stopped on the schematic, 100 ns after
the clamp release, on the first clock edge while an npn13G2 was saturated. Both pins start from
avss. The pulled pin's q1 carries 26 Iu, 171 uA at slow, less than the pin's 200 uA, so it
saturates until Rf takes the current over, and its bases pull the shared pin reference down to
one Vbe above that pin (0.86 V in place of about 2 V). The pushed pin's q1 is then cut off and
its q2 saturates (27 mV, 144 uA of base current) for some 80 ns; at tt the same lasts 41 ns.
Tried on the schematic: itl4=100 and method=trap stop on the same edge, reltol=1e-5 and a 0.5 ns
step limit stop earlier; xm0 at 8 Iu puts the pins 80 mV above vcm; m1 at 32 Iu passes one sign
only; separate references for the two pins pass one sign only, and with m1 at 32 Iu both, but
cost q2 its headroom (0.118 V at slow) and raise the offset sigma to 2.43 uA. None was kept.
The benches now simulate the extracted core, whose wiring capacitance carries the run through
the saturation, and every wake row holds on it at slow. The saturation itself is a property of
the circuit at the release and is listed in the design review.

The channel's clock edge during the release
-------------------------------------------

With the extracted core in every bench, the channel bench at slow stopped with "timestep too
small" at 1.72 us on the output stage (xgain2's q14p), the first clock edge of 0.2 ns after the
clamp release, while the saturation of the entry above still lasted; every channel row then had
no figure at slow. method=trap stopped on the same edge. A pad driver's clock edges of 1 ns
carried the run (`signoff sim signoff/skarn.toml channel --corner slow`: settling 1.316 us,
READY after settling 0.205 us, highest Vce 1.129 V, 2.168 kOhm, 2.84 mW), with the 1 ns step
limit that the fast corner needs kept. The sequencer's timing does not depend on the edge.

The model's slew without a windup bound
---------------------------------------

The first form of the model clipped the input of its first integrator at the slew rate and fed
a second pole, as the plan had it. Fitted to the slow corner's ac response and slew, it
overshot a full-scale step by 0.7 %, where the transistors overshoot by 23.9 %; without the
clip the same two poles overshoot by 84 %. The transistors' overshoot comes from node a, which
runs ahead of the output until the anti-parallel diodes hold it. The model now clips the
current into the output's integrator at the slew rate and bounds the first integrator's lead
over the output by a windup that the model bench fits to the transistors' overshoot. At slow it
also follows steps that it was not fitted to (4, 100 and 200 uA: 5.4, 38.8 and 47.7 % against
6.3, 34.0 and 47.1 % on the transistors, single runs of the model bench's decks).

Wrong-sign swing at the clamp release
-------------------------------------

At the clamp release of a full-scale wake the differential output first went the wrong way,
+0.826 V at 64 ns after the release before it settled at -0.867 V at slow with +400 uA. The run
that shows it is the wake bench on skarn_afe at slow (commit ad58ce2, the folded drawing of the
core extracted, skarn_pintie as it was before the equalizer below), with the pins, the pin
reference, a, an, b, bn, vrb and the output common mode recorded for 100 ns after the release. Both pins start near avss. For the first 50 ns
the output stage and the common-mode loop are still coming up (vrb rises from 0.02 V to
0.84 V, b and bn stay near 0.18 V, the output common mode stays near 0.06 V), so no
feedback current reaches the pins. The pin that takes the source's 200 uA charges its 2 pF and
rises to 0.75 V, while the pin that gives 200 uA is held at avss because m1 alone can lift it.
When the loop comes alive the 0.77 V between the pins reaches the outputs through Rf with the
wrong sign, and vod follows only as the feedback pulls the pins together. Unequal pin ties
play no part (both ties are released on the same edge and leave 37 mV between the pins). A
shorter clamp line or more m1 current do not help while the output stage is dead.

skarn_pintie now shorts the two pins with an 80 um NMOS (about 150 Ohm) from the rise of holdb
for some 140 ns, timed by a 1 MOhm rhigh resistor into 0.2 pF and an inverter, so the pins rise
together as a common mode while the loop comes up. The wrong-sign excursion is then 57.3 mV at
slow, 47.6 mV at tt and 24.6 mV at fast (project row release_excursion, wake bench at +-400
uA at commit 0a01927 on the same folded drawing, worst of both signs), against 80 mV allowed,
and the settling after the release is short enough for two sequencer cycles less
(SETTLE_CYCLES 6 in place of 8, READY 0.063 us after settling at slow).

Timestep failure on the clock in a power-up without pin current
---------------------------------------------------------------

Of the supply-order runs of ``make supplies``, the one with avdd first, 50 ns ramps and no pin
current at slow stopped with "timestep too small" at 945 ns on node clk, at a falling clock edge
in WAKE while the bias came up. The same case with +200 and -200 uA per pin, and at tt and
fast, ran through. With 2 ns clock edges it stopped at 696 ns on the inner node of the clock
buffer, again on a falling edge. With the step limit halved to 0.5 ns (``--at step_limit=0.5n``,
a parameter of the supply_order bench whose default stays 1 ns) it ran through, and that run
stands for the case in the verification record. The case with 10 us ramps and avdd first
stopped the same way at 20.78 us, at a falling clock edge while the bias came up after en, and
ran through with the same 0.5 ns limit. Nothing in the circuit differs between these cases and
the ones that ran, so the stops are taken to be the simulator's.

Timestep failure in the bias core at the overload step
------------------------------------------------------

With the common-centroid drawing and the pin equalizer, the step bench at fast with -200 uA per
pin stopped with "timestep too small" at 1.224 us, 24 ns into the step to twice full scale, on
the diode of the bias core (xq1); the other five step runs and the earlier drawing ran through.
The bench now runs with the 1 ns step limit of the channel, wake and supply-order benches in
place of 2 ns, and the same run finishes with 0.823 V of highest Vce, 0.036 us of recovery and
400 uA of drive (``signoff sim signoff/skarn.toml step --corner fast --at ifull=-200u``).

Level shifter drawing: gate contact out of its pad, merged Via2 and a small Metal1 strip
----------------------------------------------------------------------------------------

The first drawing of skarn_ls failed the kit's DRC in three ways. On the input inverter's
0.13 um nmos the gate pad's Metal1 began at the finger's edge, inside the 0.3 um poly head that
a contact needs, so the contact stood 15 nm out of the pad (Cnt.h, M1.c, M1.c1). The pad now
begins 0.05 um outside the head. Where an nmos pin and a pmos pin of one net sat 0.05 to 0.15 um
apart across the tracks, their two Via2 squares on the track merged into one wider than the
fixed 0.19 um (V2.a, eight places), so pins that close now share one landing. The keeper's
0.3 um wide strip with one via pad was under the Metal1 area (M1.d) and has a pad of its own.
The runs were ``signoff run signoff/skarn_ls.toml --only drc,lvs``, which matched in LVS from
the first drawing.

Level shifter bench: the power-up edge taken for the switching edge
--------------------------------------------------------------------

The first level_shift run at tt gave -975 ns from in falling to outb rising, because outb had
already risen once with avdd during power-up and the measure took that crossing. Every
output crossing is now counted only from 10 ns before its input edge (td), and the state after
power-up is printed on its own (powerup_en_v).

Schematic nodesets on the extracted pin ties
--------------------------------------------

Once skarn_pintie was simulated as its extracted netlist, the stability bench stopped at tt with
".nodeset syntax error" on v(xdut.xpintie.xccn.1). Its operating-point hints came from the
startup bench on the schematic, whose pin ties hold inner nodes of the kit's devices under the
schematic's instance names (xccn, xrgn), while the extracted netlist numbers its devices anew.
The stability bench now takes its hints from the startup bench on the schematic core with the
other drawn blocks extracted (build/nodeset_stability.inc, made with the core's layout and
extracted netlist emptied through the configuration's variables), which is the mix that the
bench itself simulates. The open-loop bench outside CI, which runs wholly on the schematic, keeps the
schematic's hints. The stability bench then gave 64.5 deg of loop phase margin and 57.9 deg for
the common-mode and buffer loops at tt.

Unequal eqgate coupling on the pin tracks
-----------------------------------------

In the first drawing of skarn_pintie the eqgate track lay beside the track on which inp crosses
the axis, and inn crossed 1.2 um further away, so eqgate coupled 3.43 fF into inp and 2.38 fF
into inn in the extracted netlist. eqgate falls from holdb to avss some 140 ns after the release,
which made an unequal charge on the twin pins. The eqgate track now runs between the two
crossing tracks, and the coupling is 3.16 fF and 3.30 fF.

Drawn bias: the start-up kick arrived late
------------------------------------------

With the first drawing of skarn_bias, the wake at +-400 uA at typical showed 2.00 V across every
xq2 unit, 90 ns after bias_en, against the 1.5 V row. The kick node rises at the enable edge by
charge sharing from kicksource, which is a node of a few femtofarads; the first drawing ran the
kick through a Metal3 column at the block's edge, 58 fF in all, so it rose 68 ns late and xrd2
lifted the xq2 collectors before xms2 held them. The start-up devices now sit at the ends of the
rows next to each other, and the kick joins them through a short riser beside the rows. The
bias bench alone gives 0.71 V at most across xq2 and the kick up at the edge.

Drawn bias: narrow fingers moved vbn
------------------------------------

The first drawing made the vbn mirror one 14-finger nmosHV of 1 um fingers and the vbp mirror one
34-finger pmosHV of 2 um fingers, in place of the schematic's single fingers of 2 um and 8 um.
The narrow-width shift of the kit's hv nmos lowered vbn by 45 mV at slow (2 x 1 um against
1 x 2 um at 7 uA, -40 C), so the core's nmos currents fell, and the slow bandwidth dropped from
54.7 to 50.4 MHz with 0.91 dB of peaking (ac bench, slow). The vbn mirror is now single fingers of
2 um and the vbp mirror two fingers of 4 um a device (1.8 mV from the 8 um finger at slow), and the
slow bandwidth is back at 55.0 MHz with no peaking.

Drawn bias: dummy fingers in a shared row
-----------------------------------------

Dummy fingers at the ends of a multi-finger row share its gate, so netgen kept them as devices
with source and drain on the supply and the gate on vbp or vbn, which the schematic lacks. The
dummies are now devices of their own with every terminal on the supply, which netgen drops as
shorted.
