Copy error at 1 nA on the extracted conveyor
============================================

1 Failure
---------

On the extracted conveyor of commit 0b87b52, copy_error_1n reached 74.5 pA
at the fast corner, sample 5 (`signoff sim signoff/linredox.toml copy
--corner fast --samples 16`), against the specification's 50 pA. The
schematic of the same conveyor gave 37.5 pA there. The terms that the copy
bench prints over the 16 samples are given in the table below.

======  ======================  ===================  ==================
corner  offset_nmos_mv, mean    dem_settling_pa,     residue_static_pa,
        (sigma)                 mean                 mean
======  ======================  ===================  ==================
tt      -1.33 (0.49)            -17.3                2.8
slow    -1.60 (0.49)            -11.2                1.8
fast    -0.53 (0.47)            -15.8                -10.9
======  ======================  ===================  ==================

2 Cause
-------

2.1 Finger split
~~~~~~~~~~~~~~~~

The layout splits devices into fingers that the schematic stated as single
devices (the NMOS mirror stacks, both regulating-amplifier pairs, the PMOS
mirror, the bias diodes and the OTA sinks and sources). The copy bench at
the fast corner without mismatch (`--samples 0`, commit 0b87b52) gives the
following operating-point figures.

=====================================  ===========  ===========  ===========
netlist                                residue      offset NMOS  offset PMOS
=====================================  ===========  ===========  ===========
schematic as stated                    +3.7 pA      -0.29 mV     -1.20 mV
schematic with the layout's fingers    -5.6 pA      -0.52 mV     -0.75 mV
extracted layout                       -15.8 pA     -0.52 mV     -0.75 mV
=====================================  ===========  ===========  ===========

With the fingers stated (ng), the regulator offsets of the schematic equal
those of the layout exactly. The narrower mirror fingers raise xn from
0.123 to 0.134 V. The remaining 10 pA of static residue is not wiring. The
extracted devices carry pre_layout=0, which shortens the modelled gate
overlap and so its tunnelling current, and the leakage balance around the
mirrors moves with it.

2.2 DEM phase coupling
~~~~~~~~~~~~~~~~~~~~~~

The earlier balance of the DEM phases covered demt and demb only. The
inverter nodes dem1 and dem2 swing too. Magic couples Metal4 risers by their
sides out to 8 um, and the riser of pc stood 5.6 um from that of dem2, so pc
took 0.21 fF from dem2 against 0.06 fF on pd. Counting dem, demt and dem2
against dem1 and demb, the net phase coupling was 0.185 fF on pc and
0.044 fF on pd. Taken out of the netlist, it moved the error at 0 nA from
-16.0 to -37.2 pA at fast, so it had hidden part of the offset.

The bench's dem_settling_pa is iout at 0 nA less the static residue, and
it also holds charge that really flows through WE. At fast, dem2 couples
0.26 fF onto gn, and the potentiostat sends -17.4 pA of equivalent charge
through the electrode in each window. The error rows subtract the charge
at WE, so this term does not reach copy_error_1n.

2.3 Spread over samples
~~~~~~~~~~~~~~~~~~~~~~~

With the phases balanced, the error at 0 nA (q_out less q_in of the 0 nA
run of the copy bench's deck, with its two operating points) was fitted
over the 16 samples at fast. It follows 35.6 pA per mV of NMOS regulator
offset and 13.1 pA per mV of PMOS regulator offset, with 6.7 pA left over.
The NMOS term is the static sensitivity of the mirror at its 0.13 V drain.
The PMOS term is a settling term: each swap moves the charge of a PMOS
mirror drain (about 12 fF of wiring and the devices' own junctions) across
the PMOS regulator's offset, always with the same sign. Without the
wiring on pc and pd it fell to 8.4 pA per mV. The error then ranged from
-91.9 to +9.7 pA (sigma 25.4 pA), so no skew could bring the worst sample
under 51 pA at fast. Doubling the length of the NMOS regulator loads left
the spread of its offset at 0.48 mV, while doubling the width of its pair
cut it to 0.33 mV, so the pair sets most of it.

Note that the mismatch draws follow the device order of the extracted
netlist, so a layout change that adds devices or moves rows draws another
set of 16 samples.

3 Attempts
----------

Each attempt below was judged by the reduced deck of section 2.3 at every
corner over the 16 samples (range of the error at 0 nA, which copy_error_1n
exceeds by up to 2.5 pA), and the third by the copy bench as well.

The table below lists them. The first two were not committed. The first
states the fingers and keeps the DEM risers apart at the sizes of commit
0b87b52. The second
adds the load dummies, a 12u and 11.9u NMOS regulator pair, an 8u/20u PMOS
regulator pair and 12u PMOS loads. The third returns the NMOS pair to 6u
and 5.96u (commit 44d89c3).

=======  ================  ================  ================
attempt  fast (pA)         tt (pA)           slow (pA)
=======  ================  ================  ================
1        -91.9 to 9.7      -42.9 to 14.9     -27.6 to 28.4
2        -44.3 to 25.8     -44.9 to 22.1     -21.4 to 33.0
3        -21.6 to 64.8     -25.7 to 37.7     -10.2 to 40.1
=======  ================  ================  ================

In the second attempt the larger NMOS pair cut the spread of its offset by a
third but loaded xn, and the tail of each DEM step grew to 30 pA per nA of state
difference at tt. On the same draws, the 6u pair halved the spread at tt
(sigma 12.2 against 19.9 pA). The third attempt gave copy_error_1n of
66.9 pA at fast, sample 13 (copy bench, commit 44d89c3), a sample whose
NMOS offset lies 2.5 sigma above the mean, and the larger PMOS pair and
loads cut the local loop phase margin to 38.1 deg at slow (loops bench).

4 Fix
-----

The schematic states the layout's finger split. The DEM risers keep
8.4 um from every mirror-drain riser, and a drain riser keeps a free
column from its own switch nodes. The NMOS load stacks have dummies at
their row ends, 10 um long instead of 40 um, since only their inner edge
faces the array. The PMOS regulator pair is 4u/20u (80 um2), drawn in two
rows common-centroid with dummies, and its loads are unchanged. The skew of
XPa2o is 0.7% (5.96u), which centres the error over the three corners. The
local loop phase margin is then 48.5 deg at slow (loops bench, commit
e1a7dfe). On the same commit the potentiostat loop keeps 74.8 deg (loop
bench), the WE potential error is -3.79 mV at 3 sigma over 30 samples, the
gain asymmetry 1.04 % over 16 samples (we and asym benches, worst at
slow), and `signoff run signoff/conveyor.toml` passes DRC, LVS and its
loop row. The block grew to 154 by 134 um (20,719 um2).

The copy bench then gives the figures below on the extracted conveyor of
commit e1a7dfe (`signoff sim signoff/linredox.toml copy --corner CORNER
--samples 16`), each the worst over the 16 samples.

=====================================  ==============  ==============  ==============
figure                                 tt              slow            fast
=====================================  ==============  ==============  ==============
copy_error_1n                          25.2 pA (s4)    20.8 pA (s11)   27.9 pA (s3)
copy_error_50n                         0.12 %          0.15 %          0.49 %
offset_nmos_mv, mean (sigma)           -0.54 (0.38)    -0.87 (0.38)    0.42 (0.38)
offset_pmos_mv, mean (sigma)           0.34 (0.94)     0.75 (0.95)     -0.79 (0.93)
residue_static_pa, range               -17.9 to 20.7   -20.7 to 18.3   -18.3 to 28.8
=====================================  ==============  ==============  ==============

The margin rests on the draw. With the sensitivities of section 2.3, the
sigma of the error at fast is 15 to 21 pA, and the third attempt, which
differs only in its larger PMOS regulator and drew another set of samples,
put one sample of 16 at 66.9 pA.
A wider margin needs the NMOS regulator offset out of the copy, for example
by swapping the regulator's pair with the mirror, and shorter PMOS drain
wiring, with the switches beside the PMOS mirror. The charge that dem2
couples onto gn (0.26 fF) still sends about -17 pA of equivalent current
through WE at fast, which the copy rows do not see.
