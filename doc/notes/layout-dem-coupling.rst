DEM phase coupling in the conveyor layout
=========================================

1 Failure
---------

The copy bench at the fast corner (no mismatch samples, bench of this tree)
gave error_1n_pa of 1.5 to 6.1 pA on the schematic without wire loads and
5.5 to 10.9 pA on the extracted layout of commit c9c42b4. Three uncommitted
variants of that commit, which moved the DEM switches and inverters to the
right end of their rows or spread the tracks, raised it to 54 to 84 pA,
although the first of them cut the coupling of demt onto gn from 2.0 to
0.2 fF. iout_0n_pa moved between -213 and +31 pA in the same runs, against
+3.1 pA on the schematic.

2 Cause
-------

demt and demb swing the full supply in opposite directions at every swap.
Where one of them couples more than the other onto a node, each swap leaves
a net charge there. On iout it lands in the integrator directly, and on a
mirror drain (na, nb, pc, pd) it is copied to iout when the switches change
over. In the copy bench one swap falls on the start of the integrate phase,
so the charges of the two swaps do not cancel. In one variant demt coupled
0.59 fF more than demb onto iout, about 0.78 fC per swap at 1.32 V or 61 pA
over a 12.8 us integrate phase, and the copy error read 54 to 62 pA. The
long DEM tracks ran beside the cascode gates and the mirror drains, and
Metal4 risers of the mirror drains ran over the Metal2 gate stubs of the
switches.

3 Fix
-----

The switch arrays and their inverters are placed at the left ends of the
two middle rows, one above the other, so the DEM phases run a few um only.
The iout cascodes sit beyond the Mn device and the bias diode, away from the
inverters. A DEM track keeps a free track from any other signal beside it,
and a riser keeps 1.8 um from risers of the other kind and 0.8 um from their
stubs. The difference between the demt and demb couplings, read from the
extraction of commit d3d3fa0 (`signoff extract`), is within 0.02 fF on iout,
na, nb, pc, pd, xn, xp, dn2, dp2, cn2 and cp2, 0.06 fF on gn and 0.14 fF on
we. The copy bench at fast then gives error_1n_pa of 3.2 to 9.8 pA and
iout_0n_pa of -25.5 pA on the extracted layout. Mismatch samples were not
run.
