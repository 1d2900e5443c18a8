================================
Bias generator: vdump margin
================================

1 Failure
=========

The local-loop testbench gave the vdump buffer 51.5 degrees of phase margin
at the fast corner (55.4 at tt, 59.1 at slow), the lowest of every loop in
the channel once the conveyor's regulators were raised (loops bench,
samples 0, commit a2caede, worst of -120, 0 and +120 nA dumped).

2 Cause
=======

At ff and 70 C the crossover rose to 1.9 MHz on the 10 pF load, where the
pole at the gate of XB2 (set by the long shunt diode XB5 on dx) already
takes about 40 degrees.

3 Fix
=====

The load XCD grew to 15 pF (100 um square). The crossover at the fast
corner fell to 1.4 MHz and the margin rose to 60.8 degrees there (working
copy of the same bench). The loops testbench then gave 55.5 degrees as its
worst loop at every corner, the NMOS output regulator of the conveyor at
-50 nA when slow (commit fae09d4). Start-up still settles within 1.7 to
11.8 us at the three corners (startup bench, samples 0).
