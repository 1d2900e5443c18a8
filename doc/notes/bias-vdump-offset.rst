================================
Bias generator: vdump offset
================================

1 Failure
=========

In the first cut vdump sat 11 mV below vth at the typical corner, and 9 to
10 mV below it at the slow and fast corners.

2 Cause
=======

The buffer output device XB2 must carry exactly the current of its NMOS sink.
Its gate is shared with the shunt diode XB5, so XB5 carries a fixed fraction
of that current, and the input pair absorbs any difference from the intended
quarter of a branch current as an input offset. The sink, then uncascoded,
ran about 30 % high from DIBL, and the XB2 to XB5 ratio at different lengths
was not the nominal 32. XB5 carried nearly twice its intended current.

3 Fix
=====

The sink was cascoded with the other NMOS mirrors and XB5 was lengthened from
4 um to 8 um. The offset is now -1.3 mV at tt, -1.5 mV at slow and -1.5 mV at
fast.
