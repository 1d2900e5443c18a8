Output regulating amplifier polarity
====================================

1 Failure
---------

In the first netlist the NMOS output regulating amplifier drove its cascode
gate to 7 mV. The output drain fell to 1 mV and the NMOS mirror output was
cut off, so iout carried only the PMOS mirror current (-27 nA at 0 nA).

2 Cause
-------

The output drain was wired to the non-inverting side of the amplifier. A
rise of the cascode gate raises the cascode current into the drain node,
which raises the drain further, so the loop needs an inverting amplifier from
the drain to the cascode gate, as in any regulated cascode.

3 Fix
-----

The output drain (dn2) drives the pair device on the output side of the load
mirror and the input drain (xn) drives the diode side. The PMOS mirror
amplifier already had the right sense. The loops testbench covers both loops.
