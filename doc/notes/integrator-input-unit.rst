===================================
Integrator: input unit drift
===================================

1 Failure
=========

With the output gates buffered, the input device was first a 1.72/150 NMOS
beside 3/300 output devices of the same W/L. I_REF then fell by 3.9 % from
0 to 70 C at the typical corner (57.1, 56.2 and 54.9 nA). After the input
became one true unit of the outputs, 0.7 % of drift was left, and 0.37 %
after the buffer current was raised.

2 Cause
=======

The kit's NMOS current at fixed VGS is not proportional to W/L at these
sizes. A 1.5 um wide device gives 8 % less current per width than a 3 um
one, and a 150 um long one 9 % less per square than a 300 um one, and both
ratios change by about 2 % over temperature. The remaining drift came from
the 2 um self-cascodes. The input cascode works at VDS = 0.12 V and the copy
cascode at 0.67 V, so DIBL set the two mirror drains 13 mV apart, and that
difference grew with temperature.

3 Fix
=====

The input is one 1/100 device, and each output device is three in series of
w = 3 um, ng = 3 at l = 100 um, so both are built from the same 1/100 finger.
Both self-cascodes are now 32/8 (four fingers), which about halves the
drift from their DIBL, and the buffer runs at 250 nA so that its offset from
the leakage it supplies stays near 0.4 mV.
I_REF+ is 56.35, 56.25 and 56.18 nA at 0, 27 and 70 C (typical process,
1.2 V), a drift of 0.3 %.
