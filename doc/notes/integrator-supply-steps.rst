======================================
Integrator: references on supply steps
======================================

1 Failure
=========

A 50 mV step of VDD with a 10 ns edge, as in the ripple bench, disturbed both
references for over 10 us at the typical corner. I_REF+ first fell by 11 %
and then rose 7 % above its value before it settled, and the charge it
delivered in the 5 us after the step was off by 10 fC, nearly 2 LSB. The
charge of I_REF- was off by 1.1 fC, and iref itself moved by 5.4 mV.

2 Cause
=======

Three couplings, found one at a time:

- The PMOS input pair of the gate buffer had its n-well on VDD. Its
  gate-well capacitance carried the step onto iref and n_gate, which are
  slow nodes, so I_REF- and the copy moved together.
- The NMOS source follower that closes the PMOS diode had its body on VSS.
  p_gate follows VDD, so the follower's VGS rose by 6 mV per 50 mV through
  the body effect. q_p then had to move by the same 6 mV against VDD, and the
  1.9 pF on it was recharged through the PMOS input device, whose current
  I_REF+ copies.
- The follower sink (L = 4 um) changed its current with its drain voltage,
  and the substrate junction of the 32 um wide copy cascode on q_p had to be
  recharged in the same way.

3 Fix
=====

The PMOS pairs of the gate buffer and of the I_REF- regulator sit in their
own n-wells on their tails. The follower sits in an isolated p-well tied to
its source, its sink is cascoded from n_gate, and the copy cascode has four
fingers. q_p now carries 2.9 pF. The charge error in the 5 us after a 50 mV
step is now as follows.

=========  ==========  ==========
corner     I_REF+      I_REF-
=========  ==========  ==========
tt         0.99 fC     -0.20 fC
slow       1.05 fC     -0.26 fC
fast       0.86 fC     -0.17 fC
=========  ==========  ==========

Note that an isolated p-well was also tried for the NMOS pair of the I_REF+
regulator. It gained nothing on the steps and doubled the regulator's
systematic offset to 19 mV, so that pair stays on the substrate.
