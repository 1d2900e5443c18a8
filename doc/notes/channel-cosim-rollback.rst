=========================================
Channel: logic in d_cosim lost clock edges
=========================================

1 Failure
=========

The first whole-circuit decks ran the conversion logic in Icarus through
ngspice's d_cosim model, with the bench clock reaching it through an
adc_bridge. After the blocks were finished, a deck at +40 nA integrated for
116 cycles with the trim pins at 16, and the next frame started 237 cycles
after the first instead of 288. dem rose 52 cycles after the integrate start
instead of 64. With the clock made a digital oscillator, the same deck stopped
with 362 errors "time reversal in Icarus Shim VPI" during de-integration.

2 Cause
=======

d_cosim advances the co-simulator to each analog time point that it is called
at, and it cannot take that back. The model's own source describes it as a
co-simulation "with no support for abandoning the current timestep". When
ngspice rejects a time step after the call, which happens at the comparator's
strobe edges, the clock edge that Icarus has already seen is sent a second
time, or the next call asks for an earlier time. A larger trtol did not help:
a run with trtol = 1000 still gave 45 time reversals in 40 us.

3 Fix
=====

The whole-circuit decks run the synthesised logic as XSPICE gates and flops
(flow/xspice.tcl maps the RTL to two-input gates and flops, and
flow/gates_to_xspice.tcl writes the subcircuit). ngspice backs these up with
the analog time step. The clock that drives them is a digital oscillator,
so the clock adds no analog breakpoints. The channel still sees every control
signal through a kit buffer with real edges. With the gates, the conversion
deck at the typical corner gave exact codes of +45.00 and -44.91 at +/-20 nA
and frames of exactly 288 cycles. The RTL itself is checked in Icarus by the
logic bench.
