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

Every figure below comes from the schematic (no layout is drawn yet), with
the blocks as transistors and the logic as XSPICE gates. Run A is the whole
`signoff run signoff/linredox.toml` on commit 8f6a7b1, 37 minutes of wall
time and 141 CPU minutes on 8 cores. Run B is `signoff sim` of the
whole-circuit benches on commit 889b859, after the decks got their node
shunt. CI is the clean-clone run of `.ci/run` on commit beac4ab. Run C is
`signoff sim signoff/linredox.toml power --corner tt` on commit d07563a,
with the conveyor from its extracted layout and the logic as kit-cell
transistors, 27.7 CPU minutes. Worst means the worst value over the corners tt, slow and fast and,
where the row has samples, over its fixed-seed mismatch samples.

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| copy_error_50n | 1 % | 0.77 % | fast, 16 samples | A | met |
| copy_error_1n | 50 pA | 53.9 pA | fast, sample 5 | A | open |
| copy_error_50n_dem_off (reported) | none | 3.57 % | 16 samples | A | reported |
| copy_error_1n_dem_off (reported) | none | 532 pA | 16 samples | A | reported |
| gain_error_trimmed | +/-1.37 LSB | see below | | CI | open |
| gain_error_untrimmed (reported) | none | -1.69 LSB | slow (tt -1.50, fast -0.74) | CI | reported |
| gain_asymmetry | 3 % | 0.73 % | slow, 16 samples | A | met |
| ripple_code_shift | 1 LSB | 2 LSB (exact code 1.48 LSB) | slow and fast | B | open |
| we_potential_error | +/-12 mV | -2.96 mV (3 sigma) | fast, 30 samples | A | met |
| loop_phase_margin | 50 deg | 76.9 deg | slow | A | met |
| power | 40 uW | 26.94 uW (logic 12.25 uW as kit-cell transistors) | tt | C | met |
| model_agreement | 2 LSB | no model yet | | | open |
| enob (stretch) | 7.0 bit | no model yet | | | open |
| input_noise (stretch) | 30 pA | 273 pA folded into the code, 28.7 pA as a plain 1 kHz integral | fast | A | missed |
| conversion_sequence | 0 | 0 wrong of 23 frames | tt | B | met |
| conversion_gain | +/-10 % | -1.84 % | slow | B | met |
| local_loop_phase_margin | 45 deg | 50.4 deg | slow | A | met |
| bias_startup | 100 us | 10.7 us | slow | A | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | A | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 28.52 ns, 0.118 ns | flow corners | A | met |
| logic_route_violations | 0 | 0 | | A | met |

In the CI run the trim search converged on transistors at every corner
(trim 18, 18 and 17 at tt, slow and fast), and the held points that finished
read -0.15 to -0.42 LSB, but the held runs at 1.08 V stopped on 'timestep too
small', so the trimmed row has no complete figure yet. The exact code of a conversion frame costs about 47 s of CPU at
the typical corner (conversion deck, 245 s for 5.2 frames), against the
plan's aim of 15 s. The open items, with their reasons, are in
[signoff/pending](signoff/pending).

## Set-up and use

The project needs this machine's tools: ngspice 45 with XSPICE and d_cosim,
Icarus Verilog, Yosys, the OpenROAD flow scripts in `$FLOW_HOME`, the IHP
SG13G2 kit in `$PDK_ROOT`, Tcl with tcllib, and the sign-off command
`signoff`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in [signoff/pending](signoff/pending), the list of open items.

| command | what it does |
|---|---|
| `make demo` | builds the logic and converts +20 nA and -20 nA on the whole transistor-level channel at the typical corner, printing the codes |
| `make check` | what CI runs: builds everything, runs the unit tests, runs `signoff run signoff/linredox.toml` whole and prints the open items |

`.ci/run` installs the Debian packages it uses and calls `make check`. On a
fresh clone with an empty HOME it took about 35 minutes of wall time on this
machine's 8 cores (commit beac4ab), ending in SIGNOFF OPEN with the open
items of signoff/pending.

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
