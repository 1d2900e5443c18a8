linredox power, whole circuit at +20 nA

* ==============================================================================
* power.spice    supply power over one settled frame
* ==============================================================================

* The logic runs as XSPICE gates here, so analog_uw holds the channel and the
* kit buffers only. The kit-cell view of the logic (logic_cells.spice) costs
* about half an hour of CPU per frame, which is too long for this bench, so
* the row's total_uw is not printed yet.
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
save int_en vdd_src i(vdd)
tran 10n 62u

* one whole frame, from the first integrate start to the second
let supply = v(vdd_src)[0]
let half = supply / 2
meas tran frame_start when v(int_en)=$&half rise=1
meas tran frame_end   when v(int_en)=$&half rise=2
meas tran supply_avg  avg i(vdd) from=frame_start to=frame_end
let analog_uw = -supply_avg * supply * 1e6
echo "analog_uw = $&analog_uw"
rusage time
.endc
.end
