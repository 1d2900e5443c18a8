* ==============================================================================
* integrator.spice    4 pF integrator with steered I_REF sources
* ==============================================================================

.subckt integrator VDD VSS iout iref vint vdump int_en ref_pos ref_neg ibn_int

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

* 51.6 um square at 1.5 fF/um^2 gives 4.0 pF
Xcint vint VSS cap_cmim w=51.6u l=51.6u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibn_int of 0.25 uA scaled 5:1 to 50 nA per unit. The gate buffer and the
* follower get five units each, so the gate leakage they supply and the large
* gates they drive stay small against their own currents.
XMbias_in   ibn_int  ibn_int  VSS VSS sg13_lv_nmos w=5u l=4u
XMbias_p    bias_p   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMbias_pd   bias_p   bias_p   VDD VDD sg13_lv_pmos w=1u l=4u
XMtail_b    tail_b   bias_p   VDD VDD sg13_lv_pmos w=5u l=4u
XMtail_n    tail_n   bias_p   VDD VDD sg13_lv_pmos w=1u l=4u
XMtail_p    tail_p   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f1   sink_c   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f2   sink_c   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f3   sink_c   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f4   sink_c   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f5   sink_c   ibn_int  VSS VSS sg13_lv_nmos w=1u l=4u

* The follower sink is cascoded. p_gate follows VDD, and any change of this
* current with its drain voltage shows up in I_REF+ after every supply step.
XMsink_c    p_gate   n_gate   sink_c VSS sg13_lv_nmos w=20u l=2u

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

* One 1/100 unit of the output devices below, self-cascoded. Only its own
* gate leaks into iref, and the trim absorbs its match to the output pair.
XMn_in      n_in     iref     VSS    VSS sg13_lv_nmos w=1u  l=100u
XMnc_in     iref     iref     n_in   VSS sg13_lv_nmos w=32u l=8u ng=4

* Unity-gain buffer onto the large gates. It supplies their gate leakage, a
* few nanoamperes when fast and hot, which would otherwise be taken from iref.
* The pair sits in its own n-well on tail_b, because with the well on VDD its
* gate-well capacitance coupled supply steps onto iref.
XMbn_a      bn_d     iref     tail_b tail_b sg13_lv_pmos w=16u l=4u
XMbn_b      n_gate   n_sense  tail_b tail_b sg13_lv_pmos w=16u l=4u
XMbn_la     bn_d     bn_d     VSS    VSS sg13_lv_nmos w=1u l=50u
XMbn_lb     n_gate   bn_d     VSS    VSS sg13_lv_nmos w=1u l=50u

* The feedback tap goes through 1 kOhm so that the loop bench can tell the
* sensing gate from the output node.
XRsense     n_gate   n_sense  VSS    rppd w=0.5u l=2u

* ------------------------------------------------------------------------------
* NMOS output pair
* ------------------------------------------------------------------------------

* Each output device is 3 x 3 units of 1/100 (three in series, ng=3), so it
* tracks the input unit over temperature. W/L of 0.01 keeps the gate near
* 0.33 V, and 900 um^2 each holds the pair sigma near 0.2%.
XMn_neg_1   n_neg_1  n_gate   VSS     VSS sg13_lv_nmos w=3u l=100u ng=3
XMn_neg_2   n_neg_2  n_gate   n_neg_1 VSS sg13_lv_nmos w=3u l=100u ng=3
XMn_neg_3   n_neg    n_gate   n_neg_2 VSS sg13_lv_nmos w=3u l=100u ng=3
XMn_copy_1  n_copy_1 n_gate   VSS     VSS sg13_lv_nmos w=3u l=100u ng=3
XMn_copy_2  n_copy_2 n_gate   n_copy_1 VSS sg13_lv_nmos w=3u l=100u ng=3
XMn_copy_3  n_copy   n_gate   n_copy_2 VSS sg13_lv_nmos w=3u l=100u ng=3

* Self-cascode of the copy. At 32/8 it holds the drains near 0.26 V when slow
* and 0.32 V when fast. A shorter one moves with its drain voltage (DIBL), and
* the input unit, whose cascode sits at a far lower drain voltage, then drifts
* away from the outputs with temperature.
XMnc_copy   q_p      n_gate   n_copy  VSS sg13_lv_nmos w=32u l=8u ng=4

* regulated output cascode of I_REF-
XMnc_neg    x_neg    g_neg    n_neg  VSS sg13_lv_nmos w=20u l=2u

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

* 300 um^2 each at W/L of 0.04. The width mismatch of the kit is fixed per
* device, so a narrower pair of the same area matches worse.
XMp_in      q_p      p_gate   VDD VDD sg13_lv_pmos w=3.5u l=87u
XMp_pos     p_pos    p_gate   VDD VDD sg13_lv_pmos w=3.5u l=87u

* The follower closes the diode and carries the gate leakage. Its VGS also
* sets the drain of the input device about 0.27 V below VDD. It sits in an
* isolated p-well tied to its source. With its body on VSS, its VGS rose by
* 6 mV per 50 mV of supply, and q_p had to be recharged through I_REF+.
* The 2.9 pF on q_p puts the loop crossover near 30 kHz. The long PMOS pair
* has a transit frequency of only about 36 kHz, and a larger pair would need
* more here.
XMfollow    VDD      q_p      p_gate p_gate sg13_lv_nmos w=1u l=4u
Xcq         q_p      VDD      cap_cmim w=44u l=44u

* regulated output cascode of I_REF+, with 0.1 pF of compensation
XMpc_pos    x_pos    g_pos    p_pos  VDD sg13_lv_pmos w=20u l=2u
Xcg_pos     g_pos    VDD      cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Regulating amplifier of I_REF-
* ------------------------------------------------------------------------------

* PMOS pair for inputs near 0.25 V in its own n-well, n_neg on the output
* side
XMan_a      an_d     n_copy   tail_n tail_n sg13_lv_pmos w=2u l=2u
XMan_b      g_neg    n_neg    tail_n tail_n sg13_lv_pmos w=2u l=2u
XMan_la     an_d     an_d     VSS    VSS sg13_lv_nmos w=1u l=50u
XMan_lb     g_neg    an_d     VSS    VSS sg13_lv_nmos w=1u l=50u

* ------------------------------------------------------------------------------
* Regulating amplifier of I_REF+
* ------------------------------------------------------------------------------

* NMOS pair for inputs near VDD - 0.2 V. The mirrored output stage lets g_pos
* sit low, below the tail of the pair, at the slow corner.
XMap_a      ap_da    p_pos    tail_p VSS sg13_lv_nmos w=4u l=4u
XMap_b      ap_db    q_p      tail_p VSS sg13_lv_nmos w=4u l=4u
XMap_la     ap_da    ap_da    VDD    VDD sg13_lv_pmos w=1u l=4u
XMap_lb     ap_db    ap_db    VDD    VDD sg13_lv_pmos w=1u l=4u
XMap_ma     ap_m     ap_da    VDD    VDD sg13_lv_pmos w=1u l=4u
XMap_mb     g_pos    ap_db    VDD    VDD sg13_lv_pmos w=1u l=4u
XMap_nd     ap_m     ap_m     VSS    VSS sg13_lv_nmos w=1u l=4u
XMap_no     g_pos    ap_m     VSS    VSS sg13_lv_nmos w=1u l=4u

* ------------------------------------------------------------------------------
* Control complements
* ------------------------------------------------------------------------------

XMinv_en_n  int_en_b  int_en  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMinv_en_p  int_en_b  int_en  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMinv_rp_n  ref_pos_b ref_pos VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMinv_rp_p  ref_pos_b ref_pos VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMinv_rn_n  ref_neg_b ref_neg VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMinv_rn_p  ref_neg_b ref_neg VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* Each source always sees vint or vdump, both near 0.5 V. The complement
* comes from the local inverter, so on either edge one device of the incoming
* gate turns on before its twin in the outgoing gate turns off, and no source
* is ever left open.
XMsw_in_n   iout   int_en    vint  VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_in_p   iout   int_en_b  vint  VDD sg13_lv_pmos w=0.3u l=0.13u
XMsw_id_n   iout   int_en_b  vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_id_p   iout   int_en    vdump VDD sg13_lv_pmos w=0.3u l=0.13u

XMsw_pn_n   x_pos  ref_pos   vint  VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_pn_p   x_pos  ref_pos_b vint  VDD sg13_lv_pmos w=0.3u l=0.13u
XMsw_pd_n   x_pos  ref_pos_b vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_pd_p   x_pos  ref_pos   vdump VDD sg13_lv_pmos w=0.3u l=0.13u

XMsw_nn_n   x_neg  ref_neg   vint  VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_nn_p   x_neg  ref_neg_b vint  VDD sg13_lv_pmos w=0.3u l=0.13u
XMsw_nd_n   x_neg  ref_neg_b vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_nd_p   x_neg  ref_neg   vdump VDD sg13_lv_pmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwire_iref    iref    VSS 5f
Cwire_n_gate  n_gate  VSS 10f
Cwire_q_p     q_p     VSS 5f
Cwire_p_gate  p_gate  VSS 10f
Cwire_n_neg   n_neg   VSS 3f
Cwire_p_pos   p_pos   VSS 3f
Cwire_g_neg   g_neg   VSS 2f
Cwire_g_pos   g_pos   VSS 2f
Cwire_x_neg   x_neg   VSS 3f
Cwire_x_pos   x_pos   VSS 3f
Cwire_bias_p  bias_p  VSS 1f
Cwire_tail_b  tail_b  VSS 1f
Cwire_tail_n  tail_n  VSS 1f
Cwire_tail_p  tail_p  VSS 1f
Cwire_sink_c  sink_c  VSS 1f
Cwire_n_in    n_in    VSS 1f
Cwire_n_sense n_sense VSS 1f
Cwire_bn_d    bn_d    VSS 1f
Cwire_n_neg_1 n_neg_1 VSS 1f
Cwire_n_neg_2 n_neg_2 VSS 1f
Cwire_n_cp_1  n_copy_1 VSS 1f
Cwire_n_cp_2  n_copy_2 VSS 1f
Cwire_n_copy  n_copy  VSS 1f
Cwire_an_d    an_d    VSS 1f
Cwire_ap_da   ap_da   VSS 1f
Cwire_ap_db   ap_db   VSS 1f
Cwire_ap_m    ap_m    VSS 1f
Cwire_en_b    int_en_b  VSS 1f
Cwire_rp_b    ref_pos_b VSS 1f
Cwire_rn_b    ref_neg_b VSS 1f

.ends integrator
