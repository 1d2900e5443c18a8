PMOS mirror regulating amplifier headroom
=========================================

1 Failure
---------

The PMOS mirror output drain (dp2) sat 95 mV away from the input drain (xp)
at tt. The amplifier output (cp2) could not fall below the source node of its
NMOS input pair, and the output pair device ran at a drain-source voltage of
2 to 40 mV.

2 Cause
-------

The amplifier senses xp and dp2, both about 0.15 to 0.35 V below VDD, with an
NMOS pair whose sources sit one gate-source voltage lower. The PMOS cascode
gate must sit one source-gate voltage below dp2. Both voltages are near
0.25 V, so the output had no room above the pair's source node.

3 Fix
-----

The amplifier output (a3o) drives the cascode gate through an NMOS source
follower with its own sink, which moves the cascode gate down by about
0.15 V. The amplifier output now stays within 0.1 V of the diode side of its
load, and dp2 follows xp within 2 mV at 0 nA at every corner.
