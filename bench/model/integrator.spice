linredox model parameters, integrator

* ==============================================================================
* integrator.spice    integrator figures for the real-number model
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

Vdd       vdd       0        {vdd}
Vrefsup   refsup    0        1.2
Iref      refsup    iref     56n
Rref      iref      0        100G
Cref      iref      0        100f

* bias block, loaded by the real comparator below
.include $ROOT/bench/include/bias_block.spice

* ------------------------------------------------------------------------------
* Electrode at 0 nA
* ------------------------------------------------------------------------------

Rsol      we        cell     5k
Cdl       cell      vce      1n
Rct       cell      vce      100Meg
Gcell     vce       cell     lev      0       1e-9
Vlev      lev       0        0
Vce       vce_src   0        0.5
Rce       vce_src   vce      100

Vcmd      vcmd_src  0        0.5
Rcmd      vcmd_src  vcmd     1k
Ccmd      vcmd      0        10p

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

Vint_en   en_in     0 pwl(0 0)
Vpos      pos_in    0 pwl(0 0)
Vneg      neg_in    0 pwl(0 0)
Vdem      dem_in    0 pwl(0 0)
Vstrobe   strobe_in 0 pwl(0 0)
Xbuf_en   int_en    en_in     vdd 0 sg13g2_buf_2
Xbuf_pos  ref_pos   pos_in    vdd 0 sg13g2_buf_2
Xbuf_neg  ref_neg   neg_in    vdd 0 sg13g2_buf_2
Xbuf_dem  dem       dem_in    vdd 0 sg13g2_buf_2
Xbuf_str  strobe    strobe_in vdd 0 sg13g2_buf_2
Cwire_int_en  int_en  0 5f
Cwire_ref_pos ref_pos 0 5f
Cwire_ref_neg ref_neg 0 5f
Cwire_dem     dem     0 5f
Cwire_strobe  strobe  0 5f

* ------------------------------------------------------------------------------
* Blocks, joined as in the channel
* ------------------------------------------------------------------------------

Xconveyor   vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor
Xintegrator vdd 0 iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator
Xcomparator vdd 0 vint vth strobe cmp ibn_cmp comparator
Cwire_iout  iout 0 20f
Cwire_vint  vint 0 15f
Ccmp_load   cmp  0 3f

* vint held at 0.5 V for the static and AC figures, and let go by raising
* Rhold for the transient
Vhold     hold      0        dc 0.5 ac 1
Rhold     hold      vint     1

.ic v(vint)=0.5

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
save i(vhold) v(vint) v(vdump)

* ------------------------------------------------------------------------------
* Currents into vint at 0.32, 0.5 and 0.68 V
* ------------------------------------------------------------------------------
* ngspice counts the current of Vhold from hold through the source, which is
* the current that the circuit drives into vint. Each source is taken less
* the current with both off, here, where the difference keeps every digit.
dc vhold 0.32 0.68 0.18
let leak       = i(vhold)[1]
let leak_swing = i(vhold)[2] - i(vhold)[0]
let vdump      = v(vdump)[1]
echo "leak = $&leak"
echo "leak_swing = $&leak_swing"
echo "vdump = $&vdump"
set off_plot = $curplot

alter @vpos[pwl] = [ 0 $supply ]
dc vhold 0.32 0.68 0.18
let iref_pos       = i(vhold)[1] - {$off_plot}.leak
let iref_pos_swing = i(vhold)[2] - i(vhold)[0] - {$off_plot}.leak_swing
echo "iref_pos = $&iref_pos"
echo "iref_pos_swing = $&iref_pos_swing"
alter @vpos[pwl] = [ 0 0 ]

alter @vneg[pwl] = [ 0 $supply ]
dc vhold 0.32 0.68 0.18
let iref_neg       = i(vhold)[1] - {$off_plot}.leak
let iref_neg_swing = i(vhold)[2] - i(vhold)[0] - {$off_plot}.leak_swing
echo "iref_neg = $&iref_neg"
echo "iref_neg_swing = $&iref_neg_swing"
alter @vneg[pwl] = [ 0 0 ]
destroy all

* ------------------------------------------------------------------------------
* Capacitance on vint at 100 kHz
* ------------------------------------------------------------------------------
* The admittance into vint is -i(vhold) per volt, and the 1 Ohm hold adds
* under 1e-5 of it. The node that each switch adds is echoed beside cint,
* the iout node with int_en high and x_pos or x_neg with a reference on.
ac lin 1 100k 100k
let cint = imag(-i(vhold)) / (2 * pi * 100k)
echo "cint = $&cint"
destroy all

set controls = ( vint_en vpos vneg )
set names    = ( cint_integrate cint_ref_pos cint_ref_neg )
let index = 1
while index <= 3
  alter @$controls[$&index][pwl] = [ 0 $supply ]
  ac lin 1 100k 100k
  let capacitance = imag(-i(vhold)) / (2 * pi * 100k)
  echo "$names[$&index] = $&capacitance"
  destroy all
  alter @$controls[$&index][pwl] = [ 0 0 ]
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Charge of one integrate window at 0 nA
* ------------------------------------------------------------------------------
* int_en is high for 128 cycles from 1 us, dem falls with it and rises at
* cycle 64, as in a frame. vint floats from the .ic, and its change over the
* span from 0.5 us to 14.3 us is read.
alter rhold = 1e15
alter @vint_en[pwl] = [ 0 0 1u 0 1.001u $supply 13.8u $supply 13.801u 0 ]
alter @vdem[pwl] = [ 0 $supply 1u $supply 1.001u 0 7.4u 0 7.401u $supply ]
tran 10n 14.4u 0 50n
meas tran vint_start find v(vint) at=0.5u
meas tran vint_end   find v(vint) at=14.3u
let vint_change = vint_end - vint_start
let span        = 14.3u - 0.5u
echo "vint_change = $&vint_change"
echo "span = $&span"
rusage time
.endc

.end
