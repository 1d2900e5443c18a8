Benches: reading ngspice's output
=================================

1 Notes inside an echoed figure
===============================

A model bench run at tt failed with 'no figure cint_ref_pos' for the block
point at 1.08 V and 70 C. ngspice wrote "Note: Starting dynamic gmin
stepping" on standard error while it echoed the figure on standard output,
and with both streams in one log the note landed inside the line ("ciNote:
... nt_ref_pos = 4.04445E-12"). Every deck run now keeps standard error in
a file of its own beside the log, and the error checks read both.

2 Error lines in the datasheet sweeps
=====================================

The sweeps outside CI classified a finished run as failed on a line that
starts with Error, but the pattern used \b, which in Tcl's regular
expressions is a backspace and not a word boundary, so no such line ever
matched. A run with an error line and an ended control section then read
as complete. The pattern now uses \y, with unit tests of a complete, a
failed, a stopped and an unfinished run. The transfer and supply-dip
tables are not affected, since every run gave its frames. The
electrode-range runs were not checked again for error lines.
