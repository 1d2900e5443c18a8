linredox power, whole circuit at +20 nA with the logic as XSPICE gates

* ==============================================================================
* power.spice    channel and buffer power over one settled frame
* ==============================================================================

* The power bench runs this deck first. Its cmp, written to cmp.dat, drives
* the kit-cell logic of power_logic.spice over the same frame.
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
set wr_singlescale
save int_en vdd_src cmp i(vdd) i(vbuf)
tran 10n 31u 0 50n

* the first whole frame, from the first integrate start to the second
let supply = v(vdd_src)[0]
let half = supply / 2
meas tran frame_start when v(int_en)=$&half rise=1
meas tran frame_end   when v(int_en)=$&half rise=2
meas tran supply_avg  avg i(vdd)  from=frame_start to=frame_end
meas tran buffer_avg  avg i(vbuf) from=frame_start to=frame_end
let channel_uw = -(supply_avg + buffer_avg) * supply * 1e6
let buffer_uw  = buffer_avg * supply * 1e6
echo "frame_start_s = $&frame_start"
echo "frame_end_s = $&frame_end"
echo "channel_uw = $&channel_uw"
echo "buffer_uw = $&buffer_uw"
wrdata cmp.dat cmp
rusage time
.endc
.end
