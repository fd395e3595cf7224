Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete
cases through it by hand (headroom, range, stability, start-up, the logic's sequences and the CPU time
of the longest run) and reported only faults that they could show. Every fault below was fixed in the
plan before design work started. A second reading of the plan added cases 10 to 13, which were taken
along with the first loop.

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
     - Ramp row and the RTL-against-model run. Not built yet.
   * - 4
     - After an N write or a band search the ring can be several percent off, and the bang-bang
       integral path then runs the wrong way until it saturates.
     - fatal
     - Word search by count, then a count-driven FLL, then the sampler; an N write restarts band
       search; divided clock duty 40 to 60%.
     - Logic bench cases for N changes and ±5% starts. Not built yet; the divider bench holds the duty.
   * - 5
     - A dead ring reads as too fast and calibration ends as a success with a garbage step.
     - serious
     - Zero counts mean no oscillation, a failing divider is told apart by the ÷8 tap, the chosen band is
       counted at words 64 and 960, and every state has a timeout and a reason.
     - Logic bench cases for a dead ring and targets out of range. Not built yet.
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
     - Not built yet (``case_step_table_direction``).
   * - 12
     - The hand-over bench switches only a band unit, so DAC settling and a band bank a cycle late never
       reach the ramp row.
     - serious
     - Word and band launched from final flops on one reference edge, the handover bench switching both
       through the transistor DAC, and the model fed the resulting phase error.
     - Not built yet (``case_handover_word_and_band``).
   * - 13
     - Binary search at mid-scale can end one band away from a reachable target and report it out of
       range.
     - serious
     - Count both bands that bracket the target at mid-scale and keep the nearer; out of range only when
       neither reaches it.
     - Not built yet (``case_band_search_bracket``).
