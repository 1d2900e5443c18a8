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
on xn and xp 36.3 to 38.3 pA. On a later layout (commit c9aac9b, 29.7 to
31.7 pA) the couplings of the drains to their own switch nodes (xn, dn2, xp,
dp2 and the other drain of the pair) made no difference when taken out, but
without the rest of their wiring the error was 8.4 to 10.1 pA. That rest is
only 3 to 4 fF a drain: substrate, the supplies, and a few tenths to 1.6 fF
from foldr and a3o, which ran on tracks and risers beside them. The
mechanism was not isolated further. A likely one is that every swap moves a
drain between the diode and the output side, and the charge that such a
capacitance holds against a node that moves differently goes with it. The
NMOS mirror had also sat four and five rows below its switches,
with the drains of its stacks at the outer ends.

3 Fix
-----

The NMOS mirror quad is placed in the two rows directly below its switches,
and its stacks are turned so that all four drains meet at the centre of the
quad, which keeps each device common-centroid. The PMOS mirror is one row
above its switches. A mirror drain keeps a free track, a riser column of
1.8 um and 0.8 um to foreign stubs from every net but its own switch nodes
and the supplies, as the DEM phases do. On commit ecdc23d foldr couples
0.48 fF onto na and a3o 0.26 fF onto pc. The copy bench (no mismatch
samples) then gives:

========  ===============  ==================
corner    extracted (pA)   schematic (pA)
========  ===============  ==================
tt        17.2 to 19.2     12.8 to 13.9
slow      16.2 to 17.9     8.4 to 9.3
fast      5.1 to 11.1      1.5 to 6.1
========  ===============  ==================

The schematic column is spice/conveyor.spice without wire loads. The
switches still sit at the left end of their rows, beside the DEM inverters,
so the drains run about 40 um to them. Mismatch samples were not run.
