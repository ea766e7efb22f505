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
