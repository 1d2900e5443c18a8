linredox power, synthesised logic alone as kit-cell transistors

* ==============================================================================
* power_logic.spice    logic supply power over the channel's frame
* ==============================================================================

* The power bench writes stimulus.spice beside this deck, with Vcmp replaying
* the comparator output of the channel run, and appends the transient and
* its measures, which need that run's frame.
.param trst=0.5u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=trap reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Supply, clock, reset and pins
* ------------------------------------------------------------------------------

* Every input is driven straight from its source. A small resistor between
* an ideal source and a node (vdd through 0.5 Ohm, clk through 50 Ohm) makes
* a picosecond pole, and trapezoidal integration stopped on 'timestep too
* small' at that node at a clock edge.
VDD    vdd 0 {vdd}

* rising edges at every 100 ns, as the channel run's oscillator
Vclk   clk 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)

Vrst   rst_n 0 pwl(0 0 {trst} 0 {trst + 10n} {vdd})
Vtrim4 trim4 0 {trim4 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}

.include stimulus.spice

* ------------------------------------------------------------------------------
* Logic and its loads
* ------------------------------------------------------------------------------

Xctrl clk rst_n trim0 trim1 trim2 trim3 trim4 cmp
+ l_int_en l_dem l_ref_pos l_ref_neg l_strobe
+ c0 c1 c2 c3 c4 c5 c6 c7 valid ovr vdd 0 linredox_ctrl_cells
.include $ROOT/build/logic/linredox_ctrl_cells.spice

* the channel's buffers, on their own supply so that only their inputs load
* the logic
Vload        vdd_load 0 {vdd}
Xbuf_int_en  int_en  l_int_en  vdd_load 0 sg13g2_buf_2
Xbuf_dem     dem     l_dem     vdd_load 0 sg13g2_buf_2
Xbuf_ref_pos ref_pos l_ref_pos vdd_load 0 sg13g2_buf_2
Xbuf_ref_neg ref_neg l_ref_neg vdd_load 0 sg13g2_buf_2
Xbuf_strobe  strobe  l_strobe  vdd_load 0 sg13g2_buf_2
Cwire_int_en  int_en  0 5f
Cwire_dem     dem     0 5f
Cwire_ref_pos ref_pos 0 5f
Cwire_ref_neg ref_neg 0 5f
Cwire_strobe  strobe  0 5f

.control
set num_threads=1
save i(vdd) l_int_en l_ref_pos l_ref_neg
set wr_singlescale
set wr_vecnames
.endc
.end
