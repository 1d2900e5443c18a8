linredox model parameters, comparator

* ==============================================================================
* comparator.spice    comparator figures for the real-number model
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd       vdd       0        {vdd}

* bias block, loaded by the real comparator below
.include $ROOT/bench/include/bias_block.spice
Xintegrator_load vdd 0 ibn_int vdump integrator_load

* ------------------------------------------------------------------------------
* vint drive
* ------------------------------------------------------------------------------

* vint = vbase + vramp through 1 kOhm onto the integrator's 4 pF, so that a
* step settles between decisions and the latch kick meets the capacitor
Vbase     base      0        dc 0.5
Vramp     drive     base     pwl(0 0)
Rdrive    drive     vint     1k
Xcint     vint      0        cap_cmim w=51.6u l=51.6u
Cwire_vint vint     0        15f

* ------------------------------------------------------------------------------
* Strobe through a kit buffer, high in the second half of every cycle
* ------------------------------------------------------------------------------

Vstrobe   strobe_in 0 pwl(0 0 50n 0 50.1n {vdd} 99.9n {vdd} 100n 0) r=0
Xbuf_str  strobe    strobe_in vdd 0 sg13g2_buf_2
Cwire_strobe strobe 0 5f

* ------------------------------------------------------------------------------
* Comparator and the logic inputs on cmp
* ------------------------------------------------------------------------------

Xcomparator vdd 0 vint vth strobe cmp ibn_cmp comparator

* the four cell inputs on cmp in the synthesised logic
Xload_inv   load_inv  cmp         vdd 0 sg13g2_inv_1
Xload_xnor  load_xnor cmp 0       vdd 0 sg13g2_xnor2_1
Xload_nand  load_nand cmp vdd     vdd 0 sg13g2_nand2_1
Xload_oai   load_oai  cmp 0 vdd   vdd 0 sg13g2_o21ai_1
Cwire_cmp   cmp       0 5f

.control
set num_threads=1
let supply = @vdd[dc]
let half   = supply / 2
set half   = "$&half"

op
let vth = v(vth)
echo "vth = $&vth"
set vth_level = "$&vth"
destroy all
save v(vint) v(vth) v(strobe) v(cmp)

* ------------------------------------------------------------------------------
* Trip point from slow ramps
* ------------------------------------------------------------------------------
* A ramp of 1 mV per decision over vth +/-10 mV finds the trip within 1 mV.
* A ramp of 0.1 mV per decision, over +/-1 mV about the middle of that step,
* then gives the trip up and back down. Each decision is read at its strobe
* edge, 50 ns past the last cycle start before cmp moved.
alter vbase dc = $vth_level
alter @vramp[pwl] = [ 0 -10m 2u 10m ]
tran 10n 2.1u 0 10n
meas tran coarse_cross when v(cmp)=$half rise=1 from=0.15u
let coarse_at = floor((coarse_cross - 50n) / 100n) * 100n + 50n
meas tran coarse_vint find v(vint) at=$&coarse_at
let centre = coarse_vint - 0.5m
set centre = "$&centre"
destroy all

alter vbase dc = $centre
alter @vramp[pwl] = [ 0 -1m 2u 1m 4u -1m ]
tran 10n 4.1u 0 10n
meas tran rise_cross when v(cmp)=$half rise=1 from=0.15u
meas tran fall_cross when v(cmp)=$half fall=1 from=2u
let rise_at = floor((rise_cross - 50n) / 100n) * 100n + 50n
let fall_at = floor((fall_cross - 50n) / 100n) * 100n + 50n
meas tran rise_vint find v(vint) at=$&rise_at
meas tran rise_vth  find v(vth)  at=$&rise_at
meas tran fall_vint find v(vint) at=$&fall_at
meas tran fall_vth  find v(vth)  at=$&fall_at
let trip_rise  = rise_vint - rise_vth
let trip_fall  = fall_vint - fall_vth
let hysteresis = trip_rise - trip_fall
echo "trip_rise = $&trip_rise"
echo "trip_fall = $&trip_fall"
echo "hysteresis = $&hysteresis"
let trip_level = (rise_vint + fall_vint) / 2
set trip_level = "$&trip_level"
destroy all

* ------------------------------------------------------------------------------
* Decision delay at 0.7 mV of overdrive
* ------------------------------------------------------------------------------
* vint steps by 1.4 mV per cycle about the trip level, as it moves in
* de-integration, up from -3.5 mV for five cycles and then down. Each step
* comes 5 ns after the strobe falls. Decision 4 flips cmp up at +0.7 mV and
* decision 9 flips it down at -0.7 mV.
set stair = ( 0 -3.5m )
let level = -3.5m
let cycle = 1
while cycle < 10
  let step   = 1.4m - 2.8m * (cycle gt 5)
  let leave  = cycle * 100n + 5n
  let arrive = leave + 1n
  let next   = level + step
  set stair  = ( $stair $&leave $&level $&arrive $&next )
  let level  = next
  let cycle  = cycle + 1
end
alter vbase dc = $trip_level
alter @vramp[pwl] = [ $stair ]
tran 10n 1u 0 10n
meas tran strobe_up   when v(strobe)=$half rise=4
meas tran strobe_down when v(strobe)=$half rise=9
meas tran cmp_up      when v(cmp)=$half rise=1 from=$&strobe_up
meas tran cmp_down    when v(cmp)=$half fall=1 from=$&strobe_down
meas tran vint_up     find v(vint) at=$&strobe_up
meas tran vint_down   find v(vint) at=$&strobe_down
let delay_rise     = cmp_up - strobe_up
let delay_fall     = cmp_down - strobe_down
let overdrive_rise = vint_up - $trip_level
let overdrive_fall = vint_down - $trip_level
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "overdrive_rise = $&overdrive_rise"
echo "overdrive_fall = $&overdrive_fall"
rusage time
.endc

.end
