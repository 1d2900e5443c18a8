linredox power, conversion logic as kit-cell transistors

* ==============================================================================
* power_logic.spice    logic power over the frame of the channel run
* ==============================================================================

* The power bench writes cmp.spice, the channel's cmp over its run as a PWL,
* and sets frame_start and frame_end from the same run. The logic follows the
* same frames because it sees the same reset, trim and cmp.
.param trst=0.5u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* Integration as in the whole-circuit decks. This deck gives supply current
* alone, so a reltol of 1e-3 is enough and keeps the 3132 kit-cell
* transistors affordable.
.options method=trap rshunt=1e13 reltol=1e-3

VDD  vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5

* ------------------------------------------------------------------------------
* Reset, trim and cmp
* ------------------------------------------------------------------------------

Vrst   rst_src 0 pwl(0 0 {trst} 0 {trst + 10n} {vdd})
Rrst   rst_src rst_n 1k
Vtrim4 trim4 0 {trim4 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}
.include cmp.spice

* ------------------------------------------------------------------------------
* Logic and its loads
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/include/logic_cells.spice

* The channel's buffers load the control outputs, on their own supply so that
* the channel run alone counts their power.
Vload        vdd_load 0 {vdd}
Xbuf_int_en  load_int_en  l_int_en  vdd_load 0 sg13g2_buf_2
Xbuf_dem     load_dem     l_dem     vdd_load 0 sg13g2_buf_2
Xbuf_ref_pos load_ref_pos l_ref_pos vdd_load 0 sg13g2_buf_2
Xbuf_ref_neg load_ref_neg l_ref_neg vdd_load 0 sg13g2_buf_2
Xbuf_strobe  load_strobe  l_strobe  vdd_load 0 sg13g2_buf_2

* code outputs, each an estimated register input and its wire
Cload_c0    c0    0 5f
Cload_c1    c1    0 5f
Cload_c2    c2    0 5f
Cload_c3    c3    0 5f
Cload_c4    c4    0 5f
Cload_c5    c5    0 5f
Cload_c6    c6    0 5f
Cload_c7    c7    0 5f
Cload_valid valid 0 5f
Cload_ovr   ovr   0 5f

.control
set num_threads=1
save l_int_en vdd_src clk clk_src i(vdd)
.endc
.end
