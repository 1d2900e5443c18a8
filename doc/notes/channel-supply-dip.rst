=====================================
Channel: supply dips below the range
=====================================

1 Run
=====

The whole channel was run at tt and +20 nA with the settings of the
conversion deck (gear integration, 5 ns maximum step) while VDD of the macro
and of its control buffers dipped twice below the 1.08 V range. Each dip
falls from 1.2 V in 0.2 us, holds for 3 us and rises in 0.2 us, and starts
5 us into the integrate phase of a frame. The first dip goes to 0.9 V in
frame 4 and the second to 0.7 V in frame 8, counted from the uncounted start
after reset. rst_n is released once at 0.5 us and never asserted again.

The run is `make supply-dip` on commit 51c87a7, with the conveyor extracted
from its layout (capacitance only) and the other blocks from their
schematics. Its table is doc/results/supply_dip.txt.

The logic runs as XSPICE gates, which have no supply, so the dips disturb
neither its state nor its timing. The run shows how the analog channel
recovers and what the logic makes of the comparator's decisions. It does
not show whether the kit-cell flip-flops keep their state at 0.7 V and
10 MHz, since the kit-cell logic costs about 25 CPU minutes a frame.

2 Results
=========

The frames before the first dip read an exact code of 44.923. The following
table gives the frames around the dips.

=====  ======  =====  =====  =========  =============================
frame  dip     code   valid  exact      reading
=====  ======  =====  =====  =========  =============================
3      none    44     1      44.924     reference
4      0.9 V   46     1      45.737     0.8 LSB high, within dither
5      none    45     1      44.954     back at the reference
8      0.7 V   111    1      110.972    66 LSB high, wrong and valid
9      none    45     1      44.536     0.4 LSB low
10     none    44     1      44.895     back at the reference
=====  ======  =====  =====  =========  =============================

The dip to 0.9 V moved vth by 9.9 mV, which settled to within 1 mV in
7.2 us, and WE by 0.35 mV. The code of that frame stayed within the one-LSB
dither of the residue.

The dip to 0.7 V moved WE by 2.5 mV and vth by 18 mV, and both settled to
within 1 mV in 3.2 and 7.7 us from the start of the dip. During the dip
vint fell at about 57 mV/us against 5 mV/us from the input, so blocks on the
dipped supply drew charge from vint. Which block it was has not been
separated. The comparator still flipped inside the counted range, so the logic
set valid on a code of 111 against 45. The next frame started from the
residue the dip had left and read 0.4 LSB low, and the frames after it
read the reference again. The channel returns to correct conversions
without rst_n, within one frame after the supply comes back.

3 Requirement on the chip
=========================

The macro cannot tell a supply dip from a large input. valid only says that
the de-integration ended in a flip inside the counted range, and a
disturbed integration that still ends in a flip is a wrong code with valid
set. The chip must therefore assert rst_n from its own supply monitor
whenever VDD falls below 1.08 V, and hold it until VDD is back in range and
the bias has had its start-up time (12.2 us at the slow corner). After the release the
logic acquires uncounted and its first frame is not valid, so the first
valid code follows two frames (about 58 us) later. Only 0.9 V and 0.7 V were
run, so the monitor's threshold cannot be set below the 1.08 V of the
range from this run. The reset also covers the state of the kit-cell
logic, which this run does not show.
