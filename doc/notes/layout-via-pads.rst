Via pads of the conveyor layout
===============================

1 Failure
---------

The first complete drawing of the conveyor (commit e0b9e68) matched its
schematic, but the kit's KLayout deck found 952 errors in ten rules. Most
were endcap enclosures of Via1, Via2 and Via3 (V1.c1, V2.c1, V3.c1, M2.c1,
M3.c1, M4.c1), with ten Metal1 areas under 0.09 um2 (M1.d), twelve short
Metal3 tracks (M3.d) and a few Metal1 and Metal3 spacings (M1.b, M3.b).

2 Cause
-------

Every via sat on a 0.28 um square of both metals, which leaves 0.045 um
around a 0.19 um cut where the deck asks for 0.05 um on two opposite sides.
On the 0.3 um wide devices the generator's diffusion contact carries only
0.26 by 0.26 um of Metal1, so the square did not reach the Metal1 area
either, and growing it upwards brought it within 0.16 um of the gate
contact. Tracks of a net that met only two close points were shorter than
the Metal3 area allows. Where a riser via and a stub via landed side by side
on one 0.24 um track, the two pads left a notch of 0.05 um between them.

3 Fix
-----

Via pads are 0.3 um squares. The Metal1 under a diffusion via grows 0.1 um
down, away from the gate contact, and the Metal1 under a gate via grows up,
and the diffusion via sits 0.08 um above the diffusion edge, which keeps
0.21 um to the gate contact of a 0.3 um device. Tracks and risers are as
wide as the pads, so vias on one track leave no notch, and every track is at
least 0.6 um long. The layout of commit 5598177 is clean in the kit's deck
(`signoff run signoff/conveyor.toml --only drc,lvs`), and LVS matches.
