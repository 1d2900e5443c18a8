# linredox

linredox is an amperometric readout macro for a disposable point-of-care DNA
test chip on IHP SG13G2. A potentiostat holds a gold working electrode (WE) at
a commanded potential, and a dual-slope converter turns the electrode's redox
current into a signed 8-bit code over +/-50 nA. The channel is hand-written
SPICE with sg13_lv devices for 1.08 to 1.32 V and 0 to 70 C, and its conversion
control is synthesisable SystemVerilog clocked at 10 MHz.

```
                 +-------------------- conveyor --------------------+     +------- integrator -------+
  electrode      |                                                  |     |                          |
  Rs, Cdl, Rct --+-- WE --+-- OTA(-)      OTA(+) -- VCMD            |     |  iout   -> vint or vdump |
  to VCE         |        |     |                                   |     |  I_REF+ -> vint or vdump |
                 |        |     gn == bias battery == gp            |     |  I_REF- -> vint or vdump |
                 |        +---- Mn (from PMOS mirror)               |     |  vint -- 4 pF -- VSS     |
                 |        +---- Mp (into NMOS mirror, well at WE)   |     +------------+-------------+
                 |   PMOS mirror + DEM       NMOS mirror + DEM  --> iout               |
                 +--------------------------------------------------+            vint  |   vth
                                                                         comparator: preamp + latch -> cmp
  bias: self-biased reference with start-up -> bias currents, vth, vdump
  linredox_ctrl (SystemVerilog, 10 MHz) takes cmp and drives int_en, dem, ref_pos, ref_neg, strobe, code, valid
```

The conveyor's mirror pairs use dynamic element matching: chopper switches at
the mirror drains swap each pair at the midpoint of every integrate phase, so
their mismatch cancels within one conversion. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and the review of the plan is
[doc/design_review.rst](doc/design_review.rst).

## Results

The figures below come from ngspice with every block at transistor level
and the logic as XSPICE gates from its synthesised netlist. The conveyor is
simulated from its extracted layout (capacitance only) in every bench that
holds it, and the integrator, comparator and bias block from their
schematics with estimated wire loads. Worst means the worst value over the
corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives) and fast
(ff, 1.32 V, 70 C, bcs passives) and, where the row has samples, over its
fixed-seed mismatch samples. Run CI is `.ci/run` on a clean clone of commit
cc4c9df, which runs every configuration whole. Run H is `signoff sim
signoff/linredox.toml copy loop loops we asym noise --schematic` on the
same conveyor (commit ce4cdff), and the crossings of the ranges are in
[doc/crossings.rst](doc/crossings.rst).

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| copy_error_50n | 1 % | 0.49 % | fast | CI | met |
| copy_error_1n | 50 pA | 27.9 pA | fast, sample 3 | CI | met |
| copy_error_50n_dem_off (reported) | none | 3.17 % | slow | CI | reported |
| copy_error_1n_dem_off (reported) | none | 1144 pA | fast | CI | reported |
| gain_error_trimmed | +/-1.37 LSB | -0.34 LSB at the two held points that finish (fast, 1.32 V) | fast | CI | open |
| gain_error_untrimmed (reported) | none | -0.73 LSB | fast (tt and slow stop) | CI | reported |
| gain_asymmetry | 3 % | 1.04 % | slow | CI | met |
| ripple_code_shift | 1 LSB | 2 LSB (exact code 1.49 LSB), tt and slow stop | fast | CI | open |
| we_potential_error | +/-12 mV | -3.79 mV (3 sigma) | slow, 30 samples | CI | met |
| loop_phase_margin | 50 deg | 74.8 deg | slow | CI | met |
| power | 40 uW | 26.94 uW (analog 14.63, buffers 0.05, logic 12.25 as kit-cell transistors) | tt | CI | met |
| model_agreement | 2 LSB | no model yet | | | open |
| enob (stretch) | 7.0 bit | no model yet | | | open |
| input_noise (stretch) | 30 pA | 253 pA folded into the code, 28.8 pA as a plain 1 kHz integral | slow, fast | CI | missed |
| conversion_sequence | 0 | stops at 45.05 us | tt | CI | open |
| conversion_gain | +/-10 % | -2.01 % | slow | CI | met |
| local_loop_phase_margin | 45 deg | 48.5 deg | slow | CI | met |
| bias_startup | 100 us | 12.2 us | slow | CI | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | CI | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 28.52 ns, 0.118 ns | flow corners | CI | met |
| logic_route_violations | 0 | 0 | | CI | met |

The conveyor's rows from its schematic and from its extracted layout are
compared in the following table, with three values for tt, slow and fast,
each the worst over the samples. The drawn conveyor measures 154 um by
134 um (20 719 um2). signoff/conveyor.toml passes its DRC (no violation),
LVS (68 devices and 8 ports match), extraction (923 fF of wiring) and the
potentiostat loop on the conveyor alone (74.8 deg at slow) in run CI.

| row | limit | schematic (H) | extracted (CI) |
|---|---|---|---|
| copy_error_50n | 1 % | 0.09, 0.08, 0.37 % | 0.12, 0.15, 0.49 % |
| copy_error_1n | 50 pA | 17.6, 21.2, 48.5 pA | 25.2, 20.8, 27.9 pA |
| we_potential_error, 3 sigma | +/-12 mV | -2.63, -2.69, -2.53 mV | -3.69, -3.79, -3.55 mV |
| loop_phase_margin | 50 deg | 81.3, 76.1, 86.1 deg | 80.1, 74.8, 84.9 deg |
| local_loop_phase_margin | 45 deg | 60.5, 51.4, 56.7 deg | 58.1, 48.5, 56.7 deg |
| gain_asymmetry | 3 % | 0.99, 1.06, 1.06 % | 0.86, 1.04, 0.94 % |
| input_noise (stretch) | 30 pA | 248.2, 250.4, 247.9 pA | 250.4, 252.7, 249.4 pA |

The schematic carries no wire loads since the conveyor is drawn. The copy
error of the drawn conveyor and its margin are discussed in the design note
"Copy error at 1 nA on the extracted conveyor" (doc/notes).

Whole-circuit runs can stop on 'timestep too small' at a strobe edge. The
stop is exact for a given netlist and deck, the failed Newton iterate is NaN
at every node, and no setting ends it (design note "Channel: whole-circuit
runs stop on time step", sections 4 and 5).
The conversion deck runs gear integration with a 5 ns maximum step, which
completes it at every corner of this conveyor. The sequence, trim and ripple
decks stop in every setting tried and keep trapezoidal integration with
50 ns steps, so those rows have no complete figure. A conversion frame on
the extracted conveyor costs about 105 s of CPU at tt with the conversion
deck's settings (run CI, 545 s for 5.2 frames) and about 69 s with the
trapezoidal ones (the same deck on commit eadbfc5, 358 s), against the
plan's aim of 15 s. The open items, with their reasons, are in
[signoff/pending](signoff/pending).

## Set-up and use

The project needs this machine's tools: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Yosys, Magic, the OpenROAD flow scripts in `$FLOW_HOME`, the
IHP SG13G2 kit in `$PDK_ROOT`, Tcl with tcllib, and the sign-off command
`signoff`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in [signoff/pending](signoff/pending), the list of open items.

| command | what it does |
|---|---|
| `make demo` | builds the logic and converts +20 nA and -20 nA on the whole transistor-level channel at the typical corner, printing the codes |
| `make layout` | draws the conveyor with Magic into build/layout/conveyor.gds |
| `make plot` | renders doc/conveyor_layout.png from the layout |
| `make check` | what CI runs: builds everything, runs the unit tests, runs every configuration in signoff/ (linredox, conveyor, crossings) side by side and prints the open items |

`.ci/run` installs the Debian packages it uses and calls `make check`.
On a fresh clone of commit cc4c9df beside a read-only copy of ../shared,
with an empty HOME, it took 41 minutes of wall time (2459 s) and 182 CPU
minutes (10 894 s user, 50 s system) on this machine's 8 cores. It ended
with SIGNOFF PASS for conveyor and crossings and SIGNOFF OPEN for linredox,
whose failing rows all stand in signoff/pending, and exit 0. The CPU time
is 2 minutes over the 180 that CI must stay within, and the largest shares
are the copy bench (48 runs, about 50 CPU minutes), the kit-cell logic of
the power bench (24 minutes), the conversion decks (26 minutes) and the trim
search at fast.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit per block (conveyor, integrator, comparator, bias) and the channel |
| rtl/ | conversion control and its d_cosim wrapper |
| layout/ | Magic Tcl script that draws the conveyor, and the script of its plot |
| model/ | real-number SystemVerilog model of the channel |
| bench/ | ngspice decks, with the shared front end in bench/include |
| scripts/ | trim search, command benches and measurements, in Tcl |
| flow/ | OpenROAD configuration, constraints and the timing script |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | unit tests, logic benches, cases and planted faults |
| doc/ | datasheet, design review and design notes |
