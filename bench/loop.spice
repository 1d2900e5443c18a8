conveyor potentiostat loop bench
* ------------------------------------------------------------------------------
* loop.spice    potentiostat loop phase margin across the electrode
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Stimulus
* ==============================================================================

.param iin = 0

Vdd      vdd    0      {vdd}

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice
Xintegrator_load vdd 0 ibn_int vdump integrator_load

* the command carries the AC test signal
Vcmd     vcmd_s 0      DC 0.5 AC 1
Rcmd     vcmd_s vcmd   1k
Vce      vce_s  0      0.5
Rce      vce_s  vce    100

* electrode, input current positive into WE
Rs       we     e      5k
Cdl      e      vce    1n
Rct      e      vce    100meg
Iin      vce    e      {iin}

* integrator stand-in
Vout     iout   0      0.5

Vdemi    dem_in 0      0
Xdembuf  dem    dem_in vdd 0 sg13g2_buf_2

Xdut     vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor

* ==============================================================================
* Runs
* ==============================================================================

* The OTA senses vcmd - we, so the closed-loop response T = we/vcmd gives the
* gain of the loop opened at the OTA's WE input as T / (1 - T). Above about
* 10 MHz T is only the feedthrough of the input pair, so the sweep stops there.
.control
set num_threads=1
save v(we) v(vcmd)

set run_iin = ( 0 1n -1n 50n -50n )
let run = 1
while run <= 5
  alterparam iin = $run_iin[$&run]
  reset
  ac dec 40 1 10meg
  let closed = v(we) / v(vcmd)
  let loop   = closed / (1 - closed)
  let gain   = db(loop)
  let phase  = 180 / pi * cph(loop)
  meas ac f_unity when gain = 0 fall = 1
  meas ac phase_unity find phase at = f_unity
  let pm  = 180 + phase_unity
  let khz = f_unity / 1000
  echo "pm_deg = $&pm"
  echo "unity_khz = $&khz"
  destroy all
  let run = run + 1
end
.endc

.end
