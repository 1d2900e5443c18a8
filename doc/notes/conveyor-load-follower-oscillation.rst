Load follower oscillation in the NMOS regulating amplifier
==========================================================

1 Failure
---------

With the load gate of the NMOS regulating amplifier driven through a source
follower, the copy error at 0 nA grew from -43 pA in the first integrate
phase to -118 pA in the second one at ff and 70 C. The diode node of the
load wandered between 0.05 and 0.19 V over tens of microseconds, and dn2
drifted 4 mV below xn. The operating point showed nothing wrong.

2 Cause
-------

A diode connection through a follower is a two-pole loop with high gain. The
load drain is a high-impedance node and the load gate carries the gates of
six long devices, so the loop relaxed slowly instead of settling.

3 Fix
-----

The follower was removed and the load is a plain diode-connected stack (see
the note on the regulating amplifier offset). The second integrate phase now
gives the same error as the first, -42 pA at ff before this change of load
size and +2 pA after it. The copy testbench judges the second phase of two.
