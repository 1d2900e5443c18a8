* ==============================================================================
* frontend.spice    electrode, clock, logic and buffers around the channel
* ==============================================================================

* The including deck supplies node vdd, the input level node lev (nA as volts)
* and the parameters trst (reset release) and trim4 .. trim0 (0 or 1).

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Electrode, Randles cell
* ------------------------------------------------------------------------------

Rsol   we  cell  5k
Cdl    cell vce  1n
Rct    cell vce  100Meg
Gcell  vce cell  lev 0 1e-9
Vce    vce_src 0 0.5
Rce    vce_src vce 100

* ------------------------------------------------------------------------------
* Command potential and reference current
* ------------------------------------------------------------------------------

Vcmd   vcmd_src 0 0.5
Rcmd   vcmd_src vcmd 1k
Ccmd   vcmd 0 10p

Vrefsup refsup 0 1.2
Iref    refsup iref 56n
Rref    iref 0 100G
Cref    iref 0 100f

* ------------------------------------------------------------------------------
* Clock, reset and trim pins
* ------------------------------------------------------------------------------

Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk   clk_src clk 50
Vrst   rst_src 0 pwl(0 0 {trst} 0 {trst + 10n} {vdd})
Rrst   rst_src rst_n 1k
Vtrim4 trim4 0 {trim4 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}

Ain [clk rst_n trim4 trim3 trim2 trim1 trim0 cmp]
+ [d_clk d_rst_n d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp] bridge_in
.model bridge_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------------------------

Actrl [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp d_rst_n d_clk]
+ [d_ovr d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_ref_neg d_ref_pos d_dem d_int_en]
+ control
.model control d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/linredox_ctrl_cosim.vvp"]

* logic outputs reach the channel through kit buffers on the same supply
Aout [d_int_en d_dem d_ref_pos d_ref_neg d_strobe]
+ [l_int_en l_dem l_ref_pos l_ref_neg l_strobe] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n input_load=1f
Xbuf_int_en  int_en  l_int_en  vdd 0 sg13g2_buf_2
Xbuf_dem     dem     l_dem     vdd 0 sg13g2_buf_2
Xbuf_ref_pos ref_pos l_ref_pos vdd 0 sg13g2_buf_2
Xbuf_ref_neg ref_neg l_ref_neg vdd 0 sg13g2_buf_2
Xbuf_strobe  strobe  l_strobe  vdd 0 sg13g2_buf_2

* code outputs, observed only
Aobs [d_valid d_ovr d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7]
+ [valid ovr c0 c1 c2 c3 c4 c5 c6 c7] bridge_obs
.model bridge_obs dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xch vdd 0 we vcmd iref int_en dem ref_pos ref_neg strobe cmp linredox
Ccmp_load cmp 0 3f
.include $ROOT/spice/linredox.spice
