DEM settling residue
====================

1 Failure
---------

Over mismatch the copy error at 1 nA reached 56 pA at tt, while the
operating points of the two DEM states of the same samples averaged to 6 to
15 pA. In one sample the two states gave +507 and -478 pA at 0 nA, an
average of 15 pA, and the transient gave 45 pA over the integrate phase.

2 Cause
-------

After each swap the mirror gate node (xn) moves by the pair mismatch times
n UT, about 1 mV, with a time constant of 1.5 us set by 0.7 pF on xn and the
diode transconductance at IQ. The output regulating amplifier must then move
dn2 by the same amount, and its own loop took about 4 us. Each swap leaves a
tail of about e x IQ x tau in charge. The tail after the midpoint swap starts
from a state that has not settled, so the two tails differ by 20 to 30% and
do not cancel. Doubling the regulating amplifier pair to 120 um2 added
0.15 pF on xn and made the residue larger.

3 Fix
-----

The regulating amplifier pair is back to 6u/10u, and its compensation
capacitor is 0.6 pF instead of 1.2 pF, which halves its settling time and
keeps a phase margin of 50 degrees or more. In the sample above the residue
fell from 30 to 13 pA. A larger cut needs less capacitance on xn, for example
a smaller Mp drain and mirror stack, or a faster output amplifier with its
second pole moved up.
