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

RESULTS_TABLE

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

`.ci/run` installs the Debian packages it uses and calls `make check`.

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
