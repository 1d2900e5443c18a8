* asym.spice    I_REF+ against I_REF- charge over one de-integration

* ==============================================================================
* Kit cells
* ==============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Supply, reference and bias
* ==============================================================================
vdd       vdd       0 {vdd}
iref      0         iref     56n
cref      iref      0        100f
ibn_int   0         ibn_int  250n
cbn_int   ibn_int   0        20f

* vdump stands in for the bias generator's 0.50 V node
vdump_src vdump_src 0        0.5
rdump     vdump_src vdump    5k

* the conveyor is absent, so iout carries no current
iout      0         iout     0
ciout     iout      0        20f

* ==============================================================================
* Control through kit buffers
* ==============================================================================
* ref_pos is high for 91 cycles from 1 us, then ref_neg for 91 cycles from
* 11 us. vint sweeps the same 0.44 to 0.56 V range in both windows, so any
* voltage coefficient of the capacitor cancels.
vpos      pos_in    0 pwl(0 0 1u 0 1.001u {vdd} 10.1u {vdd} 10.101u 0)
vneg      neg_in    0 pwl(0 0 11u 0 11.001u {vdd} 20.1u {vdd} 20.101u 0)
xbuf_pos  ref_pos   pos_in   vdd 0 sg13g2_buf_2
xbuf_neg  ref_neg   neg_in   vdd 0 sg13g2_buf_2
xbuf_en   int_en    0        vdd 0 sg13g2_buf_2

* ==============================================================================
* Integrator
* ==============================================================================
xdut vdd 0 iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator

* comparator input on vint
cload_vint vint 0 5f

.ic v(vint)=0.436
.save v(vint)

.control
set num_threads=1
tran 10n 21u

* ==============================================================================
* Charge of each window from the step of vint
* ==============================================================================
meas tran v_start  find v(vint) at=0.9u
meas tran v_middle find v(vint) at=10.9u
meas tran v_end    find v(vint) at=20.9u
let step_pos = v_middle - v_start
let step_neg = v_middle - v_end
let iref_ratio = (step_pos / step_neg - 1) * 100
let asymmetry  = abs(iref_ratio)
let step_pos_mv = step_pos * 1000
echo "step_pos_mv = $&step_pos_mv"
echo "iref_ratio_pct = $&iref_ratio"
echo "asymmetry_pct = $&asymmetry"
.endc

.end
