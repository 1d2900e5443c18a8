=====================================
Channel: CPU time of a whole frame
=====================================

1 Failure
=========

A conversion frame of the whole circuit cost about 47 s of CPU at tt on an
idle machine, against the 15 s of the simulation budget, so the
whole-circuit benches took most of the CPU time of CI.

2 Cause
=======

The conversion deck (tt, 150 us, 5.2 frames) was profiled from its accepted
time points and its rusage report. Matrix load, which is the evaluation of
the PSP models, took 90 % of the analysis time, and about one attempted
time point in five was rejected. The time points fall into two classes.

The following table gives the accepted time points per clock cycle.

==================================  ===================  ==============
cycle                               points per cycle     share of frame
==================================  ===================  ==============
integrate, and idle after the flip  10                   about 25 %
de-integrate, strobed every cycle   about 145            about 75 %
==================================  ===================  ==============

A quiet cycle is held to 10 points only by the maximum step, which ngspice
takes from the 10 ns print step when none is given. A strobed cycle spends
about 45 points in the 0.7 ns after each strobe edge (the bridge ramp, the
kit buffer, the latch regeneration and its reset) and about 25 more while
the steps grow back.

3 Fix
=====

The whole-circuit decks and the trim bench set a 50 ns maximum step, so a
quiet cycle takes 2 points. The conversion deck at tt then took 447 s of
analysis time against 578 s before, with 39412 accepted points against
47576, both from the schematic and measured on the same loaded machine
(commits 48e0c67 and fb7d612). The exact codes moved by at most 0.001 LSB (44.998 and -44.906
against 44.997 and -44.907). The sequence deck, which stepped at 5 ns,
gains more. A reltol of 1e-3 would halve the points again and moved the
exact codes by at most 0.002 LSB over four frames, but that run stopped on
'timestep too small' at 130.25 us, so it is not used. The strobed cycles
remain, because the conversion logic strobes the comparator in every
de-integration cycle.
