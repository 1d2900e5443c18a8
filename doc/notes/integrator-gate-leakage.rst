===================================
Integrator: mirror gate leakage
===================================

1 Failure
=========

In the first cut iref ended in a self-cascoded NMOS diode that shared its gate
with the I_REF- device and the copy, and the copy fed a self-cascoded PMOS
diode that shared its gate with the I_REF+ device. All mirror devices had
about 900 um^2 of gate for matching. At the typical corner I_REF+ was 53.5 nA
and I_REF- 55.4 nA for 56 nA into iref. The ratio of the two, taken at
vint = 0.5 V, was as follows.

=============  ===========
condition      ratio - 1
=============  ===========
tt, 0 C        -3.1 %
tt, 27 C       -3.4 %
tt, 70 C       -3.6 %
slow           -1.5 %
fast           -7.5 %
=============  ===========

2 Cause
=======

The thin gate oxide leaks. A 3/300 NMOS at VGS = 0.29 V draws 1.07 nA of gate
current when fast and hot, and about 0.2 nA at the typical corner, where VGS
is 0.32 V. The leakage of the NMOS gates was taken from iref, which lowers
both references alike. The leakage of the PMOS gates flows into the PMOS
diode node and was taken from the copy alone, so it lowered I_REF+ only. Both
grow with temperature, so the gain would also drift.

3 Fix
=====

No large gate hangs on a diode any more. iref ends in one small 1/100 unit,
and a unity-gain buffer (five bias units) copies its gate onto the output
pair, so the buffer supplies their leakage. The PMOS diode is closed through
an NMOS source follower (five bias units), which supplies the PMOS gate
leakage and sets the drain of the input device about 0.27 V below VDD. The
asym bench without mismatch now gives a ratio 0.08 %, 0.04 % and 0.25 % above
1 at tt, slow and fast, and I_REF moves by 0.3 % from 0 to 70 C at the
typical corner.
