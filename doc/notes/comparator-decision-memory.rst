===================================
Comparator: decision memory
===================================

1 Failure
=========

On a slow ramp of vint, 0.1 mV per decision, the trip point depended on the
previous decision. Ramping up it tripped 0.16 mV below vth, ramping down
0.06 mV above it, an anti-hysteresis of 0.22 mV at tt and 0.42 mV at fast,
which is comparable with the 0.3 mV overdrive that must be resolved.

2 Cause
=======

The StrongARM outputs drove a NOR set-reset latch directly. The held state
sets the output levels of the two NOR gates, so the two latch outputs saw
different loads during the next evaluation. The preamplifier is not the
cause: its differential output recovers to within 0.12 mV of its settled
value one cycle after a decision, 0.02 mV referred to the input. Lowering the
preamplifier gain made the memory larger (0.62 mV at fast).

3 Fix
=====

Each StrongARM output drives one identical inverter, and the inverters drive
a NAND set-reset latch, so the latch loads both sides the same whatever it
holds. The trip points now agree within the 0.1 mV step of the ramp at tt,
slow and fast.
