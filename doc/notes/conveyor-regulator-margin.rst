Conveyor regulator phase margin
===============================

1 Failure
---------

The local-loop bench gave the PMOS output regulator 47.6 degrees at the
slow corner with +50 nA input once the conveyor was fed from the bias
block, and the NMOS output regulator 53.6 degrees at -50 nA. The row asks
for 45 degrees, and the drawn conveyor will add capacitance on dp2 and dn2.

2 Cause
-------

At +50 nA the PMOS mirror carries only IQ less the signal share, about
7 nA at the slow corner. The second pole of the loop sits at dp2, set by
the transconductance of the small cascode XPcas2 at that current against
the gate of the amplifier's input device and the wire load. It fell to
about 160 kHz, close to the crossover. The NMOS regulator has the same
case at -50 nA.

3 Fix
-----

XCp2 grew from 0.6 pF to 1.0 pF (26u square) and XCn2 from 0.6 pF to
0.73 pF (22u square). The figures below are from the loops bench at the
slow corner (schematic, samples 0), worst of 1, +50 and -50 nA.

=========================  =======  ========  ========
loop                       before   0.73 pF   1.0 pF
=========================  =======  ========  ========
NMOS output regulator      53.6     56.0
PMOS output regulator      47.6               58.9
=========================  =======  ========  ========

The DEM settling of the NMOS mirror slows with XCn2 (see the note on DEM
settling), so it was raised only as far as the margin needs.

With the longer NMOS regulator loads of the note on the copy error at fast,
the loops testbench gives the conveyor's regulators the margins below
(schematic, samples 0, commit fae09d4), worst of 1, +50 and -50 nA.

=========================  =====  =====  =====
loop                       tt     slow   fast
=========================  =====  =====  =====
NMOS output regulator      60.6   55.5   73.1
PMOS output regulator      68.3   60.9   75.7
=========================  =====  =====  =====
