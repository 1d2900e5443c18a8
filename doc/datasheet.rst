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
switches (dynamic element matching, DEM) at the middle of every integrate
phase, so the pair mismatch cancels within one conversion. The integrator is
a 4 pF cap_cmim with regulated-cascode I_REF+ and I_REF- sources copied from
the reference current of 56 nA. A preamplifier and strobed latch decide the
sign and the end of de-integration. A self-biased current reference with
start-up serves all blocks and makes vth and vdump, both near 0.50 V
referred to VSS. The conversion control is synthesisable SystemVerilog
clocked at 10 MHz.

The blocks are joined as in the following diagram.

::

   electrode            conveyor                         integrator
   Rs, Cdl, Rct --- WE --+-- OTA -- followers --+        +--------------------+
   to VCE                |   (VCMD)             |        | iout   -> vint/vdump|
                         |  PMOS mirror + DEM --+-iout-->| I_REF+ -> vint/vdump|
                         |  NMOS mirror + DEM --+        | I_REF- -> vint/vdump|
                         +----------------------+        | 4 pF on vint        |
                                                         +---------+----------+
   bias: currents, vth, vdump ---> all blocks                      | vint
                                                     comparator (vth) -> cmp
   linredox_ctrl (10 MHz): cmp -> int_en, dem, ref_pos, ref_neg, strobe,
                           code[7:0], valid, overrange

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

3.1 Frame
---------

Every conversion is one frame of 288 clock cycles (28.8 us). The timing of
one frame at N = 128 is drawn below, with cycle numbers counted from the
rising clock edge that starts the frame.

::

   cycle     0          64         128 129          128+k        286 287 0
             |          |          |   |              |            |   |   |
   int_en    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________|‾‾‾
   dem       ___________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___
   strobe                          ^   ^ ^ ^ ... ^  (falling clock edges)
   ref_pos or ref_neg                  |‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________
   code, valid                                                         X new
             integrate           decide  de-integrate, count k     output

The conveyor's output charges the integrator for N = 112 + trim cycles,
with the mirror pairs swapped at N/2 (on the falling clock edge of the
middle cycle when N is odd). In cycle N the comparator gives the sign of
vint - vth, and from cycle N + 1 the reference that drives vint back toward
vth is connected until the comparator flips. The code is the number of
cycles in which the reference was connected, signed as the input, and it
loads with valid and overrange at the edge that starts cycle 287. One LSB is
437.5 pA, so +40 nA reads 91.4 and +50 nA reads 114.3 at N = 128.

The integrating capacitor is never reset. Each frame starts where the last
one stopped, so comparator offset and delay and the overshoot past the
threshold are carried as residue and cancel over frames. After reset, and
after a de-integration that ends without a flip, the logic de-integrates
uncounted until the comparator flips and then starts frame timing. A frame
is valid only when the previous de-integration ended in a flip inside the
counted range.

3.2 Single frames and averages
------------------------------

Because the residue is carried, single codes dither around the exact value,
and near 0 nA they alternate in sign (2, -3, 3 on transistors at tt in run
T of section 4). Without noise the single-frame error is 2.0 LSB rms at 0 nA, 1.3 LSB at
0.5 nA and under 0.5 LSB from 1 nA up, and the mean of N frames converges
as 1/N. The frame noise of the front end (about 2.6 LSB rms per frame,
section 8) adds to that and averages as 1/sqrt(N).

The error of the mean of N consecutive valid codes against the mean of 1024,
from the model with its block parameters at tt (run M of section 4), is
given in the following table in LSB rms.

=============  ===========  =====  =====  =====  =====  =====  =====  =====  =====
frame noise    input (nA)   N=1    N=2    N=4    N=8    N=16   N=32   N=64   N=128
=============  ===========  =====  =====  =====  =====  =====  =====  =====  =====
with           0            3.58   2.10   1.43   0.99   0.73   0.51   0.24   0.15
with           0.5          3.53   2.10   1.41   0.99   0.72   0.51   0.24   0.15
with           1            3.42   2.12   1.43   0.99   0.72   0.50   0.23   0.15
with           20           2.59   1.85   1.33   0.97   0.72   0.50   0.24   0.15
with           50           2.58   1.84   1.31   0.96   0.70   0.50   0.24   0.15
without        0            1.99   0.13   0.09   0.06   0.03   0.01   0.01   0.00
without        0.5          1.33   0.37   0.25   0.10   0.07   0.02   0.01   0.01
without        1            0.42   0.25   0.07   0.04   0.03   0.01   0.01   0.00
without        20           0.16   0.11   0.08   0.05   0.03   0.01   0.01   0.00
without        50           0.50   0.13   0.09   0.06   0.03   0.01   0.01   0.00
=============  ===========  =====  =====  =====  =====  =====  =====  =====  =====

A reading that must hold 0.5 LSB rms therefore needs the mean of about 32
frames (0.92 ms) with the front end's noise, and of 2 frames without it.

4 Electrical characteristics
============================

The figures of this datasheet come from the runs in the following table.
Every one simulates the conveyor from its extracted layout unless it says
schematic.

====  ==================================================================  =========
run   command                                                             commit
====  ==================================================================  =========
CI    .ci/run on a clean clone, every configuration whole                 68b0375
M     signoff sim signoff/linredox.toml model --corner slow --samples 0   42f894f
S     signoff sim ... copy loop loops we asym noise model --schematic     47cd18f
S2    signoff sim ... model --corner slow --schematic                     c21ec0f
M     make model-parameters (model bench at tt), then model-sweeps and    ea94740
      model-codes from the parameters it keeps
T     make transfer-sweep (whole circuit at twelve levels, tt)            1dfb498
R     make electrode-range (loop bench over Rs and Cdl)                   a972c0a
D     make supply-dip (whole circuit with two supply dips, tt)            51c87a7
P     make power-blocks (one frame with a meter on each block, tt)        e69916e
W     signoff sim signoff/linredox.toml power --corner tt --samples 0     fa0db32
K     make power-logic-cells (Yosys netlist as kit-cell transistors, tt)  d6f940d
====  ==================================================================  =========

The figures in the following table come from ngspice with the kit's corner
models, each the worst over the corners tt (1.2 V, 27 C), slow (ss,
1.08 V, 0 C) and fast (ff, 1.32 V, 70 C) and over the row's fixed-seed
mismatch samples. The extracted column simulates the conveyor from its
extracted layout (capacitance only), and the schematic column from its
schematic without wire loads. The integrator, comparator and bias block are
schematics with junction areas and estimated wire loads in both. Run S2
gave the schematic's model agreement at slow (0 LSB over one frame), where
the transistor run of run S had stopped before its first valid frame. A
blank schematic entry was not run on the schematic, and "no value" is a run
that gave no figure (section 11). The sample numbers (s3 for sample 3) name
the mismatch draw, and the reported rows give their greatest value.

=======================  =====================  ======================  ========================  ================
row                      limit                  schematic (run S)       extracted (run CI)        status
=======================  =====================  ======================  ========================  ================
copy_error_50n           <= 1 %                 0.372 %, fast s11       0.482 %, fast s11         met
copy_error_1n            <= 50 pA               48.5 pA, fast s11       29.3 pA, fast s3          missed
copy_error_50n_dem_off   reported               3.96 %, fast s9         3.17 %, slow s14          reported
copy_error_1n_dem_off    reported               1594 pA, fast s9        1144 pA, fast s16         reported
gain_error_trimmed       >= -1.37, <= 1.37 LSB                          -0.496 LSB, slow          met
gain_error_untrimmed     reported                                       -1.73 LSB, slow           reported
gain_asymmetry           <= 3 %                 1.06 %, fast s8         1.04 %, slow s6           met
ripple_code_shift        <= 1 LSB                                       3 LSB, tt                 open
we_potential_error       >= -12, <= 12 mV       -2.69 mV, slow 3 sigma  -3.79 mV, slow 3 sigma    met
loop_phase_margin        >= 50 deg              74.1 deg, slow          71.7 deg, slow            met
power                    <= 40 uW                                       38.5 uW, tt               met
model_agreement          <= 2 LSB               1 LSB, fast (S and S2)  0.069 LSB, fast (CI, M)   met
enob                     >= 7 bit                                       4.58 bit, slow            missed (stretch)
input_noise              <= 30 pA               275 pA, slow            278 pA, slow              missed (stretch)
conversion_sequence      <= 0                                           no value                  open
conversion_gain          >= -10, <= 10 %                                -1.80 %, slow             met
local_loop_phase_margin  >= 45 deg              51.4 deg, slow          48.5 deg, slow            met
bias_startup             <= 100 us                                      12.2 us, slow s12         met
logic_bench              <= 0                                           0, tt                     met
logic_reset              <= 0                                           0, tt                     met
logic_setup_slack        >= 0 ns                                        28.5 ns, tt               met
logic_hold_slack         >= 0 ns                                        0.118 ns, tt              met
logic_route_violations   <= 0                                           0, tt                     met
=======================  =====================  ======================  ========================  ================

copy_error_1n fails over mismatch at tt and fast when q_out is judged
against the electrode's source current. The 29.3 pA is judged against the
conveyor's own WE current (SR-2, SR-3).

The copy rows hold iout at a fixed potential within its range on vint. The
charge of the conveyor's output node as iout rides on vint is a gain term
that the trim removes (see the untrimmed gain below), and it is not part of
the copy rows.

The trim bench of run CI chose trim 18 at tt and slow and trim 17 at fast,
from untrimmed errors of -1.52, -1.73 and -0.73 LSB, and its twelve held
points read from -0.496 LSB (slow, 1.32 V, 70 C) to +0.051 LSB (fast,
1.08 V, 70 C). Two of the held runs (tt at 1.08 V and 0 C, slow at 1.32 V
and 0 C) and the conversion run at fast stopped
under trapezoidal integration and completed under gear, and the bench
prints the setting of each. The model agreement is the difference of the
mean exact codes of the second and third frames; run CI stopped the model
bench at slow, whose first frame starts 1.8 us after reset, with one valid
frame in its 88 us, and the 95 us deck of run M compared two. The logic
rows come from the RTL in Icarus and from the flow at its own Liberty
corners, which signoff files under tt.

The noise of a clocked circuit cannot be simulated in ngspice, whose devices
are silent in transient. Both noise figures are estimates from .noise of the
conveyor. The folded figure weights the output noise by the 12.8 us
integrate window and refers it to a 1 kHz band of codes. The plain figure is
the 1 kHz integral that the specification's stretch row names.

The transfer of the whole circuit on transistors at tt (run T, `make
transfer-sweep` on commit 1dfb498, extracted conveyor) is given in the
following table as the exact code of the valid frames.

===========  ==========  ===========  ====================
input (nA)   ideal       exact code   integer codes
===========  ==========  ===========  ====================
-55          -125.71     -123.76      -124, -124
-50          -114.29     -112.53      -113, -112
-35          -80.00      -78.79       -79, -79
-20          -45.71      -45.07       -45, -45
-1           -2.29       -2.33        -2, -2
0            0.00        -0.06        -3, 3
+1           2.29        2.20         2, 2
+5           11.43       11.19        11, 11
+20          45.71       44.92        45, 44
+35          80.00       78.64        79, 79
+50          114.29      112.35       112, 113
+55          125.71      123.58       124, 123
===========  ==========  ===========  ====================

The untrimmed gain is 1.7 % low at tt, set mostly by the 44 fF of the iout
node, which rides on vint during integration and not during de-integration
(section 8), and the ends stay linear to +/-55 nA. doc/transfer.png draws
these points beside the model's curve.

5 Electrode range
=================

The potentiostat loop was swept over the electrode's solution resistance Rs
(0.5 to 50 kOhm) and double-layer capacitance Cdl (0.1 to 100 nF) with Rct
at 100 MOhm, at tt, slow and fast and at 0, +/-1 and +/-50 nA (run R, `make
electrode-range` on commit a972c0a, doc/results/electrode_range.txt and
doc/electrode_range.png). The margin falls as the electrode's time constant
Rs Cdl shortens. The following table gives, for each solution resistance of the grid, the
double-layer capacitances over which the worst margin holds 45 and 50
degrees.

===============  ===================  ===================
Rs               45 degrees           50 degrees
===============  ===================  ===================
0.5 kOhm         5.62 nF to 100 nF    10 nF to 100 nF
0.89 kOhm        3.16 nF to 100 nF    5.62 nF to 100 nF
1.58 kOhm        1.78 nF to 100 nF    3.16 nF to 100 nF
2.81 kOhm        1 nF to 100 nF       1 nF to 100 nF
5 kOhm           316 pF to 100 nF     562 pF to 100 nF
8.89 kOhm        178 pF to 100 nF     178 pF to 100 nF
15.8 to 50 kOhm  100 pF to 100 nF     100 pF to 100 nF
===============  ===================  ===================

As a limit of use, the loop keeps 45 degrees for every electrode of the
grid whose time constant Rs Cdl is 2.8 us or more, and 50 degrees for
5 us or more. The worst point of the grid, 0.5 kOhm with 100 pF at slow,
has no margin left (-2.9 degrees).

Outside this range the loop can ring or oscillate. The bench electrode
(5 kOhm, 1 nF, 5 us) lies inside it with 71.7 degrees at slow, 78.4 degrees at tt and
83.7 degrees at fast.

6 Production trim
=================

The gain is trimmed once in production at +40 nA, 1.2 V and 27 C. The trim
script (scripts/trim.tcl) searches the five trim pins from the most
significant one and keeps each bit while the readout stays at or below the
ideal code (91.43) plus half a trim step, so the chosen trim is the nearest
one. The readout is the mean of at least 128 valid codes from the macro's
own outputs. With the front end's frame noise of about 2.6 LSB rms, a mean
of 16 codes would scatter by 0.65 LSB, nearly a trim step of 0.71 LSB, and
128 codes scatter by 0.23 LSB. The script stops on a garbled readout, on a
readout that does not move with the trim pins, and on an answer beyond
either end of the range.

The script was run on the real-number model with its block parameters at
tt, from six untrimmed gains whose answers lie at trims 0, 5.4, 13.7, 16,
22.3 and 31, and the trimmed part was then held at the four points of
supply and temperature (model bench at tt in run CI). The results are in the
following table, in LSB against the ideal code.

=======  ==========  =====  ===========  ============  ===========  ============
answer   untrimmed   trim   1.08 V 0 C   1.08 V 70 C   1.32 V 0 C   1.32 V 70 C
=======  ==========  =====  ===========  ============  ===========  ============
0.0      +13.037     0      +0.091       -0.018        -0.111       -0.266
5.4      +8.230      5      -0.219       -0.328        -0.421       -0.576
13.7     +1.664      14     +0.300       +0.207        +0.114       -0.041
16.0     -0.002      16     +0.091       -0.018        -0.111       -0.266
22.3     -4.281      22     -0.118       -0.219        -0.312       -0.467
31.0     -9.576      31     +0.091       -0.018        -0.111       -0.266
=======  ==========  =====  ===========  ============  ===========  ============

The search converged from every untrimmed gain, the ends included, and
rounded each answer to the nearest trim. The held points stay within -0.58
and +0.30 LSB of the ideal code against the specification's 1.37 LSB, and
an answer that falls between two trims adds up to half a trim step.

On transistors the search cannot finish at tt and slow, because the
whole-circuit runs stop on 'timestep too small' (section 11). At fast it
chose trim 17 from an untrimmed -0.73 LSB, and the held points at 1.32 V
read -0.34 LSB at 0 C and -0.22 LSB at 70 C (clean-clone CI run of
commit cc4c9df, as the pending list gives).

7 Power
=======

The supply power at tt with +20 nA input is broken down in the following
table. The block and buffer shares come from run P (one frame of the whole
circuit with a meter on each block's supply) and the logic share from run W.

=============  ==========
share          power (uW)
=============  ==========
conveyor       7.06
integrator     0.79
comparator     1.57
bias           5.21
buffers        0.05
logic          23.79
total          38.47
=============  ==========

Each block share is taken at the block's supply pin. The bias currents that
the bias block sources into the conveyor, integrator and comparator are
counted as bias, and the 1 uA that the conveyor sinks into the bias block's
ibp_conv is counted as conveyor. Run W measures the analog share as a whole
(14.63 uW) and agrees with the sum of run P.

The logic share is OpenSTA's estimate for the routed logic of the stock
flow, from the kit's typical Liberty (1.2 V, 25 C) and the flow's
parasitics, with the switching activity of the routed netlist in Icarus
while it replays the comparator output of the same frame. The estimates of
the logic share are compared in the following table.

=============================================  ==========  ===
estimate                                       power (uW)  run
=============================================  ==========  ===
routed logic, OpenSTA, state groups (the row)  23.79       W
routed logic, OpenSTA, kit Liberty as it is    38.40       W
Yosys netlist, kit-cell transistors            12.25       K
=============================================  ==========  ===

OpenSTA adds the unconditioned internal_power group of each input pin in
full to the pin's state groups, which counts the flops' clock energy about
twice (design note "Power: OpenSTA counts the flops' clock power twice").
The bench therefore reads the logic from a copy of the Liberty without
those unconditioned groups, whose state groups cover every state, and
prints the figure from the kit's Liberty beside it. Run W printed the
total from the kit's Liberty (53.08 uW); the bench now takes 38.47 uW from
the same output. The routed logic holds a
clock tree of twelve sg13g2_buf_4 (8.81 uW in the clock network), port
buffers and repair buffers, which the Yosys netlist of run K does not have.
Neither OpenSTA nor run K counts the charge of the clock net itself, which
the clock source supplies.

8 Real-number model
===================

model/linredox_model.sv models the channel in SystemVerilog with real
numbers, and model/linredox_run.sv drives it with the conversion logic
itself (rtl/linredox_ctrl.sv) in Icarus. It carries the Randles electrode
with WE held at VCMD plus the loop's offset and slope, the conveyor's copy
gain for each polarity and DEM phase with its quiescent current and output
conductance, the integrator's capacitance in each phase (the iout and
reference nodes join vint from vdump while switched on), I_REF+ and I_REF-
with their output conductance, leakage onto vint, the switch charge of a
window, vth and the comparator's offset and delay, and a seeded Gaussian
frame noise sized from the conveyor's window-weighted .noise.

The command bench `model` takes these parameters from short block benches
(``bench/model/*.spice``, through scripts/model_params.tcl) at the corner that
it runs, on the extracted conveyor and the other blocks' schematics, and
runs the whole circuit on transistors at +20 nA beside the model, which then
runs without its frame noise because transistors are silent in transient.
The parameters at tt (run M, `make model-parameters` on commit ea94740) are
in doc/results/parameters_tt.txt. The agreement is given in the following
table (run CI).

======  ===============  ===============  ===========  ==============
corner  transistor code  model code       code diff.   exact diff.
======  ===============  ===============  ===========  ==============
tt      45, 44           45, 45           1 LSB        0.059 LSB
slow    45               45               0 LSB        0.022 LSB
fast    45, 45           45, 45           0 LSB        0.070 LSB
======  ===============  ===============  ===========  ==============

Only the valid frames of an 88 us run are compared, so the slow corner,
whose frames start 0.8 us later, has one. The exact codes differ by under
0.1 LSB, so the integer codes differ only where the residue falls on the
other side of a count. The model's transfer curve at tt (run M) agrees
with the transistor points of run T to within 0.11 LSB of exact code from
-55 to +55 nA (doc/results/transfer_model.txt). Without mismatch the two
DEM phases have the same parameters, so these runs do not exercise the
model's DEM terms. The comparison is made without mismatch because each
ngspice run draws the mismatch of its devices in the order of its own
netlist, so a block bench and the whole circuit would not hold the same
draw.

The ENOB of the model for a sine of 50 nA at 15.001 Hz (3 cycles in 6944
frames, coherent) is given in the following table (enob bench, run CI). The
codes' noise spectrum at tt is doc/code_spectrum.png.

======  ================  ===================  ===========================
corner  ENOB, with noise  ENOB, without noise  frame noise (LSB rms)
======  ================  ===================  ===========================
tt      4.61 bit          7.21 bit             2.62
slow    4.59 bit          7.22 bit             2.65
fast    4.61 bit          7.21 bit             2.59
======  ================  ===================  ===========================

The ENOB comes from the power in the sine's bin of a coherent record,
against the rest of the record's power less DC.

The ENOB with the frame noise misses the specification's stretch of 7.0
bit. The frame noise is the input noise row seen one frame at a time, and
the quiet figure is set by the dither of section 3.2.

9 Supply dips
=============

One whole-circuit run at tt and +20 nA let the supply of the macro and its
buffers dip below its range twice while rst_n stayed released (run D, `make
supply-dip` on commit 51c87a7, doc/results/supply_dip.txt). A dip to 0.9 V
for 3 us moved its frame's code by 0.8 LSB (46 against an exact 44.92), and
the next frame read correctly. A dip to 0.7 V for 3 us gave a code of 111
with valid set, against 45, and the frame after it read correctly again
without a reset. vth moved by up to 18 mV and took 7.7 us to settle, and WE
moved by 2.5 mV. The logic runs without a supply of its own in this deck,
so the run does not show whether the flops keep their state at 0.7 V.

A frame that contains a dip below the supply range can therefore come out
wrong with valid set. The chip must assert rst_n from its own supply
monitor while VDD is below 1.08 V and hold it for the bias start-up time
(12.2 us at the slow corner in run CI) after VDD returns, and discard the
codes until valid is set again. The design note "Channel: supply dips below
the range" gives the details.

10 Plots
========

The plots in doc/ are drawn by doc/plots/plot.py (`make plots`) from the
committed tables in doc/results, and the layout by layout/plot.py (`make
plot`).

=========================  ==================================================
plot                       content and run
=========================  ==================================================
transfer.png               transistor points of run T and the model curve of
                           doc/results/transfer_model.txt (run M)
loop_gain.png              potentiostat loop gain and phase at tt (run R)
electrode_range.png        phase margin over Rs and Cdl (run R)
code_spectrum.png          code spectrum of the model at tt, with and without
                           frame noise (run M parameters)
conveyor_layout.png        the conveyor's layout
=========================  ==================================================

11 Open items
=============

The following items stand in signoff/pending. Every whole-circuit run now
keeps the first step after a bridge event inside the event's ramp, and a
run that stops is rerun under gear (design note "Channel: whole-circuit
runs stop on time step", section 6). The power-up sequence still stops at
580.45 us, in the first step after a strobe event, and is not rerun
because a rerun would outlast its time limit, so conversion_sequence has no
figure. The ripple row misses at tt and fast, where the code shifts by
3 LSB and 2 LSB (exact codes 1.34 and 1.49 LSB) while WE moves by at most
6.6 uV, so the shift enters through a path other than the electrode, which
is not yet found and fixed. The ENOB and the input noise, both stretch
rows, are missed as sections 4 and 8 give. copy_error_1n is missed as
well: judged against the electrode's source current it fails 50 pA over
mismatch at tt and fast, which SR-2 and SR-3 are to fix. The review cases
SR-2 to SR-4
and SR-6 to SR-9 are not built yet.

A strobe cycle of the whole circuit costs about 150 accepted time points,
nearly all on the picosecond edges of the strobe path (the kit buffer, the
comparator's strobe inverter and its latch), against 2 for a quiet cycle.
A frame at 55 nA therefore costs 191 to 513 s of ngspice's analysis time
against the aim of 30 s (conversion bench, frame_cpu_55n_s, run CI), and
the whole check costs more CPU
time than the 180 minutes that would let a 2-core machine finish it within
CI's 120 minutes (README).

The vth reference moves by about 0.45 mV/K, so at 70 C vint reaches about
0.70 V at -50 nA, beyond the 0.32 to 0.68 V over which the copy bench checks
the mirrors. A DC sweep of the conveyor's copy from 0.20 to 0.74 V keeps the
error within 0.19 % from 0.28 V up at slow, tt and fast, but the copy bench's
DEM transient was not run beyond 0.68 V (design note "Bias: vth over
temperature").
