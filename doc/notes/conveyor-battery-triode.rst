Class-AB battery at the fast corner
===================================

1 Failure
---------

IQ was 20 nA at tt and 38 nA at ff and 70 C in the first design. The errors that scale with IQ
doubled at ff, and the copy error at 1 nA reached 190 pA there.

2 Cause
-------

The battery was an NMOS diode in series with a PMOS diode between the two
follower gates. At ff the two follower gate-source voltages add up to only
0.07 V, so each battery diode ran at a drain-source voltage of 20 to 50 mV,
deep in triode, and the translinear loop no longer set IQ.

3 Fix
-----

The NMOS battery device (Nbat) now runs as a follower with its drain at VDD,
and only the PMOS device (Pbat) is a diode. Pbat runs at four times the
current density of Mp, so its drain-source voltage stays above 0.12 V at ff.
The OTA output no longer supplies the battery current, so both folding sinks
are equal.

IQ of the final design over the corners is given below.

=======  =======
corner   IQ (nA)
=======  =======
tt       16.5
slow     13.3
fast     20.7
=======  =======
