linredox power, whole circuit at +20 nA with the logic as XSPICE gates

* ==============================================================================
* power.spice    channel and buffer power over one settled frame
* ==============================================================================

* The XSPICE logic draws no supply current, so this run gives the channel and
* buffer shares, and the comparator output and control wires for the kit-cell
* logic run (power_logic.spice).
.param trst=0.5u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

VDD  vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5

Vlev lev 0 20

.include $ROOT/bench/include/frontend.spice
.include $ROOT/bench/include/logic_gates.spice

.ic v(xch.vint)=0.5

.control
set num_threads=1
save cmp int_en ref_pos ref_neg vdd_src i(vdd) i(vbuf)
tran 10n 31u 0 50n

* the first whole frame, from the first integrate start to the second
let supply = v(vdd_src)[0]
let half = supply / 2
meas tran frame_start when v(int_en)=$&half rise=1
meas tran frame_end   when v(int_en)=$&half rise=2
meas tran supply_avg  avg i(vdd)  from=frame_start to=frame_end
meas tran buffer_avg  avg i(vbuf) from=frame_start to=frame_end
let analog_uw  = -(supply_avg + buffer_avg) * supply * 1e6
let buffer_uw  = buffer_avg * supply * 1e6
echo "analog_uw = $&analog_uw"
echo "buffer_uw = $&buffer_uw"

set wr_singlescale
set wr_vecnames
wrdata channel.dat cmp int_en ref_pos ref_neg
rusage time
.endc
.end
