linredox sequence, whole circuit from power-up through a staircase

* ==============================================================================
* sequence.spice    supply ramp, reset, seven levels and an over-range burst
* ==============================================================================

.param trst=40u
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* supply ramp from 0 V, so every node and vint start at 0 V
VDD  vdd_src 0 pwl(0 0 10u {vdd})
Rvdd vdd_src vdd 0.5

* levels of 75 us, each long enough for one settled frame; the burst at
* +80 nA overranges and the last level shows the recovery
Vlev lev 0 pwl(
+ 0     0     45u   0
+ 45.1u -50   120u  -50
+ 120.1u -20  195u  -20
+ 195.1u -1   270u  -1
+ 270.1u 0    345u  0
+ 345.1u 1    420u  1
+ 420.1u 20   495u  20
+ 495.1u 50   570u  50
+ 570.1u 80   645u  80
+ 645.1u 20  )

.include $ROOT/bench/include/frontend.spice
.include $ROOT/bench/include/logic_gates.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xch.vint int_en ref_pos ref_neg valid ovr c0 c1 c2 c3 c4 c5 c6 c7 lev
tran 10n 760u 0 50n
wrdata frames.dat xch.vint int_en ref_pos ref_neg valid ovr c0 c1 c2 c3 c4 c5 c6 c7 lev
rusage time
.endc
.end
