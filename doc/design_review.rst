=============================================
linredox design review of the plan
=============================================

1 Result
========

The plan was read against the specification by reviewers who had no part in
it. Each finding below comes with the case that fails, and each was fixed in
the plan before design work began. A second reading of the plan and the
specification added the cases R2-1 to R2-3. The table gives the test or run
that covers each case in this project. A case whose bench does not exist yet
names the pending row that keeps it open.

.. list-table:: Findings, fixes and covering runs
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At +/-1 nA both mirrors still carry the quiescent current of about
       20 nA, so a 0.25% difference of the two mirror gains puts 50 pA on
       iout with the same sign at both polarities, the whole copy limit.
     - blocker
     - The mirror gains agree within 0.05% with DEM on, the regulating
       amplifiers have an offset sigma of 1 mV or less, and the odd-length
       swap falls on the falling clock edge of the middle cycle.
     - copy bench, which prints iout at 0 nA and runs N = 128 and N = 127
   * - DR-2
     - After power-up vint starts near 0 V, and the first frames read far
       from the input while valid is set.
     - major
     - After reset, and after any de-integration that ends without a flip,
       the logic de-integrates uncounted until the comparator flips and only
       then starts frame timing. A frame is valid only after a flip inside
       the counted range.
     - sequence bench from a supply ramp with vint at 0 V and an over-range
       burst, and the logic bench's recovery cases
   * - DR-3
     - The follower-gate headroom was checked at the polarity where the
       follower carries little current.
     - major
     - gp is checked at +50 nA and gn at -50 nA at the slow corner.
     - we bench (gp_headroom_v, gn_headroom_v), copy and loop benches at
       +/-50 nA
   * - DR-4
     - Mean-of-frames readouts made the trim and whole-circuit benches too
       long for CI, and the trim budget counted one readout and plain
       bisection.
     - major
     - Benches read an exact single-frame code (count corrected by the change
       of vint between integrate starts over the de-integration step), the
       search rounds to the nearest trim, and held points run in parallel.
     - trim bench (CPU time printed), unit tests of the frame measurement and
       of the search (rounding, both ends of the range)
   * - DR-5
     - With a 51.2 nA reference, 50 nA was code 125, so trimmed gain error,
       asymmetry and dither clip full scale.
     - major
     - The bench reference is 56 nA, so 50 nA is code 114.3.
     - sequence bench, which counts an overrange at a steady +/-50 nA as a
       wrong conversion
   * - DR-6
     - A 50 mV supply step moves WE through the OTA's finite supply
       rejection, and the charge through the 1 nF double layer reaches about
       2 LSB per frame.
     - major
     - WE may move at most 5 uV per 50 mV supply step, which asks about
       80 dB of supply rejection of the OTA.
     - ripple bench (we_step_uv, we_charge_fc)
   * - DR-7
     - An OTA offset sigma of 3.5 mV sits so close to the 12 mV limit that a
       30-sample estimate fails about one seed in eight.
     - minor
     - The OTA offset sigma is 2.5 mV or less at its worst corner.
     - we_potential_error over 30 samples at every corner
   * - DR-8
     - A mean of four codes cannot resolve a 1 LSB ripple limit.
     - minor
     - The ripple bench compares single frames.
     - ripple bench and the unit tests of its measurement
   * - R2-1
     - A supply-dependent comparator threshold lengthens de-integration and
       moves the output code, while the exact code subtracts the same residue
       and reads no shift.
     - major
     - The ripple row is judged on the integer codes that the logic puts out,
       frame by frame against a clean run from the same start. The exact
       code shift is printed as a diagnostic.
     - ripple bench (shift_lsb, shift_exact_lsb) and its unit tests with a
       known shift
   * - R2-2
     - The gated integrator folds noise from up to and beyond the 32 kHz
       electrode corner into each frame, so a plain 1 kHz integral of the
       .noise result understates the code noise.
     - major
     - The noise estimate weights the output noise by the integrate window
       and folds it at the frame rate. The model is to carry the same noise
       per frame.
     - noise bench (input_pa_rms and the plain figure beside it); the model
       part stays open with the model
   * - R2-3
     - The trim search read an exact code that needs vint, which the macro
       does not bring out, so a tester with integer codes only would settle
       one trim step low.
     - major
     - The production search averages many valid codes from the macro's own
       outputs. The exact single-frame readout serves only as a stand-in in
       transistor runs.
     - unit tests of the search on dithered integer codes; a run of the
       script on the model stays open with the model
