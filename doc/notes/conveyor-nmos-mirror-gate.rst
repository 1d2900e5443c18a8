NMOS mirror gate voltage at the fast corner
===========================================

1 Failure
---------

The first NMOS mirror pair (two 20u/10u devices with a diode input) left its
gate at 3 to 8 mV at ff and 70 C, with IQ near 20 nA. The diode then sat in
deep triode, and the output copied the input only as well as the output
regulating amplifier matched the two drain voltages. At 0 nA the output
carried -0.45 nA.

A regulated input was tried next. An amplifier held the input drain at a
0.18 V reference and drove the gate through a diode-connected load. The load
carried 1.2 nA where the mirror carried 27 nA, so the amplifier settled
0.17 V off balance and the input drain fell to 0.06 V.

2 Cause
-------

Long NMOS devices in this PDK have a threshold near 0.2 V at 27 C and close
to 0 V at ff and 70 C. A device of W/L near 1 at a few nanoamperes needs
almost no gate voltage. A diode connection then gives a drain-source voltage
below the 0.12 V that weak inversion needs for saturation at 70 C.

3 Fix
-----

Each mirror device is a series stack of long units with a low W/L, which
raises the gate voltage by n UT ln of the W/L ratio without losing area.
The diode input was kept, so the input needs no amplifier and no reference.
The stack was first five 3u/10u units and is now three, which sets the gate
leakage against the saturation margin (see the note on gate leakage).

The diode gate voltage of the current design at 0 nA is given below.

=======  ========  ==========  ========
corner   xn (V)    at +50 nA   at -50 nA
=======  ========  ==========  ========
tt       0.169     0.217       0.133
slow     0.216     0.266       0.177
fast     0.113     0.159       0.079
=======  ========  ==========  ========
