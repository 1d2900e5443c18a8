Copy error at 1 nA at the fast corner
=====================================

1 Failure
---------

With the conveyor fed from the bias block, copy_error_1n reached 50.8 pA at
the fast corner (copy bench, 16 samples, sample 10, schematic, the
first-cut circuits of commit fb7d612 with the benches fed from the bias
block), against the specification's 50 pA and an aim of 35 pA
on the schematic. The bias block runs 35 % above its nominal current at
ff and 70 C, so IQ was 26 nA there instead of the 20 nA that the ideal
sources gave.

2 Cause
-------

The error at 1 nA is set by iout at 0 nA, which was split into its terms
from the operating points of the two DEM states of each sample and from
the device currents of the schematic. The table gives the terms at the
fast corner over the 16 samples of the failing run.

================================================  ===================
term                                              value
================================================  ===================
static residue after DEM, mean and sigma          +19 pA, 17.5 pA
  NMOS regulating amplifier offset                0.68 mV sigma
  sensitivity of the NMOS mirror to that offset   26 pA per mV
  leakage around the mirrors (Mp gate and well)   +22 pA
  PMOS mirror residue                             -3 pA, 5 pA sigma
DEM settling, transient less static               -18 to +5 pA
leakage onto iout itself (cascode drains)         about 3 pA
================================================  ===================

The largest term is the random offset of the NMOS output regulator. DEM
swaps the mirror pair but not the amplifier, so its offset holds the output
drain away from the input drain in both halves. The NMOS mirror runs at a
drain voltage of only 0.12 V (4 UT) at ff and 70 C, where its current moves
by about 0.1 % per millivolt, and at 26 nA of IQ that is 26 pA per mV.
Turning off the mismatch of single groups showed that the load stacks
(4 x 3u/10u) set more of the offset than the input pair.

3 Attempts
----------

The attempts below were judged first on the operating points of the same
16 samples (maximum of the static residue) and then by the copy bench at
the fast corner over 16 samples.

=====================================================  ========  ==========
change                                                 static    copy bench
=====================================================  ========  ==========
none (first cut, bias block)                           46.7 pA   50.8 pA
pair doubled in width (12u and 12.5u)                  44.7 pA
pair doubled in length, skew 6.12u                     32.2 pA
load stacks doubled in width                           100 pA
skew of XPa2o re-centred (6.12u)                       34.7 pA
load stacks 3u/20u, skew 5.95u                         31.6 pA   46.9 pA
load stacks 3u/40u, skew 5.8u                          23.7 pA   37.5 pA
=====================================================  ========  ==========

Wider loads moved toward weak inversion, so their transconductance rose as
fast as their mismatch fell. Longer loads do the opposite. The pair skew
was re-centred each time because the load drain voltages move with the
load length. Lowering IQ with a longer battery sink was also tried, and it
raised the systematic offsets of both regulators at ff (iout at 0 nA of 30
and 43 pA for 20 and 17 nA of IQ), so IQ was kept.

4 Fix
-----

The NMOS regulator loads are stacks of four 3u/40u devices and XPa2o is
5.8u wide. The offset sigma at the fast corner fell from 0.68 mV to
0.49 mV and copy_error_1n to 37.5 pA at sample 15 there. That sample's
error is now mostly DEM settling: the two halves of its integrate phase
start from the same unsettled value, so their tails differ by 12 pA.
The compensation of either regulator hardly moves that tail (0.38 to
1.0 pF tried), because it is set by the diode node xn and IQ, not by the
amplifier. The
aim of 35 pA is still missed by 2.5 pA at fast.

The copy testbench now prints these terms itself. The table gives the
final figures over 16 samples at each corner (schematic, commit 8ba85bd for
tt and commit 81e0be6 for slow and fast, which hold the same conveyor).

===================================  =========  =========  =========
figure                               tt         slow       fast
===================================  =========  =========  =========
copy_error_1n, worst sample          23.5 pA    19.4 pA    37.5 pA
copy_error_50n, worst sample         0.14 %     0.12 %     0.58 %
residue_static_pa, range             -7 to 22   -13 to 17  -23 to 24
dem_settling_pa, range               -15 to 15  -12 to 17  -20 to 6
offset_nmos_mv, sigma                0.45       0.45       0.50
===================================  =========  =========  =========
