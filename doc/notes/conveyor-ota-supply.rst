OTA supply rejection
====================

1 Failure
---------

A 50 mV step of VDD moved WE by 41 uV at tt once the loop had settled,
against the 5 uV that one LSB of charge on the 1 nF double layer allows.
The rejection was 62 dB from DC to 100 kHz.

2 Cause
-------

The first OTA had its load mirror at the top, a PMOS wide-swing mirror whose
diode node follows VDD. The NMOS cascode on the diode side then carries a
current that follows VDD, the mirror copies it to the output, and the open
loop output gn followed VDD with a gain of 0.77. Through the loop gain of
59.5 dB this left 0.8 mV of WE per volt of supply. Longer top devices and
cascodes did not help, because the tracking comes from the symmetry of the
mirror and not from its output conductance.

3 Fix
-----

The load mirror is now an NMOS cascode mirror at the bottom of the folded
cascode, and the top devices are plain PMOS current sources. The diode node
is referred to VSS, so gn is too. The figures at tt with 20 nA input are
given below; the bottom-load column is the final design with 80 um2 input
devices.

=================================  =========  ===========
quantity                           top load   bottom load
=================================  =========  ===========
WE shift after a 50 mV step (uV)   41         1.2
rejection at 1 kHz (dB)            62         92
rejection at 100 kHz (dB)          61         64
WE peak during the step (uV)       470        280
OTA gain (dB)                      59.5       62.6
=================================  =========  ===========

The step peak comes from capacitive coupling into the follower gates and
other nodes and settles within 10 us. It still moves 5.3 fC (0.95 LSB) out
of iout over the 10 us after the step. It is not removed by this change, and
the whole-circuit ripple testbench is the place where its effect on the code
is judged.
