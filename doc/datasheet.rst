==========================================
linredox amperometric readout macro
==========================================

1 Description
=============

linredox holds a gold working electrode (WE) at a commanded potential and
converts the electrode's redox current into a signed 8-bit code over
+/-50 nA by dual-slope conversion. It is built on IHP SG13G2 with sg13_lv
devices for a supply of 1.08 to 1.32 V and 0 to 70 C.

A current conveyor holds WE. Its folded-cascode OTA compares WE with the
command potential VCMD and drives a complementary source-follower pair, so
both current signs flow. The follower currents are copied to the integrator
by low-VDS regulated-cascode mirrors whose device pairs are swapped by chopper
switches (dynamic element matching) at the middle of every integrate phase, so
the pair mismatch cancels within one conversion. The integrator is a 4 pF
cap_cmim with regulated-cascode I_REF+ and I_REF- sources copied from the bench
reference of 56 nA. A preamplifier and strobed latch decide the sign and the
end of de-integration. A self-biased current reference with start-up serves
all blocks and makes vth and vdump, both 0.50 V referred to VSS. The
conversion control is synthesisable SystemVerilog clocked at 10 MHz.

2 Pins
======

The macro has the pins in the following table. The control pins are driven
by the logic through kit standard-cell buffers.

=========  =========  ==========================================================
pin        direction  function
=========  =========  ==========================================================
VDD, VSS   supply     1.08 to 1.32 V
we         analog     working electrode, held at vcmd
vcmd       analog     command potential, 0.4 to 0.6 V
iref       analog     reference current input, 56 nA into the pin
clk        input      10 MHz conversion clock
rst_n      input      asynchronous reset, active low
trim[4:0]  input      integrate length N = 112 + trim cycles
code[7:0]  output     signed code, two's complement, positive for current into WE
valid      output     the code is a complete conversion
overrange  output     the count saturated or the previous frame did not settle
=========  =========  ==========================================================

3 Operation
===========

Every conversion is one frame of 288 clock cycles (28.8 us). The conveyor's
output charges the integrator for N = 112 + trim cycles, with the mirror pairs
swapped at N/2 (on the falling clock edge of the middle cycle when N is odd).
The comparator then gives the sign of vint - vth, and the reference that
drives vint back toward vth is connected until the comparator flips. The code
is the number of cycles in which the reference was connected, signed as the
input. One LSB is 437.5 pA, so +40 nA reads 91.4 and +50 nA reads 114.3 at
N = 128.

The integrating capacitor is never reset. Each frame starts where the last one
stopped, so comparator offset and delay and the overshoot past the threshold
are carried as residue and average out over frames. After reset, and after a
de-integration that ends without a flip, the logic de-integrates uncounted
until the comparator flips and then starts frame timing. A frame is valid only
when the previous de-integration ended in a flip inside the counted range.

The gain is trimmed once in production at +40 nA, 1.2 V and 27 C. The trim
script (scripts/trim.tcl) searches the five trim pins from the most
significant one and keeps each bit while the readout stays at or below the
ideal code plus half a trim step, so the chosen trim is the nearest one. In
production the readout is the mean of many valid codes from the macro's own
outputs. Transistor-level benches read an exact single-frame code instead,
the count corrected by the change of vint between integrate starts.

4 Characteristics
=================

The figures in the following table come from ngspice with the kit's corner
models. The conveyor is simulated from its extracted layout (capacitance
only), and the integrator, comparator and bias block from their schematics
with junction areas and estimated wire loads. All come from run CI of the
README, the clean-clone run of commit cc4c9df. Each figure is the worst over
the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V,
70 C), over 16 or 30 fixed-seed mismatch samples where the row has them.

=================================  ====================  =================
parameter                          condition             value
=================================  ====================  =================
copy error, DEM on                 +/-50 nA              0.49 % max
copy error, DEM on                 +/-1 nA               27.9 pA max
copy error, DEM off                +/-50 nA              3.17 % max
gain asymmetry                     +/-40 nA              1.04 % max
untrimmed gain, whole circuit      +/-20 nA              -2.01 to -0.81 %
WE potential error                 0 nA, 3 sigma         3.79 mV
potentiostat phase margin          0, +/-1, +/-50 nA     74.8 deg min
local loop phase margin            1 and 50 nA           48.5 deg min
bias start-up to 2 %               10 us and 1 ms ramps  12.2 us max
supply power, logic included       tt, +20 nA            26.94 uW
  analog share                     tt, +20 nA            14.63 uW
  buffer share                     tt, +20 nA            0.05 uW
  logic share, kit-cell logic      tt, +20 nA            12.25 uW
input noise folded into the code   1 nA, 1 kHz           253 pA max
input noise, plain 1 kHz integral  1 nA                  28.8 pA max
=================================  ====================  =================

The noise of a clocked circuit cannot be simulated in ngspice, whose devices
are silent in transient. Both noise figures are estimates from .noise of the
conveyor. The folded figure weights the output noise by the 12.8 us
integrate window and refers it to a 1 kHz band of codes. The plain figure is
the 1 kHz integral that the specification's stretch row names.

The conveyor's rows are compared between its schematic (run H of the README,
without wire loads) and its extracted layout (run CI) in the following
table, with three values for tt, slow and fast, each the worst over the
samples. The drawn conveyor measures 154 um by 134 um (20 719 um2).

==========================  ========  ========================  ========================
row                         limit     schematic                 extracted
==========================  ========  ========================  ========================
copy error at +/-50 nA      1 %       0.09, 0.08, 0.37 %        0.12, 0.15, 0.49 %
copy error at +/-1 nA       50 pA     17.6, 21.2, 48.5 pA       25.2, 20.8, 27.9 pA
WE error, 3 sigma           12 mV     -2.63, -2.69, -2.53 mV    -3.69, -3.79, -3.55 mV
potentiostat phase margin   50 deg    81.3, 76.1, 86.1 deg      80.1, 74.8, 84.9 deg
local loop phase margin     45 deg    60.5, 51.4, 56.7 deg      58.1, 48.5, 56.7 deg
gain asymmetry              3 %       0.99, 1.06, 1.06 %        0.86, 1.04, 0.94 %
input noise (stretch)       30 pA     248.2, 250.4, 247.9 pA    250.4, 252.7, 249.4 pA
==========================  ========  ========================  ========================

The copy error at 1 nA rests on the mismatch draw at the fast corner, where
it moves about 35 pA per mV of the NMOS output regulator's offset, so one
sample in 16 can come near the limit.

5 Verification
==============

The blocks have their own benches, and the whole channel runs in ngspice
with every analog block as transistors and the logic as XSPICE gates from
its synthesised netlist. The conversion logic is checked in Icarus by a
self-checking bench around a first real-number model and by a reset test,
and it goes through the stock OpenROAD flow with no violation and positive
slack at both Liberty corners. The conveyor's layout passes the kit's DRC
and matches its schematic in LVS.

The following items are open and stand in signoff/pending. Whole-circuit
runs can stop on 'timestep too small' at a strobe edge, where the device
evaluation returns NaN, so the trimmed gain, the ripple row and the
power-up sequence have no complete figure. The ripple row misses by 1 LSB
at fast, where it completes. The model, its agreement row, the ENOB bench
and the planted fault that moves the model are not built.
