=========================================
linredox block benches at range crossings
=========================================

1 Corners
=========

The locked corners pair slow devices with low supply, cold and the wcs
passives, and fast devices with high supply, hot and the bcs passives. The
crossings below take the other combinations that the specification's ranges
allow, and run each block's shortest bench there. They are the corners of
the project's own configuration signoff/crossings.toml, whose rows are the
project's, and which CI runs whole.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

The benches are the conveyor's operating-point bench (we), the gain
asymmetry bench of the integrator references and both conveyor polarities
(asym), the comparator bench and the bias start-up bench. Each runs without
mismatch.

2 Results
=========

The first run used the first-cut schematic with estimated wire loads, by
`signoff sim signoff/crossings.toml BENCH --corner CORNER` on commit
25b0900. Every row was met. In that run the conveyor and comparator benches
still took their bias from ideal sources.

.. list-table:: First run, schematic, commit 25b0900
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_bcs
     - fast_hot_low
     - fast_hot_wcs
   * - WE error at 0 nA
     - +/-4 mV
     - -0.014 mV
     - -0.099 mV
     - -0.089 mV
   * - gp headroom at +50 nA, WE 0.4 V
     - 0.1 V
     - 0.113 V
     - 0.289 V
     - 0.289 V
   * - gn headroom at -50 nA, WE 0.6 V
     - 0.15 V
     - 0.210 V
     - 0.378 V
     - 0.628 V
   * - gain asymmetry
     - 3 %
     - 0.056 %
     - 0.194 %
     - 0.122 %
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
   * - comparator delay
     - 20 ns
     - 1.72 ns
     - 0.72 ns
     - 0.49 ns
   * - bias settle time
     - 100 us
     - 6.13 us
     - 2.62 us
     - 6.57 us

The second run was `signoff run signoff/crossings.toml --only lock,spec` on
commit abad1a0, after the conveyor, bias and comparator changes, with the
benches fed from the bias block and the conveyor simulated from its
extracted layout. The other blocks are schematics. Every row was met.

.. list-table:: Second run, worst over the four corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - WE error at 0 nA
     - +/-4 mV
     - -0.068 mV
     - fast_hot_wcs
   * - gp headroom at +50 nA, WE 0.4 V
     - 0.1 V
     - 0.113 V
     - slow_cold_bcs
   * - gn headroom at -50 nA, WE 0.6 V
     - 0.15 V
     - 0.211 V
     - slow_cold_bcs
   * - gain asymmetry
     - 3 %
     - 0.52 %
     - slow_cold_bcs
   * - comparator wrong decisions
     - 0
     - 0
     - all
   * - comparator delay
     - 20 ns
     - 1.82 ns
     - slow_cold_bcs
   * - bias settle time
     - 100 us
     - 8.03 us
     - tt

The third run was the same command on commit 45d5735, with the conveyor redrawn
with the layout's finger split in its schematic, load dummies and the DEM
risers kept clear of the mirror drains, and simulated from its extracted
layout. Every row was met again, with the
figures of the following table.

.. list-table:: Third run, worst over the four corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - WE error at 0 nA
     - +/-4 mV
     - -0.068 mV
     - fast_hot_wcs
   * - gp headroom at +50 nA, WE 0.4 V
     - 0.1 V
     - 0.113 V
     - slow_cold_bcs
   * - gn headroom at -50 nA, WE 0.6 V
     - 0.15 V
     - 0.211 V
     - slow_cold_bcs
   * - gain asymmetry
     - 3 %
     - 0.54 %
     - slow_cold_bcs
   * - comparator wrong decisions
     - 0
     - 0
     - all
   * - comparator delay
     - 20 ns
     - 1.82 ns
     - slow_cold_bcs
   * - bias settle time
     - 100 us
     - 8.03 us
     - tt
