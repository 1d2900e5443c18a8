==========================================
Measurement: sequence frames near a step
==========================================

1 Failure
=========

The first sequence run at the typical corner counted two wrong conversions.
Frame 12 read 22 with +20 nA over its whole window, one frame after a step
from +1 nA. Frame 17 read a valid 122 while the input rose from +50 to +80 nA
inside its window. The trim bench also stopped at the slow corner with no
frame started by 3 us.

2 Cause
=======

Both counts were faults of the measurement, not of the circuit. The electrode
delivers a step's charge through the 1 nF double layer with a 5 us time
constant, so a frame after a step may read anything between the two levels,
and a window that only partly exceeds 50 nA can integrate a charge inside the
range and flip correctly. At the slow corner the first frame starts later
than 3 us, after the bias settles and vint is acquired.

3 Fix
=====

A frame is now judged against the inputs over its window and the whole frame
before it, and a valid code counts as beyond the range only when the whole
window is beyond it. Three unit cases cover both situations and a wrong code
after a step. The same frames then gave no wrong conversion. The trim bench
looks for the first frame in 5 us steps, ten at the most.
