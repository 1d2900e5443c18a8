===================================
Comparator: input gate leakage
===================================

1 Failure
=========

With an 8/1 PMOS input pair the comparator drew 18.5 pA from vint at
vint = 0.32 V and 9.2 pA at 0.5 V, fast and hot (ff, 1.32 V, 70 C). With the
integrator's own 2.1 pA at 0.5 V this passed the 10 pA that the accuracy
budget of the linredox architecture (section 5.3) allows for leakage at
70 C.

2 Cause
=======

vint drives the gate of one input device directly, and the thin oxide
tunnels. The leakage grows with the source-gate voltage, so it is largest
with vint low, and part of it scales with width (the overlap edges) rather
than area. A 4/0.5 pair still drew 7.8 pA at 0.32 V.

3 Fix
=====

The input pair is 2/0.5. It draws 4.8 pA at vint = 0.32 V and 2.5 pA at
0.5 V when fast and hot. The offset sigma rose from about 4 mV to about
5 mV (eight mismatch seeds at tt), which the residue cancels. Delay,
hysteresis and kickback are unchanged or better.
