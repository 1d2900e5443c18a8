NMOS mirror regulating amplifier offset
=======================================

1 Failure
---------

The NMOS output regulating amplifier held dn2 1.1 to 3.8 mV away from xn
before any mismatch. The mirror output then moved by 0.05% per millivolt at
ff and 70 C, so 20 nA of IQ gave about 10 to 40 pA of error at 0 nA.

A source follower that lowered the load gate by about 0.2 V matched the load
drains at tt, but not at ss or ff, and it later caused a slow oscillation
(see the note on the load follower).

2 Cause
-------

The amplifier output (cn2) sits one cascode gate-source voltage above dn2,
while the diode side of its NMOS load sits at one load gate-source voltage.
Long NMOS loads have a low Early voltage at 0.1 to 0.25 V, so the load
currents differed by up to 10%.

3 Fix
-----

Each load device is a stack of four 3u/10u units, which raises the load gate
voltage to about the level of xn and gives 120 um2 of area for matching. The
pair device on the output side is 4% wider (6.25u against 6u), which cancels
the remaining systematic offset. The offset at 0 nA is now within 0.6 mV at
every corner, and 1.3 mV at 50 nA.

The random offset (about 0.65 mV sigma) is not cancelled by DEM. At ff and
70 C the mirror moves by 0.07% per millivolt, so it still sets most of the
spread of the copy error at 1 nA there (see the DEM settling note). Larger
loads shifted the systematic offset differently at each corner, and a larger
pair loads xn.
