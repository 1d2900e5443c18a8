Conveyor supply paths
=====================

1 Failure
---------

A 50 mV step of VDD with a 10 ns edge moved 7 to 8 fC through iout in the
5 us after it at the fast corner with 20 nA input, against 5.6 fC for one
LSB, and the whole-circuit ripple testbench shifted the code by 2 LSB at
slow and fast.

2 Cause
-------

The paths were separated in a working copy of the conveyor whose VDD pins
were split into groups, each on its own source (not kept in the project). Groups that share a gate reference stay
together (the bias diode XPbias with the OTA tail, top sources, cascode gate
and the NMOS regulator tail), because a split between them only measures
the reference against itself. The table gives the charge through iout in the
5 us after the step and the WE step 5 us after it, at the fast corner with
the bias block on its own stepped supply (schematic, samples 0, 20 nA).

==============================================  ===========  =========
group                                           iout charge  WE step
==============================================  ===========  =========
class-AB battery drain (XNbat, 100u/1u)         -5.3 fC      1.6 uV
PMOS mirror and its regulating amplifier        -2.0 fC      0.5 uV
OTA sources referred to the bias diode          -0.2 fC      0.4 uV
wells of the cascodes and DEM switches          0.1 fC       0.0 uV
DEM inverters                                   0.0 fC       0.0 uV
bias block                                      -0.1 fC      0.3 uV
==============================================  ===========  =========

The battery is the largest path. XNbat is a follower with its drain on VDD,
and at 100 um of width its gate-drain capacitance carried the step straight
onto gn. The follower gates are held only by the OTA output and XCgn, so IQ
rose for several microseconds after every edge and both mirrors copied the
pulse with different delays.

3 Fix
-----

XNbat is 25u/1u and XPbat 250u/1u, which keeps IQ (26 nA at fast, 17 nA at
tt, 12 nA at slow with the bias block) and cuts the gate-drain capacitance
to a quarter. The battery path fell to -1.8 fC. Smaller followers were
tried (10u/1u against 320u/1u, and 25u/2u) and gained less than 0.5 fC
more, so the rest of that path is not the gate-drain capacitance.

The PMOS regulator's compensation capacitor XCp2 now returns to VDD, so
that a3o follows the supply without being recharged by the amplifier. This
moved the PMOS mirror path from -2.0 to -1.7 fC.

The supply testbench steps each block's supply on its own. The table gives
its figures with every block stepped together, for the first-cut circuits
(commit fb7d612 with the new testbenches) and after the fixes (commit
a2caede), schematic, samples 0. The iout charge is the charge out of iout
in the 5 us after the step, and the I_REF+ charge that of the reference
steered onto vint.

======  ==============  ==============  ==============  ==============
corner  WE step         iout charge     vth step        I_REF+ charge
======  ==============  ==============  ==============  ==============
tt      5.1 to 2.2 uV   8.6 to 4.3 fC   1.19 to 0.80    1.6 to 1.6 fC
slow    8.3 to 3.6 uV   8.3 to 4.3 fC   1.32 to 0.92    1.7 to 1.7 fC
fast    3.0 to 1.8 uV   8.0 to 3.9 fC   1.51 to 0.75    1.7 to 1.6 fC
======  ==============  ==============  ==============  ==============

The vth step is in millivolts per 50 mV, and its path in the bias block is
described in the note on the start-up leakage. About 4 fC per step (0.7 LSB)
still leaves iout, mostly through the battery and the PMOS mirror.
