=======================================================
Trim: readouts and answers that the search should refuse
=======================================================

1 Failure
=========

The production-trim script returned a trim code for readouts such as 0x5B,
091, 9.14e1, Inf, " 91", "91 " and +91, for parts whose answer lay below
trim 0 or above trim 31, and for a readout that stayed the same whatever the
trim pins were set to.

2 Cause
=======

The readout check used Tcl's own test for a double, which also accepts
hexadecimal, octal, binary and exponent notation, infinities and padded
text. The code records had the same gap, because Tcl's integer test accepts
the same notations. The search only compared each readout with the target,
so at the ends of the range it kept trim 0 or 31 without asking whether the
part was nearer a code beyond them, and it never compared the probes with
each other.

3 Fix
=====

A readout must be a plain decimal number (an optional minus sign, digits
without a leading zero, an optional fraction), and a code record a plain
decimal integer. When the search ends at trim 0 it reads trim 0 itself, and
it stops with an error when that readout, or the readout at trim 31, lies
more than half a step beyond the target. Every pair of probes must move by
0.5 to 1.5 nominal steps per trim code, so a readout that ignores the pins,
falls with them, moves twice as fast, or has a stuck or swapped pin stops
the search. The half step is now the part's own, fitted to the probes, so
that a part 14 % off still rounds to its nearest trim. The unit tests cover
each class, both ends, both pin orders and noise of either sign, and a part
whose answer is exactly trim 0 or trim 31 still converges.
