Gate and junction leakage at the fast corner
============================================

1 Failure
---------

At ff and 70 C the copy error at 1 nA was 100 to 130 pA, against 7 to 15 pA
at tt and slow, with DEM on or off. Later, with the OTA load mirror moved to
the bottom, the error at tt rose from 16 to 25 pA without mismatch.

2 Cause
-------

Thin-oxide gate tunnelling and junction leakage reach tens of picoamperes at
70 C. The cascode terms were read from the device currents at the operating
point, and the gate terms of the later design were found by turning the gate
current off in single device groups. The table below gives the share of each
term in iout at 0 nA.

========================================  ======  ==========
device group                              corner  share (pA)
========================================  ======  ==========
PMOS output cascode, 80u wide, gate       fast    -97
PMOS output cascode, 80u wide, junction   fast    -88
NMOS mirror stacks, gate, five units      fast    -41
Mp, gate to drain                         fast    +14
PMOS mirror pair, gate                    fast    +14
OTA input pair, 320 um2, top load        fast    -6
OTA input pair, 320 um2, bottom load     tt      +17
========================================  ======  ==========

The gate current of a diode-connected mirror is drawn from its input node
and never reaches the output. The gate current of the OTA input device at WE
leaves WE without passing through the followers, so it is not copied either.
Its sign and size follow the fold node voltage, which the new OTA raised from
0.15 to 0.30 V.

3 Fix
-----

The PMOS output cascode is 2u/0.5u, driven through the level-shift follower
of the PMOS regulating amplifier. The NMOS mirror stacks have three units
instead of five, which cuts their gate area by 40% and keeps the diode just
in saturation. The OTA input devices are 80u/1u instead of 160u/2u. Without
mismatch the copy error at 1 nA is now 14 to 16 pA at tt and 3 to 5 pA at
ff. The leakage terms do not cancel with DEM and follow the thin-oxide
current of the process, so they set a floor under the copy error at 1 nA at
every corner.
