linredox model parameters, conveyor

* ==============================================================================
* conveyor.spice    conveyor figures for the real-number model
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice
Xintegrator_load vdd 0 ibn_int vdump integrator_load

* ------------------------------------------------------------------------------
* Electrode, Randles cell
* ------------------------------------------------------------------------------

* The bench resistors are noiseless, so the frame noise holds the circuit
* alone. lev is the cell current in nA, positive into WE.
Rsol     we       cell     5k      noisy=0
Cdl      cell     vce      1n
Rct      cell     vce      100Meg  noisy=0
Gcell    vce      cell     lev     0       1e-9
Vlev     lev      0        dc 0 ac 1
Vce      vce_src  0        0.5
Rce      vce_src  vce      100     noisy=0

Vcmd     vcmd_src 0        0.5
Rcmd     vcmd_src vcmd     1k      noisy=0
Ccmd     vcmd     0        10p

* ------------------------------------------------------------------------------
* Integrator stand-in and dem
* ------------------------------------------------------------------------------

* iout held by a source, its current metered into the pin and read on nout
Vout     vo       0        0.5
Vam      vo       iout     0
Hmeas    nout     0        Vam     1
Cwire_iout iout   0        20f

Vdem     dem_in   0        pwl(0 0)
Xbuf_dem dem      dem_in   vdd 0 sg13g2_buf_2
Cwire_dem dem     0        5f

Xconveyor vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"

* ------------------------------------------------------------------------------
* Frame noise at 1 nA, dem low
* ------------------------------------------------------------------------------
* The integrator takes a window of tw every frame, so the charge noise of one
* frame is the integral of S(f) (sin(pi f tw) / (pi f))^2, on the grids of
* the conveyor noise bench. The noise runs before the save list, which would
* leave it no vectors.
alter vlev dc = 1
let tw = 12.8u
noise v(nout) vlev dec 50 1 20k
noise v(nout) vlev lin 2491 20k 5meg

setplot noise1
let weight = (sin(pi * frequency * const.tw) / (pi * frequency))^2
let q_low  = integ(onoise_spectrum^2 * weight)
let q2_low = q_low[length(frequency) - 1]

setplot noise3
let weight       = (sin(pi * frequency * const.tw) / (pi * frequency))^2
let q_high       = integ(onoise_spectrum^2 * weight)
let q2_high      = q_high[length(frequency) - 1]
let frame_charge = sqrt(noise1.q2_low + q2_high)
echo "frame_charge = $&frame_charge"
destroy all
alter vlev dc = 0
save v(we) v(vcmd) i(vam)

* ------------------------------------------------------------------------------
* Static currents and WE, dem low then high
* ------------------------------------------------------------------------------
* The inner sweep runs the cell current up from zero at iout 0.32, 0.5 and
* 0.68 V, because a cold operating point at 50 nA can land on a false state.
* Points 11, 21, 10 and 32 are 0 nA at 0.5 V and 50 nA at 0.5, 0.32 and
* 0.68 V. Differences are taken here, where they keep every digit.
set states = ( a b )
set levels = ( 0 $supply )
let index = 1
while index <= 2
  set state = $states[$&index]
  alter @vdem[pwl] = [ 0 $levels[$&index] ]
  dc vlev 0 50 5 vout 0.32 0.68 0.18
  let iout_zero  = i(vam)[11]
  let copy_pos   = i(vam)[21] - i(vam)[11]
  let iout_swing = i(vam)[32] - i(vam)[10]
  let we_zero    = v(we)[11] - v(vcmd)[11]
  let we_pos     = v(we)[21]
  set sweep_plot = $curplot
  dc vlev 0 -50 -5
  let iout_zero  = {$sweep_plot}.iout_zero
  let copy_pos   = {$sweep_plot}.copy_pos
  let iout_swing = {$sweep_plot}.iout_swing
  let we_zero    = {$sweep_plot}.we_zero
  let copy_neg   = i(vam)[10] - iout_zero
  let we_swing   = {$sweep_plot}.we_pos - v(we)[10]
  echo "iout_zero_$state = $&iout_zero"
  echo "copy_pos_$state = $&copy_pos"
  echo "copy_neg_$state = $&copy_neg"
  echo "iout_swing_$state = $&iout_swing"
  if index = 1
    echo "we_zero = $&we_zero"
    echo "we_swing = $&we_swing"
  end
  destroy all
  let index = index + 1
end
rusage time
.endc

.end
