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
and the logic as XSPICE gates from its synthesised netlist, and from the
real-number model where the row says so. The conveyor is simulated from its
extracted layout (capacitance only) in every bench that holds it, and the
integrator, comparator and bias block from their schematics with estimated
wire loads. Worst means the worst value over the corners tt (1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V, 70 C, bcs
passives) and, where the row has samples, over its fixed-seed mismatch
samples. Run CI is `.ci/run` on a clean clone of commit 68b0375, which runs
every configuration whole. Run M is `signoff sim signoff/linredox.toml
model --corner slow --samples 0` on commit 42f894f, after the model deck
was lengthened to 95 us. The crossings of the ranges are in
[doc/crossings.rst](doc/crossings.rst).

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| copy_error_50n | 1 % | 0.482 % | fast, sample 11 | CI | met |
| copy_error_1n | 50 pA | 29.3 pA | fast, sample 3 | CI | missed |
| copy_error_50n_dem_off (reported) | none | 3.17 % (greatest of the samples) | | CI | reported |
| copy_error_1n_dem_off (reported) | none | 1144 pA (greatest of the samples) | | CI | reported |
| gain_error_trimmed | +/-1.37 LSB | -0.496 LSB (all twelve held points from -0.496 to +0.051 LSB) | slow, 1.32 V, 70 C | CI | met |
| gain_error_untrimmed (reported) | none | -1.73 LSB (trim 18); tt -1.52 LSB (trim 18), fast -0.73 LSB (trim 17) | slow | CI | reported |
| gain_asymmetry | 3 % | 1.04 % | slow, sample 6 | CI | met |
| ripple_code_shift | 1 LSB | 3 LSB (exact code 1.34 LSB); slow 1 LSB, fast 2 LSB | tt | CI | open |
| we_potential_error | +/-12 mV | -3.79 mV (3 sigma) | slow, 30 samples | CI | met |
| loop_phase_margin | 50 deg | 71.7 deg | slow | CI | met |
| power | 40 uW | 38.48 uW (analog 14.63, buffers 0.05, logic 23.79 from OpenSTA on the routed logic) | tt | CI | met |
| model_agreement | 2 LSB | 0.069 LSB between mean exact codes of two frames (tt 0.058, slow 0.022 in run M) | fast | CI, M | met |
| enob (stretch), model | 7.0 bit | 4.59 bit with the frame noise, 7.21 bit without | slow | CI | missed |
| input_noise (stretch) | 30 pA | 278 pA folded into the code, 26.1 to 28.8 pA as a plain 1 kHz integral | slow | CI | missed |
| conversion_sequence | 0 | stops at 580.45 us, 0 wrong in the 17 frames before | tt | CI | open |
| conversion_gain | +/-10 % | -1.80 % | slow | CI | met |
| local_loop_phase_margin | 45 deg | 48.5 deg | slow | CI | met |
| bias_startup | 100 us | 12.2 us | slow, sample 12 | CI | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | CI | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 28.52 ns, 0.118 ns | flow corners | CI | met |
| logic_route_violations | 0 | 0 | | CI | met |

In run CI the model bench stopped at slow with a single valid transistor
frame in its 88 us, because the first frame starts 1.8 us after reset
there, so model_agreement failed and linredox ended SIGNOFF FAIL. The deck
now runs 95 us, and run M gave two frames at slow. The logic's power
share is OpenSTA's estimate for the routed logic at the kit's typical
Liberty with the activity of the channel's own frame, from a copy of the
Liberty without the input pins' unconditioned power groups, which OpenSTA
adds on top of state groups that cover every state (38.40 uW of logic
with the kit's Liberty as it is, printed beside it; 12.25 uW for the Yosys
netlist as kit-cell transistors, section 7 of the datasheet).

The conveyor's rows from its schematic and from its extracted layout are
compared in section 4 of the datasheet. The drawn conveyor measures 154 um
by 134 um (20 719 um2). signoff/conveyor.toml passes its DRC (no violation),
LVS (68 devices and 8 ports match), extraction and the potentiostat loop on
the conveyor alone in run CI.

Whole-circuit runs stopped on 'timestep too small' at strobe edges. The
first step after an XSPICE bridge event swallowed the 0.3 ns ramp, the
kit's PSP has no Newton limiting, and ngspice retries a failed step from
the diverged iterate (design note "Channel: whole-circuit runs stop on time
step", section 6). Each control output of the logic now reaches its bridge
0.2 ns late, behind a marker bridge whose event keeps the first step after
the real one inside the ramp, so the decks keep trapezoidal integration
with a 50 ns maximum step. A run that still stops is rerun under gear with
the same step, and every bench prints the setting of each figure. The
exact code moved by at most 0.016 LSB between the settings tried. A strobe
cycle still costs about 150 time points, so a frame at 55 nA costs 191 to
513 s of analysis time against the aim of 30 s (conversion bench,
frame_cpu_55n_s), and the
longest runs can still stop. The open items, with their reasons, are in
[signoff/pending](signoff/pending).

The real-number model (model/linredox_model.sv) takes its parameters from
short block benches at the corner that it runs (bench/model, through
scripts/model_params.tcl) and runs with the conversion logic itself in
Icarus. Against the whole circuit on transistors at +20 nA its exact codes
differ by 0.02 to 0.07 LSB in run CI, and the production trim, its ENOB and its
frame-to-frame dither are in sections 3, 6 and 8 of the datasheet.

## Set-up and use

The project needs this machine's tools: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Yosys, Magic, the OpenROAD flow scripts in `$FLOW_HOME`, the
IHP SG13G2 kit in `$PDK_ROOT`, Tcl with tcllib, and the sign-off command
`signoff`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in [signoff/pending](signoff/pending), the list of open items.

| command | what it does |
|---|---|
| `make demo` | builds the logic and converts +20 nA and -20 nA on the whole transistor-level channel at the typical corner, two ngspice runs side by side for two frames each, and prints the codes (2.5 minutes of wall time on this machine, build included) |
| `make layout` | draws the conveyor with Magic into build/layout/conveyor.gds |
| `make check` | what CI runs: builds everything, runs the unit tests, runs every configuration in signoff/ (linredox, conveyor, crossings) side by side and prints the open items |
| `make model-parameters` | runs the model bench at tt and keeps its block parameters in doc/results |
| `make model-sweeps` | the model's transfer curve and mean-of-N error from those parameters |
| `make transfer-sweep` | the whole circuit on transistors at twelve input levels at tt (about 75 CPU minutes) |
| `make electrode-range` | the potentiostat loop over the electrode's Rs and Cdl at three corners |
| `make supply-dip` | one whole-circuit run with two supply dips at tt |
| `make power-blocks` | one frame with a supply meter on each block, at tt |
| `make plots`, `make plot` | the datasheet plots from doc/results, and the layout plot |

The sweeps write their tables to doc/results with the run and commit that
made them on the first line, failures included, and none of them runs in
CI. `make plots` installs matplotlib and NumPy from PyPI into build/venv.

`.ci/run` installs the Debian packages it uses and calls `make check`. On a
fresh clone of commit 95111f7 beside a read-only copy of ../shared, with an
empty HOME and nothing else running, it exited 0 after 58 minutes of wall
time (3504 s) and 330 CPU minutes (19 744 s user, 88 s system) on this
machine's 8 cores: SIGNOFF PASS for conveyor and crossings, every planted
fault caught (4 of 4), and SIGNOFF OPEN for linredox, whose two failing rows
(ripple_code_shift, conversion_sequence) stand in signoff/pending. Run CI of
the results table, on commit 68b0375 in the same way, took 71 minutes of
wall time (4241 s) and 288 CPU minutes (17 291 s user, 78 s system) while
other simulations kept the machine loaded about twice over for its first 40
minutes, and ended SIGNOFF FAIL for linredox, from model_agreement at slow
(above), so it exited 2; the other failing rows stand in signoff/pending.
The figures of both runs miss the budget of 180 CPU minutes and 40 minutes
of wall time that lets a 2-core machine finish within CI's 120 minutes. The
whole-circuit rows now run to the end at every corner, and a strobe cycle
costs about 150 time points: the trim bench took about 25 minutes of wall
time a corner, the sequence 25 CPU minutes to its stop, and the conversion
bench's frame at 55 nA read 513 s of ngspice's transient analysis time at tt
on the loaded machine and 191 s at fast, against the aim of 30 s. The power
bench, which takes its logic share from the flow, took 6.2 CPU minutes in
run W of the datasheet against about 27 for the kit-cell logic, and the copy
bench takes a 200 ns maximum step, which costs 40 % less and moved its
figures by at most 0.6 pA.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit per block (conveyor, integrator, comparator, bias) and the channel |
| rtl/ | conversion control and its d_cosim wrapper |
| layout/ | Magic Tcl script that draws the conveyor, and the script of its plot |
| model/ | real-number SystemVerilog model of the channel, and the module that runs it with the conversion logic |
| bench/ | ngspice decks, with the shared front end in bench/include and the model's block benches in bench/model |
| scripts/ | trim search, command benches and measurements, in Tcl |
| flow/ | OpenROAD configuration, constraints and the timing script |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | unit tests, logic benches, cases and planted faults |
| doc/ | datasheet, design review, design notes, plots and their scripts, and the result tables of the sweeps (doc/results) |
