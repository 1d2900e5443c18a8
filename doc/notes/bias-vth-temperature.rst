Bias: vth over temperature
==========================

The model's comparator bench reads vth from the bias block at each point.
At the typical process it moves from 0.484 V at 0 C to 0.513 V at 70 C at
1.08 V (0.487 V to 0.516 V at 1.32 V), about 0.45 mV/K, and it is 0.512 V
at the slow corner and 0.493 V at the fast one (model block benches of
this session, extracted conveyor). The residue on vint sits at vth, so a
full-scale frame swings vint from about 0.30 V to about 0.70 V over the
temperature range, outside the 0.32 to 0.68 V over which the copy bench
checks the mirrors.

The conveyor's DC copy was therefore swept with iout held from 0.20 V to
0.74 V at +/-50 nA, with the model's conveyor deck at slow (1.08 V, 0 C),
at tt with 1.08 V and 0 C and 70 C, and at fast (1.32 V, 70 C). The copy
error stays between -0.02 % and -0.19 % from 0.28 V to 0.74 V. Below that
the NMOS mirror loses its headroom at +50 nA (-0.72 % at 0.24 V and
-1.48 % at 0.20 V at slow), which vint does not reach. The DEM transient
of the copy bench was not run beyond 0.68 V, and the copy bench's range
was left as it is, so this check is a DC one.
