Model: agreement with the transistors at +20 nA
===============================================

1 Frame noise in the comparison
===============================

The first model bench run at tt (extracted conveyor) read a code difference
of 6 LSB: the model's first valid frame read 51 (exact 51.6) against 45 on
transistors. The model had drawn its seeded frame noise, about 2.6 LSB rms
per frame, while ngspice's devices are silent in transient. The model now
runs without its frame noise in the comparison, and keeps it in the trim
and ENOB runs.

2 Capacitance of the switched nodes
===================================

Without noise the model still read 0.57 LSB (1.25 %) above the transistors'
exact code at tt. The integrator bench showed why: the capacitance on vint
is 4.024 pF with every switch open, but 4.067 pF while int_en joins the
iout node, and 4.044 and 4.048 pF while a reference joins its node. Charge
integrated onto 4.067 pF is de-integrated from 4.024 pF, so the gain is
1.1 % low. The integrator bench now gives C_IOUT, C_REF_POS, C_REF_NEG and
vdump, where the nodes park while open, and the model joins each node to
vint from vdump as its switch closes. The exact codes then differ by 0.02 to
0.07 LSB at the three corners (clean-clone CI runs of this session).

3 Stops of the transistor run
=============================

On the schematic conveyor at slow, the 88 us whole-circuit run stopped on
'timestep too small' at 73.5 us, after one valid frame (model bench on
the schematic). The bench now compares the complete frames of a run that
stops after at least one valid frame and says so, and still fails a run
that stops before one. On the extracted conveyor the run completes at
every corner; a 90 us run was not kept, because the stop points move with
any change of the deck and 88 us had been run at every corner.
