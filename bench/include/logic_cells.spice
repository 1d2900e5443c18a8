* ==============================================================================
* logic_cells.spice    conversion logic as synthesised kit-cell transistors
* ==============================================================================

Vclk  clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk  clk_src clk 50

Xctrl clk rst_n trim0 trim1 trim2 trim3 trim4 cmp
+ l_int_en l_dem l_ref_pos l_ref_neg l_strobe
+ c0 c1 c2 c3 c4 c5 c6 c7 valid ovr vdd 0 linredox_ctrl_cells
* the kit cells come with frontend.spice
.include $ROOT/build/logic/linredox_ctrl_cells.spice
