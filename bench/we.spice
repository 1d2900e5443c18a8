conveyor working-electrode bench
* ------------------------------------------------------------------------------
* we.spice    WE potential error and follower gate headroom
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================

.param iin  = 0
.param vcmd = 0.5

Vdd      vdd    0      {vdd}

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice
Xintegrator_load vdd 0 ibn_int vdump integrator_load

* command and counter potentials move together
Vcmd     vcmd_s 0      {vcmd}
Rcmd     vcmd_s vcmd   1k
Vce      vce_s  0      {vcmd}
Rce      vce_s  vce    100

* electrode, input current positive into WE
Rs       we     e      5k
Cdl      e      vce    1n
Rct      e      vce    100meg
Iin      vce    e      {iin}

* integrator stand-in
Vout     iout   0      0.5

* dem held, its buffer settles either way at DC
Vdemi    dem_in 0      0
Xdembuf  dem    dem_in vdd 0 sg13g2_buf_2

Xdut     vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1

* WE error at zero current
op
let error = (v(we) - v(vcmd)) * 1000
echo "error_mv = $&error"
destroy all

* gp is lowest at +50 nA with WE at the bottom of its range. The current is
* swept up from zero because a cold operating point at 50 nA can fail to
* converge and then lands on a false state.
alterparam vcmd = 0.4
reset
dc iin 0 50n 2.5n
meas dc headroom find v(xdut.gp) at = 50n
echo "gp_headroom_v = $&headroom"
destroy all

* gn is highest at -50 nA with WE at the top of its range
alterparam vcmd = 0.6
reset
dc iin 0 -50n -2.5n
meas dc gate   find v(xdut.gn) at = -50n
meas dc supply find v(vdd) at = -50n
let headroom = supply - gate
echo "gn_headroom_v = $&headroom"
destroy all
.endc

.end
