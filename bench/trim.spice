linredox trim, whole circuit at +40 nA

* ==============================================================================
* trim.spice    production trim input and held points
* ==============================================================================

* The trim bench drives this deck: one run in pipe mode for the search, which
* sets the trim pins between frames, and one batch run for each held point.
.param trst=0.5u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

VDD  vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5

Vlev lev 0 40

.include $ROOT/bench/include/frontend.spice
.include $ROOT/bench/include/logic_gates.spice

.ic v(xch.vint)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xch.vint int_en ref_pos ref_neg valid ovr c0 c1 c2 c3 c4 c5 c6 c7 lev
.endc
.end
