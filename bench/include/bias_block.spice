* ==============================================================================
* bias_block.spice    bias block with the channel's wire loads
* ==============================================================================

* The including deck supplies node vdd. The bias block drives ibp_conv,
* ibn_conv, ibn_int, ibn_cmp, vth and vdump. A deck that holds the real
* comparator includes this file alone, and a deck without the integrator adds
* Xintegrator_load (below) on ibn_int and vdump.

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
