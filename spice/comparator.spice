* ==============================================================================
* comparator.spice    preamplifier and strobed latch for the vint sign
* ==============================================================================

.subckt comparator VDD VSS vint vth strobe cmp ibn_cmp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibn_cmp of 0.5 uA, halved into the PMOS diode, three of those in the tail
XMbias_in   ibn_cmp  ibn_cmp  VSS VSS sg13_lv_nmos w=2u l=2u
XMbias_p    bias_p   ibn_cmp  VSS VSS sg13_lv_nmos w=1u l=2u
XMbias_pd   bias_p   bias_p   VDD VDD sg13_lv_pmos w=1u l=2u
XMtail_1    tail     bias_p   VDD VDD sg13_lv_pmos w=1u l=2u
XMtail_2    tail     bias_p   VDD VDD sg13_lv_pmos w=1u l=2u
XMtail_3    tail     bias_p   VDD VDD sg13_lv_pmos w=1u l=2u

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* PMOS pair, so that the tail keeps its headroom with vint up to 0.68 V when
* slow. Beyond that the vint side simply turns off, which is the right sign.
* The pair is small because its gate leakage lands on vint, under 5 pA when
* fast and hot. The offset (about 5 mV sigma) cancels as residue.
XMpre_a     casc_a   vint     tail   VDD sg13_lv_pmos w=2u   l=0.5u
XMpre_b     casc_b   vth      tail   VDD sg13_lv_pmos w=2u   l=0.5u

* Cascodes with their gates on VSS keep the latch kick on pre_a and pre_b
* off the drains of the input pair, and so off vint.
XMcasc_a    pre_a    VSS      casc_a VDD sg13_lv_pmos w=4u   l=0.5u
XMcasc_b    pre_b    VSS      casc_b VDD sg13_lv_pmos w=4u   l=0.5u

* Diode loads with a cross-coupled pair of half their size, for a gain near
* six and outputs near 0.3 V, which fully turn on the PMOS latch inputs.
XMload_a    pre_a    pre_a    VSS    VSS sg13_lv_nmos w=0.6u l=2u
XMload_b    pre_b    pre_b    VSS    VSS sg13_lv_nmos w=0.6u l=2u
XMcross_a   pre_a    pre_b    VSS    VSS sg13_lv_nmos w=0.3u l=2u
XMcross_b   pre_b    pre_a    VSS    VSS sg13_lv_nmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

XMinv_s_n   strobe_b strobe   VSS    VSS sg13_lv_nmos w=0.5u l=0.13u
XMinv_s_p   strobe_b strobe   VDD    VDD sg13_lv_pmos w=1u   l=0.13u

* PMOS StrongARM, evaluating while strobe is high. The lower input wins, so
* latch_x rises when vint is above vth.
XMl_tail    latch_t  strobe_b VDD     VDD sg13_lv_pmos w=2u   l=0.13u
XMl_in_a    latch_p  pre_a    latch_t VDD sg13_lv_pmos w=2u   l=0.5u
XMl_in_b    latch_q  pre_b    latch_t VDD sg13_lv_pmos w=2u   l=0.5u
XMl_xp_a    latch_x  latch_y  latch_p VDD sg13_lv_pmos w=1u   l=0.13u
XMl_xp_b    latch_y  latch_x  latch_q VDD sg13_lv_pmos w=1u   l=0.13u
XMl_xn_a    latch_x  latch_y  VSS     VSS sg13_lv_nmos w=0.5u l=0.13u
XMl_xn_b    latch_y  latch_x  VSS     VSS sg13_lv_nmos w=0.5u l=0.13u

* reset of every latch node while strobe is low
XMl_rst_x   latch_x  strobe_b VSS     VSS sg13_lv_nmos w=0.3u l=0.13u
XMl_rst_y   latch_y  strobe_b VSS     VSS sg13_lv_nmos w=0.3u l=0.13u
XMl_rst_p   latch_p  strobe_b VSS     VSS sg13_lv_nmos w=0.3u l=0.13u
XMl_rst_q   latch_q  strobe_b VSS     VSS sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Hold and output
* ------------------------------------------------------------------------------

* The StrongARM outputs see two equal inverters, whatever the held state, so
* the previous decision loads neither side.
XMinv_x_n   set_b    latch_x  VSS     VSS sg13_lv_nmos w=0.3u l=0.13u
XMinv_x_p   set_b    latch_x  VDD     VDD sg13_lv_pmos w=0.6u l=0.13u
XMinv_y_n   reset_b  latch_y  VSS     VSS sg13_lv_nmos w=0.3u l=0.13u
XMinv_y_p   reset_b  latch_y  VDD     VDD sg13_lv_pmos w=0.6u l=0.13u

* NAND set-reset latch, which keeps the decision while the StrongARM resets
* hold   = NAND(set_b, hold_b)
* hold_b = NAND(reset_b, hold)
XMnand1_pa  hold     set_b    VDD     VDD sg13_lv_pmos w=0.6u l=0.13u
XMnand1_pb  hold     hold_b   VDD     VDD sg13_lv_pmos w=0.6u l=0.13u
XMnand1_na  hold     set_b    nand1_m VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand1_nb  nand1_m  hold_b   VSS     VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand2_pa  hold_b   reset_b  VDD     VDD sg13_lv_pmos w=0.6u l=0.13u
XMnand2_pb  hold_b   hold     VDD     VDD sg13_lv_pmos w=0.6u l=0.13u
XMnand2_na  hold_b   reset_b  nand2_m VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand2_nb  nand2_m  hold     VSS     VSS sg13_lv_nmos w=0.6u l=0.13u

* output inverter, high when vint is above vth
XMout_n     cmp      hold_b   VSS     VSS sg13_lv_nmos w=0.5u l=0.13u
XMout_p     cmp      hold_b   VDD     VDD sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* every node, until the comparator is drawn
Cwire_bias_p  bias_p   VSS 1f
Cwire_tail    tail     VSS 2f
Cwire_casc_a  casc_a   VSS 1f
Cwire_casc_b  casc_b   VSS 1f
Cwire_pre_a   pre_a    VSS 2f
Cwire_pre_b   pre_b    VSS 2f
Cwire_strobe  strobe_b VSS 2f
Cwire_latch_t latch_t  VSS 1f
Cwire_latch_p latch_p  VSS 0.5f
Cwire_latch_q latch_q  VSS 0.5f
Cwire_latch_x latch_x  VSS 1f
Cwire_latch_y latch_y  VSS 1f
Cwire_set_b   set_b    VSS 1f
Cwire_reset_b reset_b  VSS 1f
Cwire_hold    hold     VSS 1f
Cwire_hold_b  hold_b   VSS 1f
Cwire_nand1_m nand1_m  VSS 0.5f
Cwire_nand2_m nand2_m  VSS 0.5f

.ends comparator
