* ==============================================================================
* bias_feed.spice    bias block at transistor level for block benches
* ==============================================================================

* The including deck supplies node vdd. The bias block drives ibp_conv,
* ibn_conv, ibn_int, ibn_cmp, vth and vdump. The comparator is never part of a
* block bench, so its bias input and its vth gate are replicated here. A deck
* without the integrator adds Xintegrator_load (below) on ibn_int and vdump.

Xbias vdd 0 ibp_conv ibn_conv ibn_int ibn_cmp vth vdump bias

* ------------------------------------------------------------------------------
* Wire loads of the channel
* ------------------------------------------------------------------------------

Cwire_bias1 ibp_conv 0 10f
Cwire_bias2 ibn_conv 0 10f
Cwire_bias3 ibn_int  0 10f
Cwire_bias4 ibn_cmp  0 10f
Cwire_vth   vth      0 10f
Cwire_vdump vdump    0 20f

* ------------------------------------------------------------------------------
* Comparator input devices
* ------------------------------------------------------------------------------

* bias chain, tail and input pair as in the comparator; the pair's other gate
* sits on vdump, which is near vint, and its drains go straight to VSS
Xcmp_bias_in ibn_cmp    ibn_cmp  0        0   sg13_lv_nmos w=2u l=2u
Xcmp_bias_p  cmp_bias_p ibn_cmp  0        0   sg13_lv_nmos w=1u l=2u
Xcmp_bias_pd cmp_bias_p cmp_bias_p vdd    vdd sg13_lv_pmos w=1u l=2u
Xcmp_tail_1  cmp_tail   cmp_bias_p vdd    vdd sg13_lv_pmos w=1u l=2u
Xcmp_tail_2  cmp_tail   cmp_bias_p vdd    vdd sg13_lv_pmos w=1u l=2u
Xcmp_tail_3  cmp_tail   cmp_bias_p vdd    vdd sg13_lv_pmos w=1u l=2u
Xcmp_pre_a   0          vdump    cmp_tail vdd sg13_lv_pmos w=2u l=0.5u
Xcmp_pre_b   0          vth      cmp_tail vdd sg13_lv_pmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Integrator input devices, for decks without the integrator
* ------------------------------------------------------------------------------

.subckt integrator_load VDD VSS ibn_int vdump
* bias diode and the seven gates it drives
XMbias_in  ibn_int ibn_int VSS VSS sg13_lv_nmos w=5u l=4u
XMbias_p   VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMtail_p   VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f1  VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f2  VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f3  VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f4  VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u
XMsink_f5  VDD     ibn_int VSS VSS sg13_lv_nmos w=1u l=4u

* the three dump switches of each kind, both ends on vdump
XMsw_n1    vdump   VSS     vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_n2    vdump   VSS     vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_n3    vdump   VDD     vdump VSS sg13_lv_nmos w=0.3u l=0.13u
XMsw_p1    vdump   VDD     vdump VDD sg13_lv_pmos w=0.3u l=0.13u
XMsw_p2    vdump   VDD     vdump VDD sg13_lv_pmos w=0.3u l=0.13u
XMsw_p3    vdump   VSS     vdump VDD sg13_lv_pmos w=0.3u l=0.13u
.ends integrator_load
