linredox asymmetry, both conveyor polarities and both references

* ==============================================================================
* asym.spice    gain at +40 nA against -40 nA, conveyor into the integrator
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------

Vdd       vdd       0 {vdd}
Vrefsup   refsup    0 1.2
Iref      refsup    iref     56n
Rref      iref      0        100G
Cref      iref      0        100f

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice

* ------------------------------------------------------------------------------
* Electrode, +40 nA, then -40 nA from 24 us on
* ------------------------------------------------------------------------------

Vcmd      vcmd_src  0        0.5
Rcmd      vcmd_src  vcmd     1k
Vce       vce_src   0        0.5
Rce       vce_src   vce      100
Rsol      we        cell     5k
Cdl       cell      vce      1n
Rct       cell      vce      100Meg
Icell     vce       cell     pwl(0 40n 24u 40n 24.1u -40n)

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

* +40 nA: integrate 128 cycles from 1 us, then I_REF+ for 91 cycles
* -40 nA: integrate 128 cycles from 64 us, then I_REF- for 91 cycles
* dem falls at each integrate start and rises at its midpoint
Vint_en   en_in     0 pwl(0 0 1u 0 1.001u {vdd} 13.8u {vdd} 13.801u 0
+                         64u 0 64.001u {vdd} 76.8u {vdd} 76.801u 0)
Vpos      pos_in    0 pwl(0 0 14u 0 14.001u {vdd} 23.1u {vdd} 23.101u 0)
Vneg      neg_in    0 pwl(0 0 77u 0 77.001u {vdd} 86.1u {vdd} 86.101u 0)
Vdem      dem_in    0 pwl(0 {vdd} 1u {vdd} 1.001u 0 7.4u 0 7.401u {vdd}
+                         64u {vdd} 64.001u 0 70.4u 0 70.401u {vdd})
Xbuf_en   int_en    en_in    vdd 0 sg13g2_buf_2
Xbuf_pos  ref_pos   pos_in   vdd 0 sg13g2_buf_2
Xbuf_neg  ref_neg   neg_in   vdd 0 sg13g2_buf_2
Xbuf_dem  dem       dem_in   vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Conveyor and integrator
* ------------------------------------------------------------------------------

Xconveyor   vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor
Xintegrator vdd 0 iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator
Cwire_iout  iout 0 20f

* comparator input on vint
Cload_vint  vint 0 5f

.ic v(vint)=0.5

.control
set num_threads=1
save v(vint)
tran 10n 87u 0 50n

* ------------------------------------------------------------------------------
* Gain of each polarity as integrated over de-integrated charge
* ------------------------------------------------------------------------------

meas tran v_a find v(vint) at=0.95u
meas tran v_b find v(vint) at=13.9u
meas tran v_c find v(vint) at=23.2u
meas tran v_d find v(vint) at=63.9u
meas tran v_e find v(vint) at=76.9u
meas tran v_f find v(vint) at=86.2u
let integrate_pos   = v_a - v_b
let reference_pos   = v_c - v_b
let integrate_neg   = v_e - v_d
let reference_neg   = v_e - v_f
let gain_pos        = integrate_pos / reference_pos
let gain_neg        = integrate_neg / reference_neg
let asymmetry       = abs((gain_pos / gain_neg - 1) * 100)
let iref_ratio      = (reference_pos / reference_neg - 1) * 100
let conveyor_ratio  = (integrate_pos / integrate_neg - 1) * 100
echo "iref_ratio_pct = $&iref_ratio"
echo "conveyor_ratio_pct = $&conveyor_ratio"
echo "asymmetry_pct = $&asymmetry"
.endc

.end
