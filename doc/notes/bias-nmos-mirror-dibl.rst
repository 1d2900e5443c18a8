==================================
Bias generator: NMOS mirror DIBL
==================================

1 Failure
=========

The first cut mirrored the beta-multiplier diode XN1 (L = 1 um) straight into
the ibp_conv sink, the vdump sink and the buffer tail. At the typical corner
ibp_conv came out 63 % above ibn_conv, although both are four units of the same
core current.

The operating point gave these currents.

============  ========  ========  ========
output        tt        slow      fast
============  ========  ========  ========
ibp_conv      1.84 uA   1.21 uA   2.82 uA
ibn_conv      1.13 uA   0.86 uA   1.55 uA
============  ========  ========  ========

2 Cause
=======

The XN1 diode runs at a VDS of about 0.19 V, while the sinks sit at 0.5 to
0.6 V. A single-device test at fixed VGS showed the SG13G2 low-voltage NMOS
gaining 46 % (L = 1 um), 32 % (L = 2 um) and 21 % (L = 4 um) in drain current
from VDS = 0.2 V to 0.6 V, against 3 % for the PMOS at L = 2 um. The PMOS
outputs were therefore accurate and the NMOS ones were not.

3 Fix
=====

Every NMOS mirror now uses L = 2 um and a cascode whose gate vc comes from a
quarter-unit stack copying the mirror and cascode devices, so that each mirror
device sits at the VDS of XN1. The core device XN2 got the same cascode, which
also removes its supply dependence. ibp_conv is now 1.06 uA against 1.02 uA
for ibn_conv at the typical corner.
