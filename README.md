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
fixed-seed mismatch samples. The runs are listed in the following table.

| run | what was run | commit |
|---|---|---|
| E | `signoff run signoff/linredox.toml --only spec`, 27 min of wall time and 129 CPU minutes on 8 cores, whole-circuit decks with trapezoidal integration and a 50 ns maximum step | eadbfc5 |
| G | `signoff sim signoff/linredox.toml conversion`, gear integration and a 10 ns maximum step, 12 CPU minutes a corner on a loaded machine | @G@ |
| R | `signoff sim signoff/linredox.toml trim ripple`, gear integration and a 10 ns maximum step | @G@ |
| P | `signoff sim signoff/linredox.toml power --corner tt`, gear integration and a 10 ns maximum step for the channel, the logic as kit-cell transistors | @P@ |
| S | `signoff sim signoff/linredox.toml sequence --corner tt` with the integration settings of the table in the note on stalled time steps | @G@ |
| H | `signoff sim` of the copy, we, loop, loops, asym and noise benches on the conveyor's schematic with estimated wire loads | 8ba85bd (tt), 81e0be6 (slow, fast) |
| X | `signoff run signoff/crossings.toml --only lock,spec`, the crossings of the ranges (doc/crossings.rst) | abad1a0 |
| CI | `.ci/run` on a clean clone, every configuration whole | @CI@ |

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| copy_error_50n | 1 % | 0.38 % | fast, sample 5 | E | met |
| copy_error_1n | 50 pA | 74.5 pA | fast, sample 5 | E | open |
| copy_error_50n_dem_off (reported) | none | 2.88 % | fast | E | reported |
| copy_error_1n_dem_off (reported) | none | 728 pA | fast | E | reported |
| gain_error_trimmed | +/-1.37 LSB | @TRIM@ | | R | open |
| gain_error_untrimmed (reported) | none | @UNTRIM@ | | R | reported |
| gain_asymmetry | 3 % | 1.12 % | fast, sample 13 | E | met |
| ripple_code_shift | 1 LSB | 2 LSB (exact code 1.17 LSB), slow run stops | tt | R | open |
| we_potential_error | +/-12 mV | -2.70 mV (3 sigma) | slow, 30 samples | E | met |
| loop_phase_margin | 50 deg | 74.6 deg | slow | E | met |
| power | 40 uW | @POWER@ | tt | P | @POWERSTATUS@ |
| model_agreement | 2 LSB | no model yet | | | open |
| enob (stretch) | 7.0 bit | no model yet | | | open |
| input_noise (stretch) | 30 pA | 247 pA folded into the code, 28.8 pA as a plain 1 kHz integral | slow, fast | E | missed |
| conversion_sequence | 0 | @SEQ@ | tt | S | @SEQSTATUS@ |
| conversion_gain | +/-10 % | -1.90 % | slow | G | met |
| local_loop_phase_margin | 45 deg | 53.3 deg | slow | E | met |
| bias_startup | 100 us | 12.2 us | slow, sample 12 | E | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | E | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 28.52 ns, 0.118 ns | flow corners | E | met |
| logic_route_violations | 0 | 0 | | E | met |

The conveyor's rows from its schematic and from its extracted layout are
compared in the following table. The drawn conveyor measures 144.4 um by
126.5 um (18 267 um2, layout/conveyor.tcl on commit eadbfc5), and
signoff/conveyor.toml judges its DRC, LVS and loop.

| row | limit | schematic (H) | extracted (E) |
|---|---|---|---|
| copy_error_50n | 1 % | 0.14, 0.12, 0.58 % | 0.17, 0.18, 0.38 % |
| copy_error_1n | 50 pA | 23.5, 19.4, 37.5 pA | 28.7, 35.5, 74.5 pA |
| we_potential_error | +/-12 mV | -2.45 mV | -2.70 mV |
| loop_phase_margin | 50 deg | 76.6 deg | 79.97, 74.64, 84.74 deg |
| local_loop_phase_margin | 45 deg | 55.5 deg | 60.5, 53.3, 56.7 deg |
| gain_asymmetry | 3 % | 1.33 % | 0.93, 1.10, 1.12 % |
| input_noise (stretch) | 30 pA | 241 to 247 pA | 246.2, 247.5, 245.9 pA |

Three values are tt, slow and fast, worst over the samples. One value is
the worst over the corners. The layout doubles the 1 nA copy error at the
fast corner, through a systematic offset of the NMOS output regulator
(-0.5 to -1.6 mV mean over the samples, against a centred offset on the
schematic) and a mean DEM settling error near -15 pA. That row stays open.

Whole-circuit runs can stop on 'timestep too small' at a strobe edge. The
stop is exact for a given netlist and deck, the failed Newton iterate is NaN
at every node, and no setting ends it (doc/notes/channel-timestep.rst).
Gear integration with a 10 ns maximum step completes the conversion decks
at every corner, but the long sequence, the trim search at slow and the
rippled run at slow still stop, so those rows have no complete figure. A
conversion frame on the extracted conveyor costs about @FRAME@ s of CPU at
tt with these settings (run G), against the plan's aim of 15 s. The open
items, with their reasons, are in [signoff/pending](signoff/pending).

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
@CITIME@

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit per block (conveyor, integrator, comparator, bias) and the channel |
| rtl/ | conversion control and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the channel |
| bench/ | ngspice decks, with the shared front end in bench/include |
| scripts/ | trim search, command benches and measurements, in Tcl |
| flow/ | OpenROAD configuration, constraints and the timing script |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | unit tests, logic benches, cases and planted faults |
| doc/ | datasheet, design review and design notes |
