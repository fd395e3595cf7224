Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete
cases through it by hand (headroom, range, stability, start-up, the logic's sequences and the CPU time
of the longest run) and reported only faults that they could show. Every fault below was fixed in the
plan before design work started. A second reading of the plan added cases 10 to 13, which were taken
along with the first loop. Cases 14 to 23 come from a reading of the first loop as built (netlists,
settling waveforms and the oscillator bench at every corner). Cases 24 to 33 come from a reading of the
logic, the model bench and the loop bench at three corners as built, with short checks of the readers' own.
Cases 34 to 39 come from a reading of the loop at every corner, the hand-over cases and the logic's
repairs as built, beside a clean-clone CI run, a logic-bench case, ramp cases and a loop-bench case at
N = 12. Cases 40 to 43 come from a reading of the slow-part and hand-over repairs and the first
transistor rows with mismatch, beside a clean-clone CI run and the seeded decks' operating points.
Case 48 comes from a check of the core's ports against the logic's, and case 49 from the model at the
slow and cold crossing.

"Not built yet" means the part that the test guards does not exist in this tree, and the case stands in
the open-items list ``signoff/pending`` under its own key until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Typical bands of 1.9 to 5.5 GHz moved by ±30% leave the slow corner below 4.0 GHz and the fast
       corner above 2.5 GHz, and cfactor moves only the band capacitors.
     - fatal
     - Typical union widened to 1.55 to 6.0 GHz, with a unit of about 7.5% of the node capacitance.
     - Oscillator bench (``oscillator.top_ghz``, ``oscillator.band30_ghz``, range and overlap rows).
       Built; the corner rows are open.
   * - 2
     - A β-multiplier pedestal rises about twice from −40 to 125 °C, so the word saturates with no band
       left during the ramp.
     - fatal
     - Pedestal as a sum of PTAT and CTAT currents, drift within ±15% at a fixed code, and the
       oscillator bench runs the other temperature end of each corner.
     - Bias bench drift, oscillator bench ``*_other`` figures. The ramp row is not built yet.
   * - 3
     - Band steps shrink band by band, so a step copied from the neighbours preloads the second and
       third hand-overs 15 and 30 LSB off.
     - fatal
     - A 31-entry step table measured at calibration and refined after each hand-over.
     - Logic bench: three hand-overs each way against the model's copy, refined entries equal. Model
       bench ramp row (``model.ramp_peak_error_ps``).
   * - 4
     - After an N write or a band search the ring can be several percent off, and the bang-bang
       integral path then runs the wrong way until it saturates.
     - fatal
     - Word search by count, then a count-driven FLL, then the sampler; an N write restarts band
       search; divided clock duty 40 to 60%.
     - Logic bench cases for N written 16→15, 15→16 and 16→10 and for ±5% starts; the divider bench holds
       the duty.
   * - 5
     - A dead ring reads as too fast and calibration ends as a success with a garbage step.
     - serious
     - Zero counts mean no oscillation, a failing divider is told apart by the ÷8 tap, the chosen band is
       counted at words 64 and 960, and every state has a timeout and a reason.
     - Logic bench cases for a dead ring, a failing divider and targets above the fastest and below the
       slowest band.
   * - 6
     - Binary band codes pass through code 0 or 31 at a carry, a 20 ps kick against a 5 ps budget.
     - serious
     - Thermometer band bank with one unit a node per hand-over, all lines from one flop bank.
     - Band bank built as 31 unary units. The handover bench is not built yet.
   * - 7
     - The whole transistor loop needs 93 to 149 minutes to settle at the slow corner.
     - fatal
     - Settling run on a behavioural oscillator and dividers fitted at the corner, plus 25 reference
       cycles of the whole transistor deck from lock.
     - Loop bench, with the CPU seconds of both runs printed.
   * - 8
     - Starving-device mismatch alone gives about 11 ps worst-of-eight spacing against 6 ps.
     - serious
     - Every starving device split into at least five instances with their own offsets.
     - Ring built with split devices. The phases bench over 30 seeds is not built yet.
   * - 9
     - The sampler's linearised gain is twice the planned one, so the zero sat too close and the margin
       at ss fell below 50°; mirror noise was missing from the jitter budget.
     - serious
     - Kbb = √(2/π)/σ with σ per corner, margin held over σ/2 to 2σ, filtered mirror gates, fc held
       between 6 and 10 MHz.
     - Loop model (first margin at tt from the loop bench). Model rows not built yet.
   * - 10
     - Band search counts with vp at vref, but no block can hold vp there, so the pump pulls the ring
       about 275 LSB towards the target and any word in that span reads the exact count.
     - serious
     - The charge pump has a ``hold`` input that blocks both outputs, so R returns vp to vref.
     - ``hold`` is built; the bench of free-running counts with hold and a clean release is not built
       yet (``case_calibration_hold``).
   * - 11
     - One step-table entry per band pair is 23 LSB wrong for one direction of hand-over, about 100 ps
       against 40 ps.
     - serious
     - Two steps per pair, from word 960 of the slower band and word 64 of the faster, and the ramp run
       both heating and cooling.
     - Step table with an up and a down entry for every pair (``rtl/step_table.sv``); the logic bench
       compares three hand-overs each way with the model's copy and settles ramps up and down within 2
       LSB of their own entries. The model's ramp runs heating and cooling.
   * - 12
     - The hand-over bench switches only a band unit, so DAC settling and a band bank a cycle late never
       reach the ramp row.
     - serious
     - Word and band launched from final flops on one reference edge, the handover bench switching both
       through the transistor DAC, and the model fed the resulting phase error.
     - Word and band leave the integrator's flops on one reference edge (logic bench). The handover bench
       through the transistor DAC is not built yet (``case_handover_word_and_band``).
   * - 13
     - Binary search at mid-scale can end one band away from a reachable target and report it out of
       range.
     - serious
     - Count both bands that bracket the target at mid-scale and keep the nearer; out of range only when
       neither reaches it.
     - Band search with the two-band bracket (``rtl/band_search.sv``); the logic bench sweeps the plant
       across one band step in eight points.
   * - 14
     - At ff and 125 °C the slowest band reaches only 2.70 GHz, so N = 10 cannot lock on a warm fast part.
       The ring speeds up 25% from 25 to 125 °C at tt and 39% from −40 to 125 °C at ff at a fixed code.
     - fatal
     - Drift at a fixed code held within ±15% and the slow end extended, with every corner covering 2.4 to
       4.2 GHz at both ends of its temperature range.
     - Mended. The ring's bleed resistor is gone, every fixed part of itune follows the DAC's reference, and
       that reference now falls 18% from −40 to 125 °C, so a band and word hold their frequency within
       about 2% over the range. The other end's lowest and highest frequencies are 1.40 and 6.04 GHz at tt
       and 0.97 and 5.73 GHz at ss (oscillator bench runs by corner), and 2.01 and 6.85 GHz at ff (end runs
       of an ff run that did not finish its step runs).
   * - 15
     - A step-table entry in LSB moves with the ratio of the fixed part of itune to the DAC LSB, so an
       entry calibrated at one end is up to 15 LSB short at the other, about 44 ps in a ramp.
     - fatal
     - Every fixed term of itune taken from the DAC's own reference.
     - Partly mended. Every fixed term follows the DAC's reference, and the reference's fall with heat
       keeps the ring within one band over the whole ramp, so the model's ramp makes no hand-over and its
       peak error is 3.4 ps at tt and 4.1 ps at ff (model bench runs by corner). Row ``step_drift`` is
       missed (3.37% at tt, 3.13% at ss), because the ring's exponent d ln f / d ln itune falls with heat
       at every process (failure note on step drift).
   * - 16
     - The oscillator bench drove itune from an ideal source at the DAC's operating-point current.
     - serious
     - Range and overlap from decks in which the transistor bias, DAC and transconductor drive itune.
     - Mended. The oscillator bench drives itune from the transistor bias, DAC, transconductor and pump on
       hold in every transient, with the word and band lines switched along each run.
   * - 17
     - The loop was placed from typed-in gains. The measured 5.13 GHz/mA put the model crossover at 9.5 MHz
       at N = 16, and the settling run decayed like a 12 MHz loop.
     - serious
     - Icp, Gm, DAC LSB and ring gain measured at the corner in the bench that uses them, and fc re-placed
       at 7.5 MHz at tt by the pump current (now about 39 µA).
     - Loop bench prints the measured gains and ``model_crossover_mhz`` (7.32 MHz at tt after the tuning
       path's repair). The model bench's bandwidth and phase-margin rows are met at tt, ss and ff.
   * - 18
     - The loop bench's fit stopped at ff with "timestep too small" in the PFD at band 0.
     - serious
     - The oscillator points ran at 5 ps, not 3 ps. At 3 ps band 0 runs; the divider deck then needs 1 ps and
       the fit at band 10, word 1023 needs 2 ps.
     - Mended first by step limits by corner (2 ps, 1 ps for the divider deck at ff) and trtol 7 in the
       whole decks. With junction charge on every device and the levels through 1 kOhm, every deck now runs
       at one 3 ps limit at every corner (row 25). On the repaired tuning path the fit moves a point without an operating point inward, and the
       probe and transistor decks try a second kick phase before the free operating point (failure note on
       the loop fit's operating point).
   * - 19
     - A DAC that settles within 1 ns leaves the ring a band step off while it settles, a hand-over kick of
       9 to 25 ps against 5 ps.
     - serious
     - The first moment of the DAC's current step within 40 ps of the band switch's.
     - Built. Band line drivers (``circuits/band_driver.sp``, a weak inverter into a wide one on each line)
       delay the band switch to the DAC's step. The model bench reads the two first moments 0.2 ps
       apart at tt and 1.7 ps apart at ff (runs by corner), against 107 and 96 ps without the drivers; ss
       gave 6.6 ps in a development run. The handover bench is not built yet.
   * - 20
     - No CI run showed the integral path's sign on transistors, since a reversed path also passes the lock
       rows.
     - serious
     - Settling run preset 4 LSB above the fitted lock word.
     - Loop bench row ``integral_pull`` (at least 1 LSB towards the lock word within 60 cycles); 1 LSB at
       tt, ss and ff (loop bench runs by corner).
   * - 21
     - CI took about 80 minutes with the loop at two corners, and about 1,000 CPU-minutes with every bench
       of the plan.
     - serious
     - Transistor runs of 12 cycles, settling runs of 48 cycles with long steps between reference edges, runs
       side by side.
     - Built. The loop bench takes 103 CPU-minutes at tt, a third of it the hold case, which runs at tt only
       (README CPU table).
   * - 22
     - The spur was read over the settling after a 20 ps step.
     - minor
     - Spur read over locked cycles with no step in the window.
     - Loop bench, ``reference_spur_dbc`` over the locked cycles before the step.
   * - 23
     - The whole transistor runs did not start in lock, drifting 2.5 ps a cycle at tt and 11 ps at ss.
     - serious
     - Word corrected from a probe of the whole deck, and the remainder made up by vp on the measured pump
       curve.
     - Loop bench prints ``drift_ps_per_cycle`` (0.94 ps at tt). Most of the 16 LSB offset between the fit's
       deck and the whole deck comes from trtol, which ngspice cuts to 1 in decks with XSPICE devices
       (failure notes on the transistor runs' start and on trtol).
   * - 24
     - No device carried a junction area, and the kit's cards set no junction parameters, so every drain
       and source had no junction charge. A trial rule slowed a bare ring at band 5 from 4.00 to 3.20 GHz
       at tt.
     - fatal
     - One rule gives every transistor its asej, adej, psej and pdej from its fin count and the kit's
       geometry, with shared diffusion for folded and stacked devices (circuits/README.md), at BSIM-CMG's
       default junction capacitance. Every block that moved was run again and the pump was resized.
     - ``tests/test_junction.py`` fails on any transistor line of circuits/ without the four, with a
       known-bad case. Oscillator, model and divider benches at tt, ss and ff and the bias, pump and
       sampler benches at tt on the junction-loaded circuits (README and datasheet give the figures).
   * - 25
     - The loop bench stops with "timestep too small" at tt (whole transistor run and hold case), so
       lock_typical went back on the open-items list.
     - serious
     - The repairs were tried one at a time as A/B runs on the ff divider deck and on the tt and ss
       transistor decks (doc/failures on the solver tolerances). Every level input of the core and every
       bridge output of the integrator reaches its gates through 1 kOhm. Every deck runs Gear of order 2
       with one setting (default chgtol and reltol, trtol 7, KLU, a 3 ps step limit), because the
       ring's frequency moves 0.1% with the setting and chgtol 1e-16 triples the CPU. A deck that stops
       keeps its records and the bench prints them. Divided edges are not announced as breakpoints: a
       d_osc clock was −39 to +80 ps off its own phase and was not used.
     - The loop bench whole at tt, ss and ff in the clean-clone CI run (lock, count, sign, agreement,
       pull at every corner and the hold rows at tt).
   * - 26
     - The ramp makes no hand-over at any corner, so the ramp row tests only tracking.
     - fatal
     - Ramp cases that must hand over, in each direction at N = 10 and 16, on entries measured at the
       start temperature, and a gear of whole-LSB steps for the first 32 cycles after each hand-over.
     - Built. The model bench runs the hand-over cases at every corner and prints each direction's start,
       hand-overs, preload errors and worst kick (``model.ramp_handovers_fewest``,
       ``model.ramp_worst_kick_ps``), with ``tests/test_ramp.py`` and ``tests/test_logic_model.py``
       for the cases and the gear and the logic bench's stale-entry hand-overs for the RTL. The cases
       now start where the hand-over comes latest (case 36), and the gear became part of the boost after
       a hand-over (case 37). The ramp row's figures are in the model notes, and the attempts in the
       failure note on stale hand-overs.
   * - 27
     - Ki is placed for a loop that does not exist, and the zero and ripple-pole factors were never
       printed.
     - serious
     - Ki as the logic applies it, the factors printed at every corner, Cripple chosen for the margin at ss.
     - Built. The loop and model benches both use the control register's reset Ki (1·2^−5), which the
       logic applies at every corner, with a project test that the value is the RTL's own. The model
       bench prints ``model.zero_factor`` and ``model.pole_factor`` at N = 16. At tt they are 6.24 and
       4.00 with the quantisation share in σ (clean-clone CI run), and 1·2^−5 is the register step nearest a
       factor of 6 (9·2^−8 gives 5.55). The margin at ss stays above 50° with the ripple capacitor as it
       is, so Cripple and the spur that it sets are unchanged.
   * - 28
     - The DAC's quantisation and the bang-bang limit cycle are missing from the jitter.
     - serious
     - A quantisation share from a seeded cycle-loop run, iterated into σ, and a reference noise transfer.
     - Built. The model bench prints ``model.jitter_quantisation_ps`` and ``model.jitter_reference_ps`` at
       every corner, adds both to ``model.jitter_ps`` and iterates σ with the cycle loop's part
       (``tests/test_quantisation.py``, ``tests/test_noise.py``).
   * - 29
     - N never reaches the divider from ``pll_logic``.
     - fatal
     - Registered program outputs P and S, changed only while hold is asserted, read by the plant.
     - Logic bench cases n_write_16_to_15, n_write_15_to_16 and n_write_16_to_10, whose plant divides by
       the N of the program outputs, with every change of P and S outside hold counted.
   * - 30
     - The stock flow's front end cannot read band_search.sv.
     - serious
     - Plain assignment, or the slang front end in the flow script.
     - ``scripts/build_rtl.sh`` fails when ``read_verilog -sv`` refuses a file of rtl/. The flow rows are
       not built yet (``hopvine:spec:flow_routing`` and the other flow rows).
   * - 31
     - A relock after loss of lock can fail at once, because the retry count is not cleared.
     - serious
     - Clear the count on reaching tracking and take a restart ahead of the increment.
     - Logic bench case relock_after_two_retries, which failed on the sequencer before the repair, and
       the sequencer's module tests.
   * - 32
     - DAC and pedestal sources sit in weak inversion as single instances, so about half the carries are
       non-monotonic over mismatch.
     - serious
     - Sources in strong inversion at long stacked L, split into instances, with a DAC seed run.
     - The tuning bench judges every carry over 30 seeds (rows ``dac_carry_dnl`` and
       ``dac_carry_monotonic``). The seed run confirms the case (505 of 930 carries fall at tt); the
       sources are not resized yet (``case_dac_mismatch``).
   * - 33
     - Starving-device mismatch alone spends the phase-spacing limit.
     - serious
     - Starving devices at lower gm/ID and more instances, sized from a seed run of the phases bench.
     - The phases bench confirms the case (55.0 ps at tt). Split instances gave 16.1 ps but stopped
       the oscillator bench's cold start at ss and were taken back (``hopvine:spec:phase_spacing``).
   * - 34
     - The step table fails every calibration on a slow part, because its dead-div8 test is a ring
       below 1 GHz and band 31 runs at 0.92 to 0.95 GHz at ss.
     - fatal
     - The dead-div8 test is a count below a ring at 250 MHz, beside the flatness test.
     - Logic bench cases slow_part_n10 and slow_part_n16 (plant scaled so that band 31 runs at
       0.92 GHz), which ended in CAL_FAIL with reason 6 before the repair, and dead_div8; step table
       module tests.
   * - 35
     - At ss and ff the ramp's band map holds only the two ends of the range, and the ramp draws a
       straight line between them.
     - serious
     - −40, 25 and 125 °C mapped at every corner.
     - Model bench at tt, ss and ff, whose band maps and hand-over search use three temperatures.
   * - 36
     - The ramp's hand-over cases come near 75% of the ramp, so the stalest entries are never tried.
     - serious
     - Each direction at N = 10 and 16 judged at the start whose hand-over comes latest, by 95% of the
       ramp, with each case's hand-over point, preload error and kick printed.
     - ``ramp_phase_error`` and ``ramp_lock_held`` on those cases (model bench at tt, ss and ff).
   * - 37
     - The gear makes a kick of its own (31.2 ps on an entry 1.9 LSB off), and no gear can remove the
       first cycles of a stale entry's kick.
     - serious
     - A boost leg in the pump, three times its current through the hand-over's hold-off, with the word
       moved 1 LSB a decision over the same cycles. The kick of a stale entry falls by the boost, and
       a fresh entry is no longer thrown about by large gear steps.
     - Model bench: kick against preload error for every case, the fresh-entry case (``fresh_kick``
       row, at most 10 ps) and the boosted loop's margin; ``ramp_phase_error``; logic bench case
       handovers_against_tracker, which compares the RTL's boost line with ``Tracker`` cycle by cycle.
   * - 38
     - A CTRL write that enables the loop with a Ki mantissa of 0 kills the integral path.
     - minor
     - Refused with STATUS.refused 2.
     - Logic bench case refused_writes; register module tests.
   * - 39
     - The whole transistor runs start in lock only at N = 16.
     - serious
     - The start of the whole transistor runs made to hold at any N.
     - Rows ``lock_count_n10``, ``lock_correction_n10`` and ``model_agreement_n10`` at tt (loop
       bench), met in ``signoff sim`` at tt (count 0, sign 1, agreement 2.73%). The settling deck's
       operating point at ff is seeded at the fitted itune of word 0, and every loop row judged at ff
       is met in ``signoff sim`` at ff.
   * - 41
     - The DAC's carries are not in the loop.
     - serious
     - Not yet fixed in the circuit. A segmented DAC whose carries cannot fall (the unit being filled
       reaches itune through five binary buses) was built and taken back, because its buses did not
       settle at the staircase's 0.5 ns a code and its 1-LSB dummies would need about 45 instances each
       for the carry row. Splitting the pedestal and unit references into instances left the spread
       where it was, since the bias core's own offsets set it (failure note on DAC carry mismatch).
     - ``dac_carry_dnl`` and ``dac_carry_monotonic`` (tuning bench at tt, ss and ff), open with their
       figures. The ramp and quantisation loop on seeded DAC transfers are not built.
   * - 42
     - The pump's vref node follows its mismatch, and the boost leg's own charge is never measured.
     - fatal
     - Not yet fixed in the circuit. The detector bench starts each seed from its own operating point
       with the PFD reset, prints vref and the pump's net charge a cycle at lock for every seed, and
       judges vref's shift from its level without offsets. Dumps held at vp by a follower met the row
       at tt, ss and ff, but the seeded decks cost three times their CPU and the follower is too weak
       for the boosted legs, so that cell is not in the tree (failure note on vref following the
       pump's mismatch).
     - ``vref_shift`` (detector bench at tt, ss and ff), open with its figures. The model bench's
       ramp with the boosted pump's net charge is not built.
   * - 43
     - Mismatch takes parts out of the ring's range.
     - fatal
     - Not yet fixed in the circuit. The ring's mirror, starving devices and inverters are parallel
       instances, each phases seed is brought to 4 GHz with its own band and word, and every seed runs
       its fastest and slowest setting with the tuning path seeded too. Each stage's heads driven from
       a common-mode sense of its own outputs brought every seed into range at tt and ss, but the deck
       without offsets ran 8 to 13% faster, so the sense is not committed (failure note on ring
       offsets, fourth attempt).
     - ``range_seeds`` (phases bench at tt, ss and ff), open with its figures (1, 8 and 6 seeds of 30
       miss in ``signoff sim``); ``phase_spacing`` on the same seeds.
   * - 48
     - The ÷8 on ph0 drives no port of the core, so the logic's div8 is dead.
     - fatal
     - ``xmonitor``'s output is the core's port ``div8``, loaded by the logic's clock buffer input.
     - ``tests/test_core_ports.py``; loop and power benches at tt.
   * - 49
     - At ss, 0.665 V and −40 °C the pump's PTAT current falls 43% and the margin is 45.9°.
     - serious
     - The model bench judges both other temperatures. Cripple at 0.33 pF moves the ripple pole up.
     - ``phase_margin_ends`` (model bench at tt, ss and ff).

Minor findings
--------------

The minor findings of the reading of the loop at every corner (cases 34 to 39) went as follows.

- The ramp's step entries are counted as the logic counts them at the start temperature, not exact
  (model bench, ``ramp_phase_error``).
- The oscillator fit carries the divider and div8 on ph0 and a gate pair on div, as the core does. Its
  points read the ring over eight settled cycles, and a fourth point at the target word makes the
  fitted curve a cubic, so the fit and the probe of the whole core agree within 1 LSB at tt, ss and ff
  (``fit_probe_lsb``, loop bench; failure note on the fit's window).
- The oscillator bench runs KLU at ngspice's default reltol, and the model bench's band maps run at the
  loop bench's 3 ps step limit. The 4 ps limit had moved the ramp's peak at tt by 2.9 ps, more than a
  tenth of its margin (failure note on the band map's step limit).
- The junction rule's loose cases (odd fin counts, an off-rail source with nothing abutting it) are
  stated beside the rule in the circuits.

