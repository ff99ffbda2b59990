Design review
=============

The plan was reviewed before any design work against the requirements alone, by
working concrete cases through it. Two later readings added R12 and R13 after the first
blocks landed, and R14 to R16 after the plan changed for them. The table keeps each
fault that could be shown, how severe it is, what the design does about it, and the
test or run that covers it. A cover marked "not built yet" stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 28 23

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
     - Known-answer tests of the loop equations, and the loop_bandwidth and
       phase_margin rows on the model bench at every corner and lock target.
   * - R2
     - At 31.25 the divider edge arrives early by the residue times the divider input
       period, so delaying the reference by plus the residue doubles the error, and
       sign-LMS on an unsigned residue has no sign to learn from.
     - High
     - Code = offset - gain x residue with the offset near full scale, the code from
       divider edge k applied at reference edge k + 1, and the gain correlated with
       sign(residue - 1/2).
     - Logic bench at 5/8, 1/2 and 3/4 with the gain 30 % off each way, and at 1/65536
       with the code held within 1 to 254 (logic_bench). Convergence at 1/65536 needs
       about 60 accumulator wraps and is not run. The loop bench's settling run
       (lock_typical, lock_corners).
   * - R3
     - A plain beta-multiplier lets Icp x R move by about x1.2 at slow and x0.8 at fast,
       which a count of oscillator gain cannot see, so the bandwidth leaves its window.
       The force switch had only one voltage.
     - High
     - VBE/R branch added so that Icp x R holds within +-5 %, 3-bit Icp trim (now 0.4
       to 1.8 times in 0.2 steps, see R14 and R19), force to vmid and vmid +- 0.3 V,
       1024-cycle counts.
     - icp_r_tracking on the model bench at every corner, loop_bandwidth, and the logic
       bench's case with Kvco 30 % off each way.
   * - R4
     - The bank search counts up to 1.61 GHz into the first TSPC cell at slow. A dropped
       pulse reads as a slow band and the divider can stall, hanging logic clocked by
       the divider.
     - High
     - First cell and its converter specified to 1.75 GHz at slow. Sequencer and
       watchdogs on the reference clock. Divider watchdog forces vmid and restarts.
     - mmd bench at 1.75 GHz at every corner and all four crossings
       (mmd_ratio_sequence), and the logic bench's cases whose divider stops 20 MHz
       above the target, on the typical and slow band tables: status set, no stop after
       release, relock (logic_bench, with R22).
   * - R5
     - At ratio 30.0 a static offset gives the same bang-bang sign every cycle, the run
       criterion flags loss of lock, and 6.0 Gb/s never locks.
     - High
     - Offset loop runs from release, lock qualified by the counter, run criterion
       armed once the sign sum is bounded.
     - Logic bench at fraction 0 and 31.25 with pump mismatch, sampler offset and noise:
       no false loss of lock in 10,000 cycles, a 1 % step flagged (loss_of_lock).
   * - R6
     - A bypassed fourth MMD cell that keeps toggling re-enters half a period off, so
       31.25 divides as 15, 8, 15, 8, 16 and never locks.
     - High
     - The bypassed cell is held in a fixed state, and the ratio bits change only in the
       reload window from a flop on the divider output.
     - mmd bench at fractions 5/8 and 1/2, and count_errors of the loop bench's
       transistor runs (lock_count_typical, lock_count_corners).
   * - R7
     - A 256-cycle count resolves 12.2 MHz, so the search can pick the farther of two
       neighbouring bands and put the lock point outside the window at slow.
     - Medium
     - Final choice between neighbours on 1024-cycle counts.
     - Logic bench on a slow-corner band table, targets every 1 MHz over 3.00 to
       3.15 GHz, lock voltage at least 50 mV inside the window (logic_bench).
   * - R8
     - The bang-bang decision settles just as the divider clock samples it, so its
       latency varies by corner and the gain correction changes sign.
     - High
     - The decision is held from the falling edge of the delayed reference, 5 ns clear
       of the divider clock, with a fixed one-cycle latency.
     - bbpd bench (decision moves only after the falling edge, bbpd_offset), the logic
       bench's sampler whose delay grows as the error shrinks, and lock_sampler_sign on
       the loop bench's transistor runs.
   * - R9
     - With bands over 2.80 to 3.40 GHz the overlap falls to 10.8 % at slow.
     - High
     - Bands over about 2.88 to 3.30 GHz with 40 % overlap at typical.
     - vco_low_edge, vco_high_edge and vco_band_overlap at every corner, and the vco
       bench at all four crossings.
   * - R10
     - The varactors add 0.4 to 0.7 pF to C2, which moves the filter pole and takes the
       phase margin below 50 deg.
     - Medium
     - The vtune node's own capacitance counts inside C2.
     - The model bench fits the vtune node's capacitance at each lock point and counts
       it in C2 (phase_margin).
   * - R11
     - I drives one converter more than Q, which skews I by about 1.3 deg at slow.
     - Medium
     - A dummy converter on Q.
     - Dummy converter and matched stub on Q in the top and the oscillator fixture
       (div2 bench, no mismatch, under 0.1 deg). The quadrature rows are not built yet.
   * - R12
     - At ratio 30.01 each accumulator wrap steps the detector error by 67 ps, which the
       loop tracks and reverses within about 22 cycles. The sign product then has the
       right polarity for 44 cycles in 200, so the gain LMS runs to its limit, and the
       long sign runs trip the loss-of-lock criterion.
     - High
     - Update the gain only in a window of a few cycles after each wrap of the residue,
       hold it at fraction zero, and arm the run criterion once the gain has converged.
     - Logic bench at 30.00, 30.01, 31.00 and 31.25 with the gain 10 % and 30 % off each
       way, with in-lock sign runs of at most 48 cycles against a run length of 54
       (logic_bench, loss_of_lock).
   * - R13
     - A band chosen at one temperature extreme leaves too little tuning reserve for
       the other, because the bands are about 48 MHz apart and the tank drifts with
       temperature while nothing searches again. The first cut measured -25 mV at
       typical and -102 mV at slow.
     - High
     - Varactor gates coupled through MIM and biased from a VBE reference, which cuts the
       drift, and wider bands.
     - vco_drift bench and the row vco_temperature_reserve.
   * - R14
     - The first-cut oscillator (109 to 135 MHz/V) already needs Icp codes near the
       trim's 0.7 end stop, and wider bands would need codes below it.
     - High
     - Filter and nominal Icp code set from the gain measured at the lock point, with
       the nominal code mid-trim at typical; the model checks the end stops. The trim
       is 0.4 + 0.2 c of the nominal current, and tt takes code 3 at every target.
     - icp_trim_end_stops and loop_bandwidth on the model bench at every corner (no
       end stop at tt, slow, fast, slow at -40 C or fast at 105 C and 1.71 V), and the
       trim rule's known-answer tests.
   * - R15
     - Comparing the model with a settling run whose oscillator is fitted to the same
       benches agrees by construction, and a preset vtune 3 MHz off drifts 9.6 ps a
       cycle.
     - High
     - The comparison uses ten cycles with the oscillator and dividers on transistors,
       started in lock from a 100 ps step. The model starts from the filter's voltages
       and the oscillator's frequency read in the run itself before the first pulse, and
       from the oscillator's drift beside vtune read in the prerun.
     - model_agreement and lock_correction_* on the loop bench's transistor runs.
   * - R16
     - Nothing on transistors checked the sampler's sign and latency once the whole loop
       left CI.
     - High
     - A second ten-cycle transistor run with no step and the DTC gain 30 % high, so the
       error alternates in sign, compares the latched decision with the measured error.
     - lock_sampler_sign at every corner.
   * - R17
     - The divide-by-2 free-ran at slow in band 7 at 0.4 V (4.20 GHz out of 2.69 GHz in)
       while its bench printed the ratio error and passed.
     - High
     - Load resistance doubled, and the benches count the divider's edges.
     - vco_div2_count at every corner and all four crossings.
   * - R18
     - The detector's reset pulse followed the corners, 146 ps at fast and 259 ps at slow.
     - Medium
     - Reset pull-down through a current from a small reference of its own, and a
       low-threshold reset inverter whose limit is lifted once the reset rises.
     - pfd_reset_pulse at every corner (158 to 241 ps) and the pfd bench at all four
       crossings (slow and -40 C gives 227 to 239 ps).
   * - R19
     - At 105 C the oscillator's slope falls from about 190 to 90 to 118 MHz/V across the
       window, and a trim set from counts at vmid +- 0.3 V gives lock points near the top
       of the window too little loop gain.
     - High
     - Count the gain over the half window on the lock point's side of vmid, with one
       trim rule in the logic and the model. The two slow lock points at 92 and
       103 MHz/V now take code 6, for 1.67 and 1.81 MHz.
     - loop_bandwidth at every corner, icp_trim_end_stops, and the logic bench's check
       of the chosen code against the model's rule.
   * - R20
     - The pump's switches put about -6 fC a cycle on vtune at zero error, beyond the
       balance trim's 1 % steps, so the offset loop sat on its end stop.
     - Medium
     - Balance step doubled to 2 %, default code 11.
     - Model bench's cp_mismatch_pct at every corner, and the logic bench's mismatch
       cases.
   * - R21
     - The first transistor runs started about 0.6 ns out of lock, and the shared bias
       line seemed to sag from 0.78 V to about 0.72 V in the whole top. The sag came
       from the bench's start, not from a block: with ``uic`` the supplies started at
       0 V and stepped to vdd through every capacitor on them, which threw the bias
       amplifier's compensation node to 2.4 V.
     - High
     - The supplies and the samplers' inputs take their sources' values as initial
       conditions, and the bias line holds 0.78 V from the first time point.
     - The loop bench's transistor runs at every corner.
   * - R22
     - After release the first phase error puts about 0.3 V on vtune, which overshoots a
       divider that stops 20 MHz above the target, so the R4 case never locks on the
       fitted plant.
     - Medium
     - Before release the divider edge is walked towards the reference by single-cycle
       modulus slips against the sampler's decision, so the loop starts within about
       1 ns of lock.
     - Logic bench R4 cases: error at release within 1.5 ns and no divider stop while
       released (logic_bench).
   * - R23
     - Started from an operating point, the MMD's state is arbitrary. Its first output
       edge ends a partial count about 3 ns in, and the detector's down output that this
       edge sets drains vtune by 0.17 V before the first reference edge. The first
       ratio of 16 after power-up in three-cell mode then comes out short (8 input
       periods), so the ten-cycle runs started several ns out of lock.
     - High
     - The runs restart from a prerun with vtune held, just after a divider edge that
       ends two full periods including a 16, with every node, the standard cells' inner
       nodes and every inductor's current carried over and the detector idle.
     - lock_count, lock_correction, lock_sampler_sign and model_agreement on the loop
       bench's transistor runs.

Departures from the plan
------------------------

The design departs from the architecture in these places, each for the reason given.

* The Icp trim covers 0.4 to 1.8 times the nominal current in steps of 0.2, not 0.7 to
  1.4 times in steps of 10 %. The count differences at the lock points span 11 to 19
  across the corners, and the narrower range put two slow lock points on its end stop
  (R14, R19). The coarser step moves the bandwidth by at most about 10 % at a code
  boundary, well inside the 1.5 to 2.5 MHz window.
* The sequencer aligns the divider to the reference before it releases the pump, by
  single-cycle modulus slips against the sampler's decision (R22). The plan released
  from vmid with whatever phase the divider had.
* The DTC offset resets to 254, and the gain and its preset are limited to 253 code
  steps, so the code stays within range at any preset (R2). A preset of 30 % above the
  gain at ratio 30 therefore loads as about 25 % above it.
* The loss-of-lock run length is 54 cycles, measured against in-lock runs of up to 48
  cycles at ratio 30.01 with the sampler's noise (R12).
* In the loop bench's transistor runs, each lane driver is loaded by the sampler's
  clocked devices with its outputs held high, not by the whole StrongARM latch. The
  latch's regeneration cost about a fifth of the whole top's simulation time, and the
  clock sees it only through two small drains.
* The ten-cycle transistor runs restart from a prerun's node voltages and coil current,
  taken just after a divider edge that ends two full periods, rather than from the
  operating point (R23). The prerun itself starts from the top's operating point with the
  oscillator, its divide-by-2 and the bias taken from a 600 ns run of their own, holds
  the detector's outputs idle, and holds vtune for its first 20 ns only.
* The model's state for model_agreement includes a drift of the free-running frequency
  beside vtune, read in the prerun. The top's bias line and varactor gates still move
  after the oscillator's own run, by up to 2 MHz in 100 ns at slow, and the plan's
  state held the frequency constant.
