===================================
Comparator: kickback peak on vint
===================================

1 Failure
=========

With vint floating on 4 pF, the net step of vint per decision was below
0.3 uV, but vint moved by up to 397 uV at tt and 577 uV at fast within each
decision before it returned.

2 Cause
=======

When the StrongARM evaluates, its input pair lifts the preamplifier outputs
by about 240 mV in common mode. The drains of the preamplifier input pair
followed, and their gate-drain capacitance coupled the step onto vint.

3 Fix
=====

PMOS cascodes with their gates on VSS sit between the input pair and the
preamplifier loads, so the input drains stay near 0.4 V while the outputs
move. The peak fell to 14 uV at tt, 3 uV at slow and 43 uV at fast. The
smaller input pair chosen later against gate leakage brought it to 3 uV,
1 uV and 11 uV, and the net step stays below 0.1 uV.
