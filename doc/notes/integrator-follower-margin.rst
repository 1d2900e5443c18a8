======================================
Integrator: PMOS follower loop margin
======================================

1 Failure
=========

The PMOS input diode is closed through an NMOS source follower from the
input drain q_p to the PMOS gates p_gate. With 1 pF on q_p and 150 nA in the
follower the loop had 24 degrees of phase margin at the typical corner, with
its crossover at 81 kHz.

2 Cause
=======

q_p is a high-impedance node and sets the dominant pole, so the crossover is
gm of the PMOS input device over the capacitance on q_p. The PMOS pair is
long (3.5/87) for matching, and its own transit frequency is only about
36 kHz (gm 0.55 uS, Cgg 2.4 pF). Near that frequency the drain current
carries a large part of the gate charging current through the drain-gate
transcapacitance, which acts as a right-half-plane zero near 100 kHz. The
follower's own pole into the 5 pF of PMOS gates lies near 240 kHz and matters
less. Raising the follower current from 250 to 350 nA gained 3 degrees only.

A wider PMOS pair would match better, but it lowers the transit frequency
further. At 5/125 with the same capacitor the margin fell to 19 to 29
degrees, and 2.9 pF on q_p was needed to get back to 45 degrees. Halving the
pair area instead raised the margin to 56 degrees but raised the I_REF+ to
I_REF- mismatch sigma from 0.30 % to 0.57 % over 16 samples, because the
kit's width mismatch is a fixed 4 nm per device and weighs more on a narrow
device.

3 Fix
=====

The PMOS pair stays at 3.5/87. q_p first carried 1.9 pF (36 um square
cap_cmim to VDD) with 250 nA in the follower, which gave about 60 degrees.
When the follower moved into its own p-well against supply steps, it lost
its body transconductance and the margin fell to 45 to 48 degrees. q_p now
carries 2.9 pF (44 um square), which puts the crossover near 30 kHz. The
loops bench gives 60.3, 60.8 and 59.4 degrees at tt, slow and fast.
