linredox power, synthesised logic alone as kit-cell transistors

* ==============================================================================
* power_logic.spice    logic supply power over the channel's frame
* ==============================================================================

* The power bench writes stimulus.spice beside this deck, with the clock,
* reset and comparator sources as PWL, and restart.spice with the node
* voltages where a run that stopped is taken up again. It appends the
* transient and its checkpoints.
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The run measures an average supply current, which the charge moved at each
* edge sets, so reltol 1e-3 is ample. Looser tolerances stopped no later.
.options method=trap reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Supply, clock, reset and pins
* ------------------------------------------------------------------------------

* Every input is driven straight from its source, because runs with vdd
* behind 0.5 Ohm or clk behind 50 Ohm stopped on 'timestep too small' at
* those nodes.
VDD    vdd 0 {vdd}
Vtrim4 trim4 0 {trim4 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}

.include stimulus.spice
.include restart.spice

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
