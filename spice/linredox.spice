* ==============================================================================
* linredox.spice    amperometric readout channel, four blocks joined
* ==============================================================================

.subckt linredox VDD VSS we vcmd iref int_en dem ref_pos ref_neg strobe cmp

* Blocks
Xbias       VDD VSS ibp_conv ibn_conv ibn_int ibn_cmp vth vdump bias
Xconveyor   VDD VSS we vcmd iout dem ibp_conv ibn_conv conveyor
Xintegrator VDD VSS iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator
Xcomparator VDD VSS vint vth strobe cmp ibn_cmp comparator

* Estimated wire loads between blocks
Cwire_iout  iout  VSS 20f
Cwire_vint  vint  VSS 15f
Cwire_vth   vth   VSS 10f
Cwire_vdump vdump VSS 20f
Cwire_bias1 ibp_conv VSS 10f
Cwire_bias2 ibn_conv VSS 10f
Cwire_bias3 ibn_int  VSS 10f
Cwire_bias4 ibn_cmp  VSS 10f

.ends linredox
