linredox supply paths, WE step and charge per 50 mV supply step

* ==============================================================================
* supply.spice    each block's supply stepped on its own
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each block has its own supply node, and each run steps one of them by
* 50 mV with a 10 ns edge at tstep. The bias block, with the comparator's
* input devices, sits on vdd.
.param tstep = 5u
.param s_bias = 0 s_conv = 0 s_int = 0

Vsup      vdd_src  0        {vdd}
Vbias     vdd_b    vdd_src  pwl(0 0 {tstep} 0 {tstep + 10n} {s_bias})
Rbias     vdd_b    vdd      0.5
Vconv     vdd_c    vdd_src  pwl(0 0 {tstep} 0 {tstep + 10n} {s_conv})
Rconv     vdd_c    vdd_conv 0.5
Vint      vdd_i    vdd_src  pwl(0 0 {tstep} 0 {tstep + 10n} {s_int})
Rint      vdd_i    vdd_int  0.5

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice

* ------------------------------------------------------------------------------
* Electrode at 20 nA and reference current
* ------------------------------------------------------------------------------

Vcmd      vcmd_s   0        0.5
Rcmd      vcmd_s   vcmd     1k
Vce       vce_s    0        0.5
Rce       vce_s    vce      100
Rs        we       e        5k
Cdl       e        vce      1n
Rct       e        vce      100meg
Iin       vce      e        20n

Vrefsup   refsup   0        1.2
Iref      refsup   iref     56n
Rref      iref     0        100G
Cref      iref     0        100f

* ------------------------------------------------------------------------------
* Conveyor into the integrator
* ------------------------------------------------------------------------------

* dem held low; iout and I_REF+ are both steered onto vint, which a source
* holds at 0.5 V through an ammeter, and a second ammeter takes iout alone
Vdemi     dem_in   0        0
Xdembuf   dem      dem_in   vdd_conv 0 sg13g2_buf_2
Ven       en_in    0        {vdd}
Xbuf_en   int_en   en_in    vdd_int 0 sg13g2_buf_2
Vpos      pos_in   0        {vdd}
Xbuf_pos  ref_pos  pos_in   vdd_int 0 sg13g2_buf_2
Vneg      neg_in   0        0
Xbuf_neg  ref_neg  neg_in   vdd_int 0 sg13g2_buf_2

Xconveyor   vdd_conv 0 we vcmd iout_c dem ibp_conv ibn_conv conveyor
Vam_out     iout_c   iout     0
Xintegrator vdd_int  0 iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator
Cwire_iout  iout 0 20f
Vvint       vint_s   0        0.5
Vam_int     vint_s   vint     0

* ==============================================================================
* Runs
* ==============================================================================

* WE and vth are compared 5 us after the step with their values just before
* it, and each charge is the change over the 5 us after the step against the
* same span of the unstepped run. The conveyor's charge is the current out of
* iout, and the reference's is the rest of the current that vint takes.
.control
set num_threads=1
save v(we) v(vth) i(vam_out) i(vam_int)

set run_name = ( none bias conveyor integrator all )
set run_bias = ( 0    0.05 0        0          0.05 )
set run_conv = ( 0    0    0.05     0          0.05 )
set run_int  = ( 0    0    0        0.05       0.05 )

let run = 1
while run <= 5
  alterparam s_bias = $run_bias[$&run]
  alterparam s_conv = $run_conv[$&run]
  alterparam s_int  = $run_int[$&run]
  reset
  tran 5n 10.5u 0 20n

  meas tran we_before  avg v(we)  from=4u to=5u
  meas tran we_after   avg v(we)  from=9.5u to=10u
  meas tran vth_before avg v(vth) from=4u to=5u
  meas tran vth_after  avg v(vth) from=9.5u to=10u
  meas tran q_out      integ i(vam_out) from=5u to=10u
  meas tran q_int      integ i(vam_int) from=5u to=10u
  let q_ref = -q_int - q_out
  if run = 1
    set tran_plot = $curplot
    setplot const
    let q_out_0 = {$tran_plot}.q_out
    let q_ref_0 = {$tran_plot}.q_ref
    setplot $tran_plot
  end
  let we_step   = (we_after - we_before) * 1e6
  let vth_step  = (vth_after - vth_before) * 1e6
  let iout_q    = (q_out - q_out_0) * 1e15
  let iref_q    = (q_ref - q_ref_0) * 1e15
  echo "we_step_uv_$run_name[$&run] = $&we_step"
  echo "vth_step_uv_$run_name[$&run] = $&vth_step"
  echo "iout_charge_fc_$run_name[$&run] = $&iout_q"
  echo "iref_pos_charge_fc_$run_name[$&run] = $&iref_q"
  destroy all
  let run = run + 1
end
.endc

.end
