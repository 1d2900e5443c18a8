* ==============================================================================
* logic_cosim.spice    conversion logic in Icarus through d_cosim
* ==============================================================================

* The clock is a digital oscillator here, because d_cosim cannot take back
* an edge that an adc_bridge sent before ngspice rejected the time step, and
* repeated clock edges shortened frames. The channel sees only the buffered
* logic outputs, whose edges stay real.
Vosc   osc_cntl 0 1
Aosc   osc_cntl d_clk clock
.model clock d_osc cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p

Ain [rst_n trim4 trim3 trim2 trim1 trim0 cmp]
+ [d_rst_n d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp] bridge_in
.model bridge_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------------------------

Actrl [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cmp d_rst_n d_clk]
+ [d_ovr d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_ref_neg d_ref_pos d_dem d_int_en]
+ control
.model control d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/linredox_ctrl_cosim.vvp"]

Aout [d_int_en d_dem d_ref_pos d_ref_neg d_strobe]
+ [l_int_en l_dem l_ref_pos l_ref_neg l_strobe] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n input_load=1f

* code outputs, observed only
Aobs [d_valid d_ovr d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7]
+ [valid ovr c0 c1 c2 c3 c4 c5 c6 c7] bridge_obs
.model bridge_obs dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f

