* comparator.spice    offset, decision delay and kickback of the comparator

* ==============================================================================
* Kit cells
* ==============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Supply, bias and threshold
* ==============================================================================
vdd       vdd     0       {vdd}
ibn_cmp   0       ibn_cmp 0.5u
cbn_cmp   ibn_cmp 0       20f
vth_src   vth_src 0       0.5
rvth      vth_src vth     5k
cvth      vth     0       0.5p

* ==============================================================================
* vint drive
* ==============================================================================
* vint = vth_src + vstep + voffset, through a bench switch onto 4 pF. The
* switch opens in the kickback runs, so that vint floats as on the real
* integrator.
vstep     drive_a vth_src pwl(0 0)
voffset   drive_b drive_a 0
sdrive    drive_b vint    drive_on 0 drive_switch
vdrive_on drive_on 0      pwl(0 1)
.model drive_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
cint      vint    0       4p

* ==============================================================================
* Strobe through a kit buffer, 10 MHz, rising at 50 ns of every 100 ns
* ==============================================================================
vstrobe   strobe_in 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
xbuf      strobe  strobe_in vdd 0 sg13g2_buf_2

* ==============================================================================
* Comparator and its flip-flop load
* ==============================================================================
vmeter    vdd     vdd_cmp 0
xdut      vdd_cmp 0 vint vth strobe cmp ibn_cmp comparator
xload     load_q load_qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1
Cwire_cmp cmp 0 5f

.save v(vint) v(vth) v(strobe) v(cmp) v(vdd) i(vmeter)

.control
set num_threads=1

* ==============================================================================
* Offset from a slow ramp of vint, 0.1 mV per decision, up then down
* ==============================================================================
alter @vstep[pwl] = [ 0 -3m 6.01u 3m 12.01u -3m ]
tran 1n 12.1u
meas tran supply find v(vdd) at=10n
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
set half = "$&half"
set high = "$&high"
set low  = "$&low"
meas tran trip_up   when v(cmp)=$half rise=1
meas tran trip_down when v(cmp)=$half fall=1 from=6.05u
let decide_up   = floor((trip_up - 50n) / 100n) * 100n + 50n
let decide_down = floor((trip_down - 50n) / 100n) * 100n + 50n
meas tran vint_up   find v(vint) at=$&decide_up
meas tran vint_down find v(vint) at=$&decide_down
meas tran vth_level find v(vth) at=6u
let offset = (vint_up + vint_down) / 2 - vth_level
let hysteresis = vint_up - vint_down
meas tran supply_current avg i(vmeter) from=1u to=6u
let current_ua = (supply_current + 0.5u) * 1e6
echo "current_ua = $&current_ua"
let offset_mv = offset * 1000
let hysteresis_mv = hysteresis * 1000
set offset = "$&offset"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* ==============================================================================
* Decision delay about the trip point
* ==============================================================================
* Decisions at 250 and 350 ns take +1.4 and -1.4 mV, those at 450 and 550 ns
* +0.3 and -0.3 mV. Each one flips cmp.
alter voffset dc = $offset
alter @vstep[pwl] = [ 0 -1.4m 205n -1.4m 206n 1.4m 305n 1.4m 306n -1.4m 405n -1.4m 406n 0.3m 505n 0.3m 506n -0.3m ]
tran 0.1n 700n
meas tran strobe_1 when v(strobe)=$half rise=3
meas tran strobe_2 when v(strobe)=$half rise=4
meas tran strobe_3 when v(strobe)=$half rise=5
meas tran strobe_4 when v(strobe)=$half rise=6
meas tran cmp_1 when v(cmp)=$half rise=1 from=200n
meas tran cmp_2 when v(cmp)=$half fall=1 from=300n
meas tran cmp_3 when v(cmp)=$half rise=1 from=400n
meas tran cmp_4 when v(cmp)=$half fall=1 from=500n
meas tran done_3 when v(cmp)=$high rise=1 from=400n
meas tran done_4 when v(cmp)=$low  fall=1 from=500n
let delay_rise = (cmp_1 - strobe_1) * 1e9
let delay_fall = (cmp_2 - strobe_2) * 1e9
let delay_ns = max(delay_rise, delay_fall)
let settle_small_ns = max(done_3 - strobe_3, done_4 - strobe_4) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_ns = $&delay_ns"
echo "settle_small_ns = $&settle_small_ns"

* ==============================================================================
* Sign at both ends of the vint range, 0.32 and 0.68 V
* ==============================================================================
alter @vstep[pwl] = [ 0 -0.18 205n -0.18 206n 0.18 ]
tran 0.5n 400n
meas tran cmp_low  find v(cmp) at=195n
meas tran cmp_high find v(cmp) at=395n
let sign_errors = (cmp_low gt $half) + (cmp_high lt $half)
echo "sign_errors = $&sign_errors"

* ==============================================================================
* Kickback onto a floating vint, five decisions each way
* ==============================================================================
* kickback_uv is the net step per decision, and kickback_peak_uv the largest
* excursion within the decisions, which returns as the preamplifier settles.
alter @vdrive_on[pwl] = [ 0 1 30n 1 31n 0 ]
set kicks = ( )
set peaks = ( )
foreach step 1.4m -1.4m
  alter @vstep[pwl] = [ 0 $step ]
  tran 0.2n 600n
  meas tran vint_before find v(vint) at=45n
  meas tran vint_after  find v(vint) at=545n
  meas tran vint_high  max v(vint) from=45n to=545n
  meas tran vint_low   min v(vint) from=45n to=545n
  let kick = abs(vint_after - vint_before) / 5 * 1e6
  let peak = max(vint_high - vint_before, vint_before - vint_low) * 1e6
  set kicks = ( $kicks $&kick )
  set peaks = ( $peaks $&peak )
end
let kickback_uv = max($kicks[1], $kicks[2])
let kickback_peak_uv = max($peaks[1], $peaks[2])
echo "kickback_uv = $&kickback_uv"
echo "kickback_peak_uv = $&kickback_peak_uv"
.endc

.end
