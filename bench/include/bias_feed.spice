* ==============================================================================
* bias_feed.spice    bias block at transistor level for block benches
* ==============================================================================

* The including deck supplies node vdd. The comparator is never part of these
* benches, so its bias input and its vth gate are replicated here. A deck
* without the integrator adds Xintegrator_load on ibn_int and vdump.

.include $ROOT/bench/include/bias_block.spice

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
