Design review
=============

The plan was reviewed before any design work against the requirements alone, by
working concrete cases through it. The table keeps each fault that could be shown,
how severe it is, what the plan now does about it, and the test or run that covers
it. A cover marked "not built yet" is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A filter sized for a 2 MHz open-loop crossover gives a 3.3 MHz closed-loop
       -3 dB bandwidth once the 5 ns detector delay is counted, so the bandwidth
       row fails at every corner.
     - High
     - Crossover 1.23 MHz for 2.0 MHz at -3 dB: R about 13 kOhm, C1 37 pF, C2 2.9 pF,
       about 57 deg of phase margin.
     - Loop equation test and the loop_bandwidth and phase_margin rows (not built yet).
   * - R2
     - At 31.25 the divider edge arrives early by the residue times the divider input
       period, so delaying the reference by plus the residue doubles the error, and
       sign-LMS on an unsigned residue has no sign to learn from.
     - High
     - Code = offset - gain x residue with the offset near full scale, the code from
       divider edge k applied at reference edge k + 1, and the gain correlated with
       sign(residue - 1/2).
     - Behavioural loop bench (gain right against gain zero) and lock_typical. The LMS
       cases are not built yet.
   * - R3
     - A plain beta-multiplier lets Icp x R move by about x1.2 at slow and x0.8 at fast,
       which a count of oscillator gain cannot see, so the bandwidth leaves its window.
       The force switch had only one voltage.
     - High
     - VBE/R branch added so that Icp x R holds within +-5 %, 3-bit Icp trim in 10 %
       steps, force to vmid and vmid +- 0.3 V, 1024-cycle counts.
     - Pump bench prints Icp x R at each corner. Bandwidth rows and the gain
       measurement in the logic are not built yet.
   * - R4
     - The bank search counts up to 1.61 GHz into the first TSPC cell at slow. A dropped
       pulse reads as a slow band and the divider can stall, hanging logic clocked by
       the divider.
     - High
     - First cell and its converter specified to 1.75 GHz at slow. Sequencer and
       watchdogs on the reference clock. Divider watchdog forces vmid and restarts.
     - mmd bench at 1.75 GHz (slow corner). The watchdog is not built yet.
   * - R5
     - At ratio 30.0 a static offset gives the same bang-bang sign every cycle, the run
       criterion flags loss of lock, and 6.0 Gb/s never locks.
     - High
     - Offset loop runs from release, lock qualified by the counter, run criterion
       armed once the sign sum is bounded.
     - Not built yet (logic bench).
   * - R6
     - A bypassed fourth MMD cell that keeps toggling re-enters half a period off, so
       31.25 divides as 15, 8, 15, 8, 16 and never locks.
     - High
     - The bypassed cell is held in a fixed state, and the ratio bits change only in the
       reload window from a flop on the divider output.
     - mmd bench at fractions 5/8 and 1/2, and the divider count of the transistor loop.
   * - R7
     - A 256-cycle count resolves 12.2 MHz, so the search can pick the farther of two
       neighbouring bands and put the lock point outside the window at slow.
     - Medium
     - Final choice between neighbours on 1024-cycle counts.
     - Not built yet (logic bench).
   * - R8
     - The bang-bang decision settles just as the divider clock samples it, so its
       latency varies by corner and the gain correction changes sign.
     - High
     - The decision is held from the falling edge of the delayed reference, 5 ns clear
       of the divider clock, with a fixed one-cycle latency.
     - bbpd bench (hold timing) and the transistor loop's recorded sign.
   * - R9
     - With bands over 2.80 to 3.40 GHz the overlap falls to 10.8 % at slow.
     - High
     - Bands over about 2.88 to 3.30 GHz with 40 % overlap at typical.
     - vco_low_edge, vco_high_edge and vco_band_overlap.
   * - R10
     - The varactors add 0.4 to 0.7 pF to C2, which moves the filter pole and takes the
       phase margin below 50 deg.
     - Medium
     - The vtune node's own capacitance counts inside C2.
     - Not built yet (model bench fit of the vtune capacitance).
   * - R11
     - I drives one converter more than Q, which skews I by about 1.3 deg at slow.
     - Medium
     - A dummy converter on Q.
     - Loop top (dummy in place). The quadrature rows are not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ratio 30.01 each accumulator wrap steps the detector error by 67 ps, which the
       loop tracks and reverses within about 22 cycles. The sign product then has the
       right polarity for 44 cycles in 200, so the gain LMS runs to its limit, and the
       long sign runs trip the loss-of-lock criterion.
     - High
     - Update the gain only in the first cycles after each accumulator wrap, hold it at
       fraction zero, and arm the run criterion after the gain has converged.
     - Not built yet (logic bench cases at 30.00 and 30.01).
   * - S2
     - A band chosen at one temperature extreme can leave too little tuning reserve for
       the other, because eight bands with 40 % overlap are about 48 MHz apart and the
       tank drifts with temperature while nothing searches again.
     - Medium
     - Keep the band chosen at one extreme and find the lock voltage at the other, in
       both directions, and size band span and overlap to keep it inside the window.
     - vco_drift bench and its row.
