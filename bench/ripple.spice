linredox ripple, whole circuit at 20 nA under a square supply ripple

* ==============================================================================
* ripple.spice    50 mV, 100 kHz square ripple with 10 ns edges
* ==============================================================================

* The ripple bench runs this deck twice from the same start, with ripple at
* 0 and at 50 mV, and compares the codes frame by frame.
.param trst=0.5u ripple=0
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

VDD  vdd_src 0 {vdd}
Vrip vdd_rip vdd_src pulse({-ripple / 2} {ripple / 2} 2u 10n 10n 4.99u 10u)
Rvdd vdd_rip vdd 0.5

Vlev lev 0 20

.include $ROOT/bench/include/frontend.spice
.include $ROOT/bench/include/logic_gates.spice

.ic v(xch.vint)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xch.vint int_en ref_pos ref_neg valid ovr c0 c1 c2 c3 c4 c5 c6 c7 lev we
tran 10n 125u 0 50n
wrdata frames.dat xch.vint int_en ref_pos ref_neg valid ovr c0 c1 c2 c3 c4 c5 c6 c7 lev
wrdata we.dat we
rusage time
.endc
.end
