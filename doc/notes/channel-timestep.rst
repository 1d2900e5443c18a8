=============================================
Channel: whole-circuit runs stop on time step
=============================================

1 Failure
=========

Whole-circuit decks with the logic as XSPICE gates stopped with "Timestep too
small ... cause unrecorded" at a falling clock edge, where strobe rises and
the comparator latches. With gear integration this happened in the rippled
run at tt (16.05 us), in the conversion run at the slow corner (133.2 us) and
in trim held points at 1.08 V.

2 Cause
=======

The cause is not known. Each stop falls on a comparator decision during
de-integration, where the latch regenerates within a nanosecond while the
XSPICE gates and bridges schedule events 10 to 200 ps apart. A larger itl4
and a minimum breakpoint spacing of 20 ps did not help.

3 Fix
=====

The front end of the whole-circuit decks sets trapezoidal integration and a
10 TOhm shunt on every node (50 fA at 0.5 V). With both, the slow conversion
run completed, and so did the rippled run at slow and fast. The rippled run
at tt still stops at 16.35 us, and trim held points at 1.08 V still stop, so
the fix is partial. These runs are listed as open.
