Design review
=============

The plan was reviewed before any design work against the requirements alone, by
working concrete cases through it. Two later readings added R12 and R13 after the first
blocks landed, and R14 to R16 after the plan changed for them. R24 to R41 came from the
review of the whole loop and of the plan's changes for it, R42 to R51 from a third
review of the jitter estimate and of the CI run's time, and R52 and R53 from later readings
of the datasheet and the divider. The table keeps each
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
       no false loss of lock in 10,000 cycles, a 1 % step flagged (loss_of_lock), on the
       three corners' plants. At 30.00 on the slow plant with -5 % mismatch and -2 ps
       offset the balance now stays inside its six-bit range (logic_bench).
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
       (div2 bench, no mismatch, under 0.1 deg). quadrature_corners on the extracted
       divide-by-2 reads 0.150 deg at tt, and the 30-sample quadrature row at most
       0.690 deg (quadrature bench).
   * - R12
     - At ratio 30.01 each accumulator wrap steps the detector error by 67 ps, which the
       loop tracks and reverses within about 22 cycles. The sign product then has the
       right polarity for 44 cycles in 200, so the gain LMS runs to its limit, and the
       long sign runs trip the loss-of-lock criterion.
     - High
     - Update the gain only in a window of a few cycles after each wrap of the residue,
       hold it at fraction zero, and arm the run criterion once the gain has converged.
     - Logic bench at 30.00, 30.01, 31.00 and 31.25 with the gain 10 % and 30 % off each
       way, on the three corners' plants, against a run length of 57 (logic_bench,
       loss_of_lock). The longest in-lock run of the lock monitor is 54 cycles over three
       sampler seeds, and a 1 % step is flagged within 61 cycles.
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
       is 0.4 + 0.2 c of the nominal current. With the trim target of 133, tt takes
       code 2, not the mid-trim code 3 (see the departures below).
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
     - Balance step doubled to 2 %, default code 11. Superseded by R26 and R34: the
       switch charge is now cancelled at its cause and the balance is a centred 5-bit
       trim.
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

   * - R24
     - The oscillator's own bias nodes settled slowly. With the fixture's loads at tt,
       band 2 and vtune held at 0.80 V, the frequency rose 20 MHz from 100 ns to 2 us,
       through the tail's filtered gate (pulled 16 mV by the tail's own switching, about
       0.55 MHz per mV) and the varactor gates' common mode relaxing into a current-fed
       vgate. The loop followed the drift, so the model could not agree and the whole
       transistor loop overshot to -462 ps.
     - High
     - The tail's gate sits behind about 114 kOhm and 49 pF (about 30 kHz) from a
       local diode on a bias leg of its own, precharged while ``settle`` is asserted.
       vgate comes from a unity-gain NMOS-input amplifier on a VBE plus I x R
       reference from its own leg, filtered at about 7 kHz and precharged the same
       way. The tail and the gate bias each take a current leg from the bias core.
     - vco_settle_drift on the vco_settle bench and top_drift on the loop bench at
       every corner (read over 109 ns from release, through both ten-cycle runs),
       model_agreement, and ``make loop CORNER=tt``, whose last 20 of 100 cycles lie
       within 15.7 ps.
   * - R25
     - The varactor gates, coupled through 2.6 pF and biased through 20.4 kOhm, put a
       pole and zero near 1 MHz into the tuning path (fast share 0.81, the rest over
       about 150 ns), inside the loop's band.
     - High
     - Gate resistors of about 1.7 kOhm from the stiff vgate, so a held vtune
       step reaches 0.91 to 0.95 of its move within 5 ns.
     - The held 20 mV vtune step on the vco_settle bench at every corner
       (vco_tuning_fast_share), phase_margin and model_agreement.
   * - R26
     - The pump's switch charge was cancelled by an up current 1.14 times the down, which
       acts only during the reset overlap, so the cancellation spread by about 12 ps of
       equivalent error over corners and the pump's gain differed by 14 % between the
       two signs.
     - Medium
     - Local make-before-break switch drivers, so one switch of each pair is
       always on and the source nodes store no charge, with up and down within about
       1 % over the window. The charge came from both switches being off at
       mid-swing, not from injection, and dummy switches moved it by under 0.1 fC, so
       they were left out.
     - The pump bench at every corner (pump_mismatch, pump_sign_asymmetry), and the
       reference spur rows: -84.0 dBc at worst over the corners and -83.3 dBc over ten
       mismatch samples (spur bench).
   * - R27
     - ``locked`` rose long before the loss-of-lock run criterion was armed, so a 1 %
       reference step 200 cycles into lock went unflagged for 4000 cycles.
     - High
     - ``locked`` rises with the run criterion's arming.
     - Logic bench steps just after ``locked`` rises at 31.25, 30.01 and 1/65536 on the
       three corners' plants (loss_of_lock, logic_bench).
   * - R28
     - The reference-lost flag was a flop on the stopped reference clock, so status read 0
       while the reference was dead.
     - High
     - The flag is raised and held in the divider clock's domain. The gain and balance
       loops hold while the reference is missing, and a restart clears a calibration
       failure.
     - Logic bench reads status while the reference is off, then relocks without a
       calibration failure (dead_reference, logic_bench).
   * - R29
     - One count of a 1024-cycle gain count moved the Icp code, and the model judged only
       the floor of each count, so the logic could read a code that put the bandwidth at
       the row's limit.
     - Medium
     - Both gain counts run over 2048 reference cycles, so one count is 2 to 4 %
       of the wanted gain, and the model bench evaluates every reading the logic can
       get (floor or floor + 1 of each count, and the other tap).
     - loop_bandwidth and phase_margin on the model bench at every reading the logic can
       get, at every corner and lock target.
   * - R30
     - The logic bench ran on the typical plant alone, from hand-typed plant files, and on
       the slow plant gave eight failures.
     - High
     - Every case runs on the plants of tt, slow and fast, written by the model bench with
       the Icp codes of the trim rule.
     - logic_bench on the three plants, and plant_current on the model bench.
   * - R31
     - The calibration-failure case at 3.30 GHz was reachable, and an end band judged at
       vmid refused targets that it reaches inside the window.
     - Medium
     - End bands are judged at the window's ends, and the failure case uses a target that
       no band reaches.
     - Logic bench's calibration-failure cases and its end-band targets (logic_bench).
   * - R32
     - The stock flow at slow with a 5 % derate gave setup WNS -9.33 ns, led by the gain x
       residue product (about 19 ns at ss).
     - High
     - The product comes from the gain's held odd multiples in a
       pipelined carry-save tree, the accumulator runs ahead in two halves, and the
       Gray decode and the register read port are registered. A Yosys mapping to
       sky130_fd_sc_hd timed by OpenSTA at ss, 100 C and 1.60 V with 10 ns clocks
       and a 5 % derate gave +0.28 ns of setup slack on the unsized netlist.
     - setup_slack and hold_slack from the flow bench: +0.106 ns at slow and +0.161 ns
       of hold at fast, routed, after the ratio sum, the counter's subtraction and the
       handover flops were reworked for the routed paths.
   * - R33
     - No second detector armed from lock can flag a tracked 1 % step within 64 cycles
       without tripping on every wrap at 30.01.
     - High
     - ``locked`` rises with the arming, and the run length stays within 60 cycles and
       above the in-lock runs on every corner's plant.
     - Logic bench: a step between release and arming at 30.01, steps just after
       ``locked`` rises, no false loss of lock on the three plants. On the slow plant the
       step before arming ends with lock flagged and vtune 47 mV inside the window.
       Nothing in the logic watches vtune's window in lock, so the margin is the
       plant's (logic_bench).
   * - R34
     - A 4-bit balance with 1 ps steps covered only about +-7.5 ps at a 250 ps reset,
       against about +-14.5 ps needed, so at 30.00 nothing armed.
     - High
     - A centred balance trim covering about +-15 ps at the shortest reset, with a
       step of at most about 1 ps at the longest. Fifteen steps of under 1 ps cannot
       reach 15 ps, so the trim has six bits centred at code 32.
     - The pump bench's balance range and step at every corner (pump_balance_range,
       pump_balance_step), and the logic bench at 30.00 with 5 % mismatch and 2 ps offset
       on the three plants. The balance reaches 28.7 to 30.9 ps either way with steps of
       0.905 to 0.968 ps (pump bench at tt, slow and fast).
   * - R35
     - Gate resistors of 1 MOhm or more would leave the gain counts reading 6 to 23 % short
       of the gain that the loop sees.
     - Medium
     - The gate network's corner sits above about 20 MHz.
     - vco_tuning_fast_share on the vco_settle bench, loop_bandwidth.
   * - R36
     - A vgate filter below 10 kHz would still be settling during the bank search.
     - Medium
     - vgate's filter is precharged through a switch while ``settle`` is asserted during
       reset and bias settle.
     - The vco_settle bench starts from the precharge (vco_settle_drift), and the logic
       bench checks ``settle`` in the sequence.
   * - R37
     - A rule of 0.05 MHz per mV on any shared bias node cannot hold at DC.
     - Low
     - The rule is stated for a 1 mV step held 100 ns.
     - vco_shared_bias_step on the vco_settle bench at every corner.
   * - R38
     - Judged at the forced taps, an end band still refused 16 to 31 MHz that the coverage
       rows accept.
     - Medium
     - End bands are judged at the window's ends.
     - Logic bench on the slow and fast plants with targets at 3.00 and 3.15 GHz.
   * - R39
     - A fast tail gate, or a larger MIM behind a local diode, cannot meet the shared-node
       and drift rows.
     - Medium
     - The tail's gate sits behind a slow filter with a large capacitance, precharged at
       start-up.
     - vco_settle_drift and vco_shared_bias_step on the vco_settle bench.
   * - R40
     - The tail's sensitivity carries bias noise into the phase noise, and the budget had
       no such term.
     - Medium
     - The tail gate's corner is slow, and the budget takes the tail's sensitivity times
       the noise at its gate, and the vgate amplifier's noise.
     - The jitter row, whose estimate carries the tail gate (79 fs at slow) and the vgate
       amplifier (274 fs) terms, from the tail's sensitivity that the model bench's
       impulse-sensitivity run measures and the .noise at each gate.
   * - R41
     - A tail cascode has no headroom at ss, 1.71 V and 105 C.
     - Low
     - Rejected, the slow filter of R39 isolates the tail instead.
     - The vco rows at slow.
   * - R42
     - The DTC's jitter term held the ramp at code 255, which ratio 31.25 never drives. The
       residue steps through eight values there, and the codes run from 94 to 254, so the
       term overstated the in-band timing noise by about the ratio of the ramp times.
     - Medium
     - The term is taken over the codes that the logic drives at 31.25 on the corner's
       fitted gain: the mean ramp time carries the current's slow noise in band, and the
       sequence's other components carry it to lines at multiples of 12.5 MHz, each
       through the loop's low-pass. Code 255 stays as a printed bound.
     - Known-answer tests (a constant code gives the held ramp exactly, two codes give their
       mean and a line at 50 MHz), and the jitter row on the model bench at slow in the CI
       run of commit 8ea0d56 (1.240 ps, of which 1.175 ps is the DTC's).
   * - R43
     - The ramp source mirrored a w=1 l=0.5 diode 40 times, so the diode's flicker noise
       reached the ramp 40-fold and set 1.50 of the 1.555 ps at slow.
     - High
     - Not repaired. An RC of about 3 kHz on the PMOS reference leg's gate cut the term by a
       third but moved the top's drift past its row at every corner, and a diode of ten
       units at a ratio of 4 with that RC cut it by three quarters but moved the step by 3
       to 7 %, and the logic bench failed on plants fitted to it (Design failures, "Filtered
       reference leg of the DTC"). With R42 the jitter row is met, and the stretch row stays
       pending after three attempts.
     - The runs named in Design failures, "Filtered reference leg of the DTC", and the
       jitter_stretch row in the CI run of commit 8ea0d56.
   * - R44
     - The pump fault reran the whole model bench, noise runs included, at three corners,
       about a sixth of the CI run's CPU time.
     - Medium
     - The fault is planted on a short lock_gain bench (pump, detector and the 3.125 GHz
       lock point's oscillator run, the committed plant's bands, the loop equations), whose
       own rows hold the specification's bandwidth and phase-margin limits. See the
       departures below for why the model bench keeps the locked rows.
     - The faults check in the CI run of commit 8ea0d56: pump_mirror puts lock_bandwidth at
       0.87 to 0.95 MHz, and the fault took about 1 CPU-minute a corner.
   * - R45
     - signoff started every corner, sample and fault at once, and each bench script ran
       three ngspice runs of its own, so the machine ran at a load of 12 to 23 on 8 cores
       and every run took more CPU time.
     - Medium
     - ``make signoff`` gives signoff three runs for every four cores, each bench script
       two ngspice runs (NGSPICE_JOBS) and the flow four threads (FLOW_THREADS) on six
       cores or more, and one of each on a smaller machine. Only the model, loop,
       lock_gain and spur benches start two runs at once, so the load stays near the cores.
     - The CI run of commit 8ea0d56, measured with /usr/bin/time around ``bash .ci/run``:
       32.5 minutes and 228.5 CPU-minutes, still above 30 and 200, so ci_cpu stays
       pending (Design failures, "CI run time").
   * - R46
     - The noise decks' DC sweeps needed gmin stepping at every point at fast, which took
       about 575 s of CPU there against about 200 s at tt and slow.
     - Low
     - An event-driven probe in every noise deck makes ngspice start each sweep point from
       the last, and the sampler's deck guesses both detectors' latches. Bias guesses were
       tried and did nothing, so they are not in.
     - The model bench at fast (build/noise_work/model_fast): the noise runs took 294 s of
       CPU, the kick runs 206 s of it, with the readings unchanged to 0.03 %.
   * - R47
     - model/bench.py and model/noise.py imported each other.
     - Low
     - The ngspice runner and the netlist helpers have modules of their own, and the model
       bench's script runs the noise estimate, so model/bench.py no longer imports
       model/noise.py.
     - Unit tests of the runner and netlist helpers.
   * - R48
     - ``make budget`` read the newest noise record under build/, which after a sign-off
       run is the pump fault's, with the pump halved.
     - Low
     - It reads the main sign-off run's record of each corner, else the newest of ``make
       model``, and never one from a fault's folder, even when named.
     - Unit tests of the record choice.
   * - R49
     - The plant file gave the sampler's noise as 0 while the noise runs measure it.
     - Low
     - The model bench writes the plant after the noise runs, with the sampler's measured
       noise.
     - The plant file test.
   * - R50
     - The datasheet generator carried its own copy of the subcircuit port reader.
     - Low
     - Both read ports through one netlist module.
     - The datasheet's port tests.
   * - R51
     - The clk_ref output delay of 2.0 ns in the flow's constraints was not derived from
       the blocks that read those outputs.
     - Low
     - A control_setup bench, run outside CI, finds the latest arrival of the code and the
       balance before the reference edge that keeps the DTC's delay or the pump's charge
       within a quarter step, and the code's hold. The committed DTC needed the code
       4.52 ns ahead at slow, which the falling-edge handover could not meet, so its
       precharge device is three times wider, and the code now needs 2.01 ns and holds
       1.32 ns. Those figures are the code's and balance's output delays.
     - The control_setup bench at slow (schematic, build/me/control_setup_b3), its unit
       tests, and the flow bench's slack in the CI run of commit 8ea0d56 (+0.267 ns setup,
       +0.162 ns hold).
   * - R52
     - The datasheet's quadrature rows did not say where they are taken, so they read as
       the lane clocks' quadrature at the samplers.
     - Low
     - Both rows name the divide-by-2's outputs, and a note says the lane clocks' own
       mismatch is left out.
     - The datasheet generator's row title test.
   * - R53
     - With its own capacitance, the kit's retiming flop stops toggling at 1.75 GHz at
       slow.
     - High
     - A TSPC retiming flop, and kit cells simulated extracted in every bench.
     - mmd bench through the divide-by-2, every corner and slow_cold.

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
* The loss-of-lock run length is 57 cycles, against in-lock runs of up to 54 cycles over
  three sampler seeds on the three plants, and a 1 % step is flagged at most 4 cycles
  after the run length (R12, R27).
* In the loop bench's transistor runs, each lane driver is loaded by the sampler's
  clocked devices with its outputs held high, not by the whole StrongARM latch. The
  latch's regeneration cost about a fifth of the whole top's simulation time, and the
  clock sees it only through two small drains.
* The ten-cycle transistor runs restart from a prerun's node voltages and coil current,
  taken just after a divider edge that ends two full periods, rather than from the
  operating point (R23). The prerun itself starts from the top's operating point with the
  oscillator, its divide-by-2 and the bias taken from a 200 ns run of their own with
  ``settle`` asserted for its first 100 ns, holds the detector's outputs idle, and holds
  vtune for its first 20 ns only.
* The model's state for model_agreement includes a drift of the free-running frequency
  beside vtune, read in the prerun. The top's bias line and varactor gates still move
  after the oscillator's own run, by up to 2 MHz in 100 ns at slow, and the plan's
  state held the frequency constant.
* The pump cancels its switches' charge with local make-before-break drivers, not with
  dummy switches. The charge came from both switches of a pair being off at mid-swing,
  and dummies moved it by under 0.1 fC (R26).
* The balance trim is a steady current mirrored from the pump's code-scaled reference,
  so a step is worth the same equivalent offset at every Icp code and reset pulse.
  With 15 steps above the zero code and steps of at most 1 ps, it reaches 14.1 ps
  upward at tt against the 15 ps the project's row asks (R34). A sixth bit would close
  it, and the row stays open.
* The gain counts run over 2048 reference cycles and the Icp trim keeps the logic's
  target of 133, so typical takes code 2 rather than the mid-trim code 3 (R14). A target
  of 164 centres typical at code 3, but then puts two slow bands on an end stop and
  the fast bandwidth at 2.63 MHz, because the count differences at slow span 22 to 27
  across the lock points and the trim steps are 0.2 of the nominal current.
* The loop bench's prerun reads the top's drift over a 25 ns window from 225 ns after
  the oscillator's start, not over 100 ns, to keep the prerun at 50 ns.
* The bandwidth and phase-margin rows stay on the model bench, beside the noise estimate
  and the fractional spur, rather than on a short bench of their own. The locked rows name
  all four figures as the model bench's (``model.bandwidth_mhz``, ``model.jitter_ps`` and so
  on), so none can move to another bench. The short lock_gain bench carries own rows with
  the same limits at the 3.125 GHz lock point, and the pump fault is planted there (R44).
  The model bench still fits what it needs itself and shares no result with lock_gain.
