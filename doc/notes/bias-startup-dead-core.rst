==============================================
Bias: start-up bench could not fail a dead core
==============================================

1 Failure
=========

The start-up bench measured settle_us against the last value of the same
run. A core that never started sat at its final value of zero from the
first sample and read about 0 us, which passes the 100 us row.

2 Cause
=======

A settling time taken against a run's own end only says that the run
stopped moving. It says nothing about where it stopped.

3 Fix
=====

The bench first solves the operating point at full supply from a forced
start (a nodeset on the core's gate and diode nodes), which a core held off
in the transient does not reach. Every output must then settle within 2 %
of that working point as well as of its own final value, and an output that
ends outside 2 % of its working point never settles. The working point
itself must lie in a window that spans the corner spread of the unit
current and four sigma of mismatch, otherwise the bench prints 10 ms. Two
deliberate start-up faults are known-answer cases of a unit test: the
start-up pull-down wired to the wrong core node holds the core at a few
nanoamperes after the 10 us ramp and reads 190 us at tt (the 1 ms ramp
still starts it), and halved core resistors double every current, which
puts the working point outside its window. The stock bias reads 7.3 us at tt. Over 16 samples
the worst figures were 2.1 us at fast and 10.9 us at slow.
