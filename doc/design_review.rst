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
       draws a seeded charge per frame from its own window-weighted .noise
       of the conveyor (enob bench, with and without it)
   * - R2-3
     - The trim search read an exact code that needs vint, which the macro
       does not bring out, so a tester with integer codes only would settle
       one trim step low.
     - major
     - The production search averages many valid codes from the macro's own
       outputs. The exact single-frame readout serves only as a stand-in in
       transistor runs.
     - unit tests of the search on dithered integer codes; the model bench
       runs the script on the model with 128 integer codes a readout, from
       six untrimmed gains

2 Review of the first cut
=========================

The first channel that converted at every corner was read as netlists,
benches, scripts and a whole-circuit waveform, and a few benches were rerun
with changed stimuli. The table gives each case, its fix and the run that
covers it. Where a fix is not complete, the row names the pending item that
keeps it open.

.. list-table:: Cases of the first cut, fixes and covering runs
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The block benches fed the conveyor from ideal 1 uA sources and the
       integrator from an ideal 250 nA, so the bias generator's spread,
       mismatch and noise never reached the rows. At fast the copy error at
       1 nA rose from about 4 pA to 12 to 17 pA with the real bias.
     - blocker
     - Every block bench includes the bias block at transistor level,
       loaded by replicas of the integrator and comparator bias inputs
       (bench/include/bias_feed.spice). No ideal bias source is left in a
       row's bench.
     - copy, we, loop, loops, asym and noise benches at every corner and
       over their samples
   * - FC-2
     - copy_error_1n read 53.9 pA at fast (sample 5) against 50 pA, and the
       real bias raised it to 50.8 pA.
     - major
     - The error was split into its terms by the copy bench. The largest was
       the random offset of the NMOS output regulator, set by its load
       stacks, which are now four times longer (0.49 mV sigma against
       0.68 mV). The rest is DEM settling at xn. The schematic then read
       37.5 pA at fast, but the first extracted conveyor read 74.5 pA there
       (sample 5). The schematic now states the layout's finger split,
       which moved the regulator offsets, the skew was re-centred, the DEM
       phase risers keep clear of the mirror drains, the regulator loads
       got dummies and the PMOS regulator pair grew. The extracted conveyor
       reads 27.9 pA at fast (clean-clone run of commit cc4c9df) against
       its own WE current; against the electrode's source it fails over
       mismatch (SR-2, SR-3).
     - copy bench (error terms printed beside the row); notes on the copy
       error at fast and on the copy error of the extracted conveyor
   * - FC-3
     - WE moved 8.5 to 21 uV per 50 mV supply step, and the code shifted
       2 LSB under ripple at slow and fast.
     - major
     - Each supply path was stepped on its own. The battery's NMOS was made
       small and its PMOS large, because the NMOS gate-drain capacitance
       coupled VDD onto gn; the PMOS regulator's capacitor returns to VDD;
       the vth unit is cascoded. WE now moves 1.8 to 3.6 uV per step on the
       schematic. On the extracted conveyor the rippled runs stop at tt and
       slow, and fast reads a WE step of 3.0 uV and a code shift of 2 LSB
       (clean-clone run of commit cc4c9df), so the row stays open.
     - supply bench (per-path WE step and charge), ripple bench
   * - FC-4
     - Whole-circuit runs stopped on 'timestep too small' at strobe ramps,
       so the trimmed gain had no figure.
     - major
     - Not fixed. Wire loads on every comparator and integrator node did
       not end the stops. Every stop follows a dac_bridge event of the
       strobe, and the failed Newton iterate is NaN at every node that no
       source drives, so the device evaluation fails there. The conversion
       deck now runs gear integration with a 10 ns maximum step, which
       completes it at every corner. The sequence, trim and ripple runs stop
       in every setting tried, so they keep the cheapest (trapezoidal, 50 ns)
       and their rows stay open in signoff/pending.
     - conversion, sequence, trim and ripple benches; note on stalled time
       steps
   * - FC-5
     - The power row printed no total with the logic.
     - major
     - A command bench runs the channel with the gates, then the kit-cell
       logic alone on the channel's comparator output, and adds the analog,
       buffer and logic shares. The kit-cell logic stops on the same NaN
       iterate, so it runs in pieces from checkpoints.
     - power bench (26.94 uW at tt, extracted conveyor, clean-clone run of
       commit cc4c9df); note on the logic's power
   * - FC-6
     - The start-up bench judged settling against the last value of its own
       run, so a core that never starts passed.
     - major
     - The bench solves the working point from a forced start and judges
       every output against it and against a window of the corner spread
       and mismatch. Two deliberate-bug patches (a dead start-up and a
       halved resistor) give the known answers.
     - startup bench over 16 samples at every corner; unit test
       startup.test
   * - FC-7
     - The production-trim script took readouts in other number notations
       and non-numeric doubles, and returned a trim code for answers beyond
       the range and for readouts that ignore the trim pins.
     - major
     - Readouts must be plain decimals and code records plain integers, an
       answer beyond either end stops the search, and every pair of probes
       must move by 0.5 to 1.5 nominal steps per trim code. Answers at
       TRIM 0 and TRIM 31 still converge.
     - unit test trim.test (29 cases, both ends, both pin orders)
   * - FC-8
     - The missed stretch figure input_noise was not listed.
     - minor
     - It is listed in signoff/pending with its figure.
     - noise bench
   * - FC-9
     - local_loop_phase_margin was 50.4 degrees at slow against 45, before
       any layout capacitance.
     - minor
     - The regulators' compensation was resized, and the vdump buffer load
       raised to 15 pF. The redrawn conveyor keeps 48.5 degrees at slow
       (extracted, clean-clone run of commit cc4c9df).
     - loops bench on the extracted conveyor

3 Review of the drawn conveyor and the model
============================================

The landed netlists, benches, scripts, layout and model were read again as
at a design review, the whole check was rerun on a clean clone, and the
strobe-edge stop was traced in an instrumented build of ngspice. The table
gives each case, its fix and the run that covers it. A case that is not
fixed names the pending item that keeps it open.

.. list-table:: Cases of the drawn conveyor and the model, fixes and covering runs
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Whole-circuit runs stop at strobe edges, so the trimmed gain, ripple
       and sequence rows have no figure. The first step after a bridge
       event swallows the 0.3 ns ramp, PSP has no Newton limiting, and
       ngspice retries from the diverged iterate.
     - blocker
     - A marker bridge 0.2 ns ahead of each control output keeps the first
       step after every event inside its ramp at any maximum step. Each
       whole-circuit run that still stops is rerun under the next setting
       of a fixed list (trapezoidal, then gear, 50 ns maximum step), and
       the bench prints the setting of each figure. The exact code moved by
       at most 0.016 LSB between the settings tried, on runs at all three
       corners. Stops remain in
       long runs, with the step inside the ramp (note on stalled time
       steps, section 6).
     - unit test deck.test; whole-circuit benches in CI; the rows that
       still stop stand in signoff/pending
   * - SR-2
     - The NMOS output regulator's offset sits outside the DEM swap, so
       copy_error_1n fails over mismatch.
     - major
     - Not built yet: the regulators move inside the DEM.
     - pending item SR-2
   * - SR-3
     - The copy bench judges q_out against the conveyor's own WE current.
     - major
     - Not built yet: the copy is judged against the electrode's source.
     - pending item SR-3
   * - SR-4
     - The trim search aborts good parts on the readout noise of a tester.
     - major
     - Not built yet: the pins are checked on a fitted slope.
     - pending item SR-4
   * - SR-5
     - The model bench accepted a transistor run that stopped after one
       valid frame.
     - major
     - A stop reruns the transistor run under the next setting, a run that
       stops under every setting fails the bench, and agreement is the
       difference of the mean exact codes over at least two valid frames,
       with the worst single-frame code difference printed beside it.
     - model bench in CI; unit test model.test (agreement cases)
   * - SR-6
     - No large-signal transient of the potentiostat loop.
     - major
     - Not built yet: a conveyor-only transient bench at every corner.
     - pending item SR-6
   * - SR-7
     - The private wells carry no junction in the extracted netlist.
     - minor
     - Not built yet.
     - pending item SR-7
   * - SR-8
     - The comparator's crossing bench runs on an ideal bias and counts
       sign errors on steps that cannot fail.
     - minor
     - Not built yet.
     - pending item SR-8
   * - SR-9
     - The model's output conductance comes from +50 nA alone.
     - minor
     - Not built yet.
     - pending item SR-9
   * - SR-10
     - Ripple shifts the code by 2 LSB at fast with WE moving 3 uV.
     - major
     - Not fixed yet. The ripple runs now complete at every corner: the
       code shifts by 3 LSB at tt, 1 LSB at slow and 2 LSB at fast, with
       WE moving by at most 10.5 uV, and the path is not yet measured on
       its own.
     - ripple bench at every corner in CI; ripple_code_shift in
       signoff/pending
   * - SR-11
     - A frame costs 27 to 220 s, the demo 13 minutes and CI 231 CPU
       minutes.
     - major
     - The logic's power comes from OpenSTA on the routed logic with the
       channel's activity (6 CPU minutes in place of 27), `make demo`
       runs two frames at +20 and -20 nA side by side and prints its codes
       in 2.5 minutes, the copy bench takes a 200 ns maximum step, the
       held trim points run two frames, and the conversion bench prints
       ngspice's analysis time of a frame at 55 nA. The strobe cycle still costs about 150
       time points (note on stalled time steps), so the frame and CI
       figures of the README miss their aims.
     - conversion bench (frame_cpu_55n_s); README, CI run; cost item in
       signoff/pending
