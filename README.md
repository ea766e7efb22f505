# skarn-sense

skarn-sense is a hard macro on IHP SG13G2: one fully differential current-to-voltage channel
for the current-mode loop of a multiphase buck. It turns the differential replica-FET current
of a phase (up to +-400 uA, +-200 uA per pin) into a differential voltage with a
transimpedance of 2 kOhm,

    Vod = Voutp - Voutn = -Rf * (Iinp - Iinn),   Rf = 1.99 kOhm (rppd)

over more than 40 MHz, and powers down between load bursts. Its core is a bipolar
current-mode operational amplifier (COA) wired as an Rm amplifier: a negative-feedback input
current buffer on npn13G2, an npn pair with resistive-sense common-mode feedback, a class-AB
current gain stage biased by flipped voltage followers, and a cascode output stage with
sg13_hv PMOS mirrors that cancels the common-mode current of the stage before it. A
constant-gm bias, level shifters and a SystemVerilog wake sequencer complete the channel.

## Block diagram

```
              avdd 2.375..2.625 V                               dvdd 1.2 V
                     |                                              |
   clk, rst_n, en -->|------------------------------------> skarn_seq (sg13g2_stdcell)
                     |                                  bias_en |  clamp |   ready --> ready
                     |                                   skarn_ls    skarn_ls
                     |                                      |            |
                 skarn_bias: constant-gm core, vcm 1.16 V, hold         |
                     | vbp vbn vcp vcn vcm hold                         |
   inp --+--------[ skarn_inbuf ]--a--[ skarn_gain1 ]--b--[ skarn_gain2 ]--[ skarn_outstage ]--+--> outp
         |           input buffer      pair + CMFB         class-AB, FVF      cascode mirrors   |
   inn --+                 nested Miller compensation: skarn_comp                    clamp ----+--> outn
         |                                                                                      |
         +---------------------- Rf 1.99 kOhm || Cf 1.0 pF per side (skarn_rmnet) -------------+
```

skarn_core holds the COA, the feedback network, the output clamp and the pin ties (files in
spice/core). skarn_afe adds skarn_bias, the level shifters and skarn_pintie, with the control
inputs as ports, and skarn_channel adds the sequencer. The benches include those two levels.

The core's drive, pin ties and clamp follow one hold, the NOR in skarn_bias of the bias
detector and the clamp line, so the clamp never holds outputs that the COA still drives.
skarn_pintie ties each pin to avss while avdd is absent, from the pin's own voltage, and the
running bias holds it off. The input buffer's mirror and pin devices are rows of unit
npn13G2 instances with emitter resistors, because the kit draws each instance's area on its
own whatever its Nx.

## Results

The figures below come from the clean-clone run of `.ci/run` of commit f7cfd6e on this machine
(22 min 40 s on the 8 cores, with an empty HOME): `signoff run` on signoff/skarn.toml, whose run
folders held them in build/signoff/skarn/spec, and on the configurations of the drawn blocks
beside it. signoff/skarn.toml ends in SIGNOFF OPEN, with two model rows open and recorded as out
of reach (below); signoff/skarn_core.toml ends in SIGNOFF OPEN with the core's area alone open;
signoff/skarn_bias.toml, skarn_ls.toml and skarn_pintie.toml end in SIGNOFF PASS. Since that
commit only documents have changed. Every bench simulates the
core, bias, level shifters and pin ties as the netlists extracted from their drawings (Magic
through `signoff extract`, with the npn13G2 self-heating switched off by
scripts/extracted_core.tcl) and the sequencer as Yosys's gate netlist, except the stability
bench, which carries its own schematic copy of the core with the loop joints. The channel
bench's rows print "on the schematic" because the sequencer's gates have no drawing of their
own yet; the run notes and each deck's cells.spice say which netlist ran. Slow is ss, wcs passives and HBT, 2.375 V, -40 C; fast is ff, bcs, 2.625 V, 105 C.
The wake, power-down and power-up benches drive skarn_afe's control inputs with real edges; the
channel bench alone runs skarn_channel with the sequencer's gates.

| Row (bench) | Limit | Slow | Typical | Fast | Netlist |
|---|---|---|---|---|---|
| -3 dB transimpedance bandwidth (ac) | >= 40 MHz | 55.0 | 62.3 | 74.0 | extracted |
| THD, 1 MHz, 400 uA peak (thd) | <= -50 dB | -87.1 | -97.3 | -104.3 | extracted |
| dynamic range, 1 kHz to 20 MHz (noise) | >= 60 dB | 71.2 | 69.7 | 68.3 | extracted |
| active power (channel) | <= 6 mW | | 4.15 | | extracted |
| settling to 1 % after en, 200 uA (channel) | <= 2 us | 1.33 | 1.27 | 1.22 | extracted |
| READY after en (channel) | <= 2 us | 1.42 | 1.42 | 1.42 | extracted |
| READY after settling (channel, project row) | >= 0 us | 0.09 | 0.15 | 0.20 | extracted |
| power-down current (power_down) | <= 2 uA | | | 0.018 | extracted |
| highest npn13G2 Vce, wake and power-down (channel) | <= 1.5 V | 1.13 | 1.15 | 1.16 | extracted |
| transimpedance, +-400 uA (channel) | 1.94 to 2.06 kOhm at tt, 1.76 to 2.24 | 2.168 | 1.991 | 1.821 | extracted |
| differential loop phase margin (stability) | >= 45 deg | 60.8 | 64.2 | 65.3 | schematic copy |
| common-mode and buffer loop phase margin, worst (stability) | >= 45 deg | 65.9 | 65.1 | 65.5 | schematic copy |
| peaking of the transimpedance (ac, project row) | <= 1 dB | 0.005 | 0.000 | 0.000 | extracted |
| output common-mode reference (ac, project row) | 1.135 to 1.185 V | 1.161 | 1.162 | 1.162 | extracted |
| common-mode input current to differential output, 10 MHz (cm_rejection, project row) | >= 60 dB | 71.4 | 72.9 | 74.7 | extracted |
| bias start-up (startup) | <= 1 us | 0.71 | 0.49 | 0.35 | extracted |
| wake at +-400 uA, worst sign: Vce, READY after settling, clamped and power-down vod (wake, project rows) | 1.5 V, 0 us, 50 mV, 50 mV | 1.126, 0.058, 3.5, 3.5 | 1.154, 0.146, 5.2, 5.2 | 1.161, 0.192, 7.6, 7.7 | extracted |
| wrong-sign output after the clamp release, +-400 uA, worst sign (wake, project row release_excursion) | <= 80 mV | 55.5 | 40.8 | 17.5 | extracted |
| held off with +-200 uA per pin: Vce, pin voltage (power_down, project rows) | 1.5 V, 50 mV | 0.670, 23.8 | 0.682, 28.4 | 0.589, 33.5 | extracted |
| power-up with +200 uA per pin, highest Vce (powerup, skarn_afe, project row) | <= 1.5 V | 1.181 | | | extracted |
| q2 headroom, +200 uA per pin (headroom, project row) | >= 0.12 V | 0.151 | | | extracted |
| overload +-800 uA, worst sign: Vce, recovery, drive (step, project rows) | 1.5 V, 0.5 us, 270 uA | 1.035, 0.117, 272.1 | 0.887, 0.078, 397.3 | 0.821, 0.036, 400.0 | extracted |
| full-scale step slew and overshoot, +400 uA (model bench's transistor step, figures) | | 15.7 V/us, 24.1 % | 27.3 V/us, 28.4 % | 45.2 V/us, 31.4 % | extracted |
| offset sigma, 20 samples (offset, stretch) | <= 2 uA | 1.07 | 1.31 | 1.63 | extracted |
| THD at typical (thd, stretch) | <= -60 dB | | -97.3 | | extracted |
| model bandwidth against the transistors, the fit's residual (model) | <= 10 % | 1.26 | 0.97 | 0.66 | model and extracted |
| model's own -3 dB bandwidth (model, project row) | >= 40 MHz | 54.3 | 61.7 | 73.5 | model |
| model's own THD, 1 MHz, 400 uA peak (model, project row) | <= -50 dB | -87.3 | -97.4 | -104.3 | model |
| model against the transistors, +-100 uA steps (model, project row, out of reach) | <= 3 % | 7.08 | 4.79 | 3.50 | model and extracted |
| model against the transistors, 5 MHz sine of 200 uA peak (model, project row) | <= 3 % | 1.51 | 0.24 | 0.23 | model and extracted |
| model's HD3 against the transistors', 2 MHz, 400 uA peak (model, project row, out of reach at fast) | <= 6 dB | 2.07 | 2.90 | 6.18 | model and extracted |
| failed checks of the sequencer bench (logic) | 0 | | 0 | | RTL, gates and model |
| unknown outputs after reset (logic) | 0 | | 0 | | RTL and gates |
| worst setup and hold slack, slow and fast Liberty, 5 % derate (flow) | >= 0 ns | | 38.79, 0.106 | | routed skarn_seq |
| routing, antenna and DRC violations (flow) | 0 | | 0 | | routed skarn_seq |

Each drawn block has its own configuration of kind analog with zero DRC errors, an LVS match
and one row on the block alone: the core's bandwidth in skarn_afe (55.0 MHz at slow), the bias's
start-up alone (bias_alone_startup, at most 1 us: 0.61, 0.40 and 0.27 us at slow, tt and fast),
the level shifter's static avdd current (static_current, at most 25 nA: under 0.9 nA) and the
pin ties' held pin voltage with avdd absent (pintie_pin_held, at most 1.5 V: 1.17, 1.05 and
0.90 V). The core measures 248.6 um by 368.5 um (91,612 um2) against the 62,500 um2 of the
floorplan, which stays unmet with the three recorded attempts in signoff/pending; the bias
measures 91 um by 289 um, the level shifter 39.3 um by 21.0 um and the pin ties 56.2 um by
41.7 um. Each layout script prints the centroid distance of its matched groups, and
doc/layout.rst holds those tables, the twin-net capacitances and the pictures. The project's
rule measurement (make rules) finds no LU.b or wide-metal violation on any drawn block. Runs
outside CI (crossings, supply order and power-up with pin current, supply rejection, the
model's speed) are in doc/verification.rst, the open-loop figures of the amplifier and the
supply rejection in the datasheet, and the run time of each bench in the verification record's
section "CI run time".

Two rows of the model are open. Its +-100 uA steps differ from the transistors' by up to 7.08 %
of the step at slow (3 % allowed), and its third harmonic at 2 MHz is 6.18 dB from the
transistors' at fast (6 dB allowed); doc/model_step and doc/model_hd3 record the attempts, and
signoff/pending gives the reasons. The row model_bandwidth compares the model with the same ac
run that its poles and delay are fitted to, so it is the fit's residual; the step, sine and
harmonic rows are the comparison on records that no fit uses.

Four planted faults are caught in the same run, each a patch in tests/faults applied to a copy:
the bias start-up pull-down with its gate on avss, in the drawing and the schematic (bias_startup
fails, 2.0 us at tt), the bias core's emitter resistor drawn at twice its length (the model's own
THD fails, -21.9 dB at slow), the clamp released on entry to WAKE (the sequencer bench fails
with 571 failed checks) and a port label of the drawn core on the wrong net (LVS fails).

Rows that are not met yet, and every part that is not built yet, are listed in signoff/pending
with their figures and reasons.

## Model, sequencer bench and flow

The real-number model (model/skarn_channel.sv, module skarn_channel_model) has the channel's
pins, with pin currents and output voltages as reals, and contains the RTL sequencer, so that
en, clk and rst_n act as on the transistors: the outputs stay clamped together in OFF and
WAKE, the output common mode rises after the release, and READY follows the sequencer. In the
loop the differential output follows

    target  = -Rm (Iin + a3 Iin^3)
    e       = target - vod
    du/dt   = wu g(e(t - delay)),   g(e) = e - b3 e^3,   |u - vod| <= windup
    dvod/dt = slew tanh(wp (u - vod) / slew)

The integrator u stands for node a, whose swing the anti-parallel diodes limit (the windup
bound), u - vod for the drive of the first gain stage's pair, whose tail current into the inner
Miller capacitors sets the slew, wp for the inner loop, and the delay for the poles of the input
buffer and mirrors beyond them, all inside the loop, where in a current-mode loop the delay is a
stability term.
The cubic b3 sits on the loop's error, so the distortion grows as the loop gain falls; beyond
the knee where the cubic would turn the drive round it stops growing. The linear part is
exact for each step: the loop steps at the delay divided into whole steps of at most 1 ns, so
the delayed error is always one already stored, and the integrator and the output pole are
updated in closed form for an error that is linear across the step, with the pair's departure
from its linear drive added as a constant over the step. Only where the pair is more than half
steered or node a winds up is the step split into fifty and integrated in full. The model
runs in Icarus Verilog 13, because the sequencer's testbench around it runs there too, so one
simulator covers the RTL, the gate netlist and the analog behaviour.

Its parameters are never typed in. The command bench `model` (benches/model.tcl) simulates
skarn_afe with the extracted core at the corner it is run at, through ngspice, and fits the
model to some of the records: the transfer curve (Rm and a3, a cubic over +-400 uA), the ac
response (two poles fitted to the magnitude up to 1.25 times the -3 dB point, the excess phase
that they leave as a delay, and from these wu, wp and the loop's delay fitted in magnitude and
phase by a simplex search over the same range), a full-scale step (slew, then the windup
fitted to the overshoot), a full-scale 1 MHz sine (b3 fitted to its third harmonic) and a wake
(vcm settling and the output common mode's time constants). It writes skarn_channel.params and
runs the model with it in Icarus. The row model_bandwidth compares the model's own -3 dB point
with the transistors', which is the residual of the fit to that same ac run, not a prediction.
The comparisons are the records that no fit uses: steps of +100 and -100 uA with 2 ns edges
(model_step_error), a 5 MHz sine of 200 uA peak (model_sine_error), each the largest difference
of the model's vod from the transistors' in per cent of the transistors' peak, and the third
harmonic of a full-scale sine at 2 MHz (model_hd3_error). `make model-speed` times the model and
the transistors on the same record (verification record, section "Model speed").

The command bench `logic` (benches/logic.tcl) runs the model bench's fit at the typical corner
again (`tclsh benches/model.tcl fit`, the transistor runs that the fit needs without the
comparisons, because signoff gives no order between benches and the model's parameters must
come from a run) and then, in Icarus, the self-checking sequencer testbench on the RTL and on the gate
netlist of `make seq`: en edges at every phase of the clock, en dropped in every cycle of WAKE
and SETTLE, en pulses too short to be seen and just long enough, reset in mid-sequence, outputs
that change only on a clock edge and never glitch, and, with the model around the RTL, READY
no earlier than 1 % settling of the differential output at +-200 and +-400 uA. The reset test
counts unknown outputs after reset on the RTL and on the gates with en at 0, 1 and x.

The command bench `flow` (scripts/flow.tcl) runs OpenROAD-flow-scripts on skarn_seq for
ihp-sg13g2 with the configuration in flow/skarn_seq: a 20 MHz clock, a 5 % derate, repair
against the slow and fast Liberty corners with a 0.1 ns hold margin, two cores and a fixed
seed. It then times the routed block with its extracted parasitics once for each corner with
only that corner's Liberty loaded, and counts the detailed router's violations, the antenna
violations and the KLayout DRC markers. The density rules are left to the filled chip, so the
DRC count leaves them out; one DRC run with them on, made while the script was written, gave
15 density markers on the bare block.

## Use

On a fresh machine with the IHP SG13G2 kit under $PDK_ROOT:

    make channel      # builds the sequencer netlist and runs the channel at the typical corner
    make test         # the measurement tests, the layout rule tests and `make rules`, then
                      # `signoff run` on every configuration in signoff/
    make gds          # draws the core, bias, level shifter and pin ties in build/gds
    make pex          # extracts them for the benches (build/pex, and build/extracted for the pin ties)
    make inbuf        # types out the input buffer's rows of unit npn13G2 (spice/core/skarn_inbuf.spice)
    make rules        # LU.b and the wide-metal spacing rules measured on each drawn block
    make picture      # the pictures of the drawn blocks in doc/, from the drawings
    make crossings    # outside CI: ac, startup and channel at the crossings of the corners
    make twins        # wiring capacitance of each twin net pair of the extracted core
    make supplies     # outside CI: the channel with each supply order, ramp and pin current at power-up
    make rejection    # outside CI: avdd ripple rejection at zero and full-scale input, and 20 samples at tt
    make coa          # outside CI: the core's amplifier open loop
    make model        # the model bench at the typical corner
    make model-speed  # outside CI: the model's and the transistors' simulated us per second at tt
    make flow         # the sequencer through the stock OpenROAD flow, in build/flow
    make plots        # the datasheet's plots (doc/img) from a sign-off run's records, with gnuplot

`make` alone builds everything that the benches include: the sequencer synthesised by Yosys
to sg13g2_stdcell and written as a SPICE subcircuit (build/skarn_seq), the Vce probe lists of
the transient benches (build/probes, walked on the extracted core and bias), the drawn core
(build/gds/skarn_core.gds, by layout/skarn_core.py in $PYTHON_EXE with the klayout module), its
extracted netlist (build/pex/skarn_core.spice), the drawn bias and its extracted netlist
(build/gds/skarn_bias.gds by layout/skarn_bias.py, build/pex/skarn_bias.spice, with the
npn13G2 self-heating switched off as on the core), the drawn level shifter and its extracted netlist
(build/gds/skarn_ls.gds by layout/skarn_ls.py, build/pex/skarn_ls.spice), the drawn pin ties
(build/gds/skarn_pintie.gds, by layout/skarn_pintie.py) with their extracted netlist
(build/extracted/skarn_pintie.spice) and the operating-point hints of the skarn_afe benches, from
the startup bench at each corner, once on the extracted blocks (build/nodeset.inc), once on the
schematic core with the other drawn blocks extracted for the stability bench's copy
(build/nodeset_stability.inc) and once on the schematic for the open loop outside CI
(build/nodeset_schematic.inc).

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Yosys
(read_slang built in), Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME,
/opt/orfs/flow where unset) and KLayout, Tcl 8.6, Python with the klayout module (as
$PYTHON_EXE; .ci/run installs klayout from PyPI where it is missing) and the IHP SG13G2 kit.
`make plots` also needs gnuplot, which CI does not use. The layout script, the rule
measurement and the picture are Python because they use KLayout's geometry; the other scripts
are Tcl. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Repository

| Path | Contents |
|---|---|
| spice/ | hand-written subcircuits: skarn_bias, skarn_ls, skarn_pintie, skarn_core, skarn_afe, skarn_channel |
| spice/core/ | the sub-blocks of skarn_core, hand-written, except skarn_inbuf.spice, which skarn_inbuf.tcl beside it writes |
| layout/ | skarn_core.py (the drawn core), skarn_bias.py (the drawn bias), skarn_ls.py (the drawn level shifter), skarn_pintie.py (the drawn pin ties), each of which prints its centroid table, centroid.py (centroid distances of the matched groups), rules.py (LU.b and wide-metal spacing), picture.py |
| rtl/ | skarn_seq.sv, the wake sequencer |
| model/ | skarn_channel.sv, the real-number model of the channel |
| flow/ | the OpenROAD flow configuration of skarn_seq: design configuration, constraints, routing tracks and the final timing script |
| benches/ | ngspice decks (among them bias.sp, level_shift.sp and pintie.sp for the drawn blocks' own configurations), their Tcl post scripts, the measurement library (measure.tcl), the model, model speed and logic command benches with their Icarus testbenches (model_bench.sv, logic/), and outside_ci.toml for the runs kept outside CI |
| scripts/ | synthesis (synth_seq.tcl), gate netlist to SPICE (blif2spice.tcl), Vce probe lists (vce_probes.tcl), nodesets (nodesets.tcl), the extracted core for the benches (extracted_core.tcl), the OpenROAD flow and its report readers (flow.tcl, flow_reports.tcl), the datasheet's electrical table (electrical_table.tcl) and plots (plots.gp), the twin-net capacitance (twin_nets.tcl) |
| signoff/ | skarn.toml (kind models), skarn_core.toml (the drawn core, kind analog), skarn_bias.toml (the drawn bias, kind analog), skarn_ls.toml (the drawn level shifter, kind analog), skarn_pintie.toml (the drawn pin ties, kind analog), the locked limits (skarn.limits.toml) and the pending list |
| tests/ | run.tcl for the measurement code, the report readers and the stability bench's copies (with logic_test.tcl, wake_test.tcl and twin_nets_test.tcl), rules_test.py for the rule measurement, faults/ for planted faults |
| doc/ | datasheet, layout document, design review, design failures, verification runs outside CI, the recorded attempts of the rows out of reach (core_area/, model_step/), the layout pictures (generated by `make picture`) |
