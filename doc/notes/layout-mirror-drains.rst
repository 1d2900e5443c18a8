Mirror drain wiring in the conveyor layout
==========================================

1 Failure
---------

With the DEM phases balanced (commit d3d3fa0), the copy bench at the typical
corner (no mismatch samples, bench of this tree) gave error_1n_pa of 33.9 to
36.2 pA on the extracted layout, against 12.8 to 13.9 pA on the schematic
without wire loads.

2 Cause
-------

The run was repeated with the extracted wiring of a few nets taken out. Without
the wiring on the mirror drains (na, nb, pc, pd) the error fell to 3.5 to
4.7 pA. Without that on dn2 and dp2 it read 35.7 to 37.8 pA, and without that
on xn and xp 36.3 to 38.3 pA, so only the drains matter. They carried 24, 22,
12 and 13 fF of wiring, where the schematic had estimated 5 fF each. Every
swap moves a drain between the diode and the output side, and the charge on
its capacitance goes with it. The NMOS mirror sat five rows below its
switches, with the drains of its four stacks at the outer ends.

3 Fix
-----

The NMOS mirror quad is placed in the two rows directly below its switches,
and its stacks are turned so that all four drains meet at the centre of the
quad, which keeps each device common-centroid. The PMOS mirror is one row
above its switches. On commit c9aac9b the drains carry 18, 13, 13 and 12 fF,
and the copy bench gives error_1n_pa of 29.7 to 31.7 pA at the typical corner
and 3.0 to 9.2 pA at the fast corner, against 12.8 to 13.9 and 1.5 to 6.1 pA
on the schematic without wire loads. This is a partial fix. The switches
still sit at the left end of their rows, beside the DEM inverters, so the
drains run about 40 um to them.
