linredox power, whole circuit with the logic as kit-cell transistors

* ==============================================================================
* power.spice    supply power over one settled frame at +20 nA
* ==============================================================================

.param trst=0.5u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

VDD  vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5

Vlev lev 0 20

.include $ROOT/bench/include/frontend.spice
.include $ROOT/bench/include/logic_cells.spice

.ic v(xch.vint)=0.5

.control
set num_threads=1
save int_en vdd_src i(vdd)
tran 5n 95u

* one whole frame, from the second integrate start to the third
let supply = v(vdd_src)[0]
let half = supply / 2
meas tran frame_start when v(int_en)=$&half rise=2
meas tran frame_end   when v(int_en)=$&half rise=3
meas tran supply_avg  avg i(vdd) from=frame_start to=frame_end
let total_uw = -supply_avg * supply * 1e6
echo "total_uw = $&total_uw"
rusage time
.endc
.end
