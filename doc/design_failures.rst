Design failures
===============

Each note gives a failure met while the first-cut blocks were designed, what caused it
and what fixed it. All runs were schematic simulations in ngspice on the SKY130 models.

Oscillator and divide-by-2
--------------------------

Low-Q varactors
   Wide varactor fingers (w=20, l=0.5) showed a Q of about 1.5 at 3.1 GHz in the kit
   model because of their gate and well resistance, and the swing fell to 0.88 V.
   Fingers of w=4, l=0.25 give a Q of 6 to 15 and are used instead.

Slow transients from many varactor instances
   104 separate varactor instances made the vco bench take 25 minutes at tt, because
   every instance evaluates the kit's charge and resistance expressions. Four instances
   a side with the kit's own ``vm=13`` multiplier give the same admittance and bring the
   bench back to about 4 minutes.

Varactor model overflow at the operating point
   From a zero starting guess the varactor model overflows ``cosh()`` and ngspice stops.
   The benches set ``.nodeset`` on the tank and tail nodes.

Divide-by-2 held at its balanced point
   Started from a symmetric operating point, the CML latches stayed metastable with
   ``i_p`` equal to ``i_n``, and plain 8 um nfets gave too little regenerative gain.
   The latch pairs are lvt devices of 24 um, and the benches tilt the outputs with ``.ic``.

Swing collapse at the slow corner
   With cross-coupled nfets of w=20 the swing fell to 0.22 V in the lowest band at slow.
   They are now w=32 lvt devices.

Disturbed bias line
   The large tail mirrors of the oscillator and the divide-by-2 couple their switching
   into the shared ``bias`` line and shift its mean voltage, which changed the lane
   drivers' delay and power in the lane bench. Both blocks now take their tail gate
   through a 20 kOhm res_high_po and a MIM capacitor, and the converters filter theirs.

Oscillator frequency read during start-up
   The vco and vco_drift benches read the period from the fifth rising crossing after a
   20 mV tilt, while the swing was still growing. That read 1 to 3 MHz high at tt, and in
   the lowest band at slow 10 MHz low, with 0.56 V of swing against about 0.73 V settled.
   A wider tilt was no fix, because 100 mV about 0.90 V overflowed the varactor's cosh()
   in source stepping at fast, and a tilt about 0.95 V moved the frequency by 8 MHz for
   30 ns through the slow bias nodes. A 22 mA differential kick of 100 ps now starts the
   tank near full swing, and the benches read from the second cycle, in about half the
   time.

Temperature drift of the tank
   The first cut fell 45 MHz from -40 C to 105 C at a fixed vtune, and a band chosen at
   one extreme left the lock voltage 25 mV outside the window at typical and 102 mV at
   slow. The kit varactor has no temperature term, so the drift came from the device
   capacitances and the falling swing, while the tank's common mode rose 81 mV. The
   varactor gates are now coupled to the tank through 2.6 pF and biased from a node one
   VBE above a flat I x R drop, with twice the varactor area. The reserve is now about
   230 mV at every corner (vco_drift bench, schematic).

Divide-by-2 stuck at slow
   In the lowest bands at slow the latches sat at their balanced point, and the bench
   printed a ratio error of 2.1e6 ppm and passed. Doubling the load resistance fixed it,
   and the vco and div2 benches now count the divider's edges at every band and window
   end.

Oscillator operating point with the gate bias
   With the varactor gates on 20 kOhm, gmin stepping failed and source stepping
   overflowed the varactor's ``cosh()`` at some corners and temperatures. A 200 kOhm
   resistor from the VBE node to ground, ``gminsteps=0`` and ``itl1=300`` fixed it.

Gate bias time constant
   The gate bias settles with a time constant of about 60 ns, so a band or vtune step
   inside one run gave wrong frequencies. Each oscillator point now starts from its own
   operating point, and the loop bench settles the gate bias in an oscillator run of its
   own before the top runs.

Lane drivers
------------

Converter duty at slow and cold
   The first converter (w=2 pair, unity output mirrors) gave 34.7 % duty at slow,
   -40 C and 1.75 GHz, because the pair and its pfet diodes lacked headroom at a 1.5 V
   input common mode. A w=3 pair and doubled output mirrors fixed it.

Late pull-down edge
   The second mirror delays the converter's falling output. A p-heavy output inverter
   centres the duty. Trimming the mirror ratio was rejected, because the duty moved by
   about 0.35 % for every 1 % of ratio.

Multi-modulus divider
---------------------

Ratio applied one period late
   Standard Vaucher cells decide a swallow on their own mod pulse, and with the output
   taken from the first cell the ratio captured at divider edge k set the period from
   k+1 to k+2. A cycle-level model showed it before any transistor run. Each cell now
   reads its program bit one input period after its mod pulse, and the output is taken
   from the mod pulse of cell 2, so every read comes at least three input periods after
   the capture.

Bypassed fourth cell out of step
   A free-running fourth cell, or one stopped in any fixed state, reproduced the
   sequence 15, 8, 15, 16, 8 of the design review's case R6. Its clock is now gated low
   at the capture, which falls just after the cell fires, and keepers make that state
   static.

Retiming margin at slow
   The mod pulse ripples 0.29 to 0.44 ns after its input edge, which left about 130 ps
   less the flop's setup time at slow when it was retimed straight on the input clock.
   The retiming flop is clocked through two clkbuf_1 cells.

Divider bench on the wrong supply
   The divider deck set ``.param vdd=1.8``, which replaced the corner's supply, so the
   slow and fast runs ran at 1.8 V. The line is gone, and no deck sets a supply,
   temperature or corner parameter.

Divider bench cost
   The divider bench took about 20 CPU-minutes a corner (495 ns at 5 ps steps). An
   XSPICE sequencer for the ratio, 50 steps a cycle, 142 ns and ``.save`` of the used
   nodes bring it to about 3.

Half-ratio check that never ran
   The divider bench's check of the 1/2 carries ended its loop before the first 1/2
   period, so it passed without checking anything. It now runs over every counted
   period.

Fraction switch racing a divider edge
   At fast, 105 C and 1.71 V the timed switch from 5/8 to 1/2 landed on a divider edge,
   the XSPICE flop went unknown, the ratio pins sat at mid-rail and the divider divided
   by 31. The switch now comes after 11 counted divider edges.

Reference side
--------------

Reset pulse following the corners
   A reset loop of gates alone gave 146 ps at fast and 259 ps at slow. The reset gate now
   pulls down through a current from a small beta-multiplier of its own, which holds
   166 to 227 ps at the three corners. At slow process and -40 C it still gave 294 to
   305 ps, because that pairing is not the one along which the reference cancels
   mobility against resistance.

Reset inverter crawling at slow and cold
   At ss, 1.71 V and -40 C the regular devices' Vtn + |Vtp| is about 1.73 V, above the
   supply. The reset node is left near 0.5 to 0.8 V by charge sharing when the stack
   opens, and the reset inverter then raised the reset slowly on a ramp whose current
   was 37 % below tt. A stronger limit alone gave 195 to 207 ps at slow and cold but
   116 to 124 ps at fast. The reset inverter's pull-up is now a wide low-threshold
   device, a small device lifts the current limit once the reset rises, and the limit
   is 3.75 times the reference. The pulse is 158 to 241 ps at the three corners and
   227 to 239 ps at slow and cold.

Sampler offset following the corners
   The first sampler buffered div but clocked its tail with ref_dly directly. It
   measured -2.3 to +1.6 ps at the corners and -14.6 ps at slow and -40 C, because the
   two paths track temperature differently. The sampler is now symmetric, with matched
   buffers and a dummy load.

DTC bench quitting
   A falling step stopped the DTC bench and hid its range, so a planted fault showed as
   a crash. The bench now prints the falling steps as a figure.

Long detector pulses
   The first phase-frequency detector gave 379 ps pulses with aligned inputs, because
   its output drivers loaded a dynamic node with a weak pull-up and the reset had extra
   delay stages. A stronger second stage, drivers taken from a buffered node and no
   added delay stages bring it to 188 ps at tt.

Bang-bang sampler stuck at "early"
   Against a fixed reference made from a shorted inverter (0.67 V), the StrongARM's
   reference side barely conducted and the divider edge always won. The sampler now
   compares true and complement copies of the divider signal.

Charge pump
-----------

Trim on its end stop
   With the reworked oscillator (139 to 205 MHz/V at the lock points) the plan's
   filter needed an Icp multiplier of 0.71 to 0.75, on the trim's end stop. The filter
   was rescaled (2 x 3.0 kOhm, 79.4 pF, 5.0 pF drawn C2) and the trim recentred.

Loop bandwidth missed at slow
   The trim took the count difference across vmid +- 0.3 V, which reports the slope at
   vmid. At slow the lock points at 0.94 to 0.99 V see 92 to 103 MHz/V against 151 at
   vmid, and the bandwidth fell to 1.25 MHz. The logic now counts over the half window
   on the lock point's side, and the model uses the same integer rule.

Logic and model picking different codes
   The logic had its own integer trim constant and rounding, the model a real
   numerator, so the logic picked code 0 at tt where the model assumed 3. One integer
   rule with the target in eighths of a count now serves both, with a test that
   compares 768 codes.

Trim end stops at slow
   With the trim at 0.7 to 1.4 times in 10 % steps, the oscillator's slope at the slow
   corner's 3.000 and 3.075 GHz lock points (92 and 103 MHz/V) asked for 1.43 times,
   while tt sat on code 2. The count differences span 11 to 19 across the corners, more
   than that range covers. The trim is now 0.4 + 0.2 c of the nominal current with the
   target at 133 eighths of a count, so tt takes code 3 at every target and slow codes 2
   to 6 (model bench, schematic).

Unit legs against the bias diode
   Trim legs of 3.2 um units moved Icp x R by -2.2 % at slow and +3.2 % at fast,
   because their narrow-width shift follows the corners differently from the bias
   block's 4 um diode. Units of the diode's own size, with the PMOS reference widened to
   112 um, give -0.35 % and +1.28 %.

Divider stalling at the forced tap
   A divider that stopped at the forced tap restarted the search without end. The
   logic now counts at the other tap instead.

Balance range short of the switches' charge
   The pump's switches put about -6 fC a cycle on vtune at zero error, which needed
   +15 % of up current. The old 1 % balance step could not reach it, and the offset loop
   sat at code 15. The step is now 2 % and the default code 11.

Short reference legs
   Narrow L=1 legs (w=0.8 to 1.6) gave 7 to 18 % less current than their width ratio,
   and 1 um series switches pushed the balance legs into triode. The scaled reference
   was doubled to 80 uA and the switches widened to 4 um.

Dump node swing
   The class-A dump amplifier slewed too slowly, and the dump node swung 250 mV during a
   1 ns single-sided pulse. A 2.9 pF MIM on the dump node and a 1 pF Miller capacitor
   keep it under 60 mV at every corner, and the pulse charge within 1 %.

Up current at the top of the window
   The up current fell by about 1.5 % at vdd - 0.4 V, because the switch drop and the
   cascode left too little headroom. Wider up devices and w=16 switches fixed it.

Complement skew at the switches
   When the bench made ``upb`` and ``dnb`` with inverters while ``up`` and ``dn`` went
   through buffers, ``dnb`` fell before ``dn`` rose and 0.2 ns pulses gave 25 % extra
   down charge. Each complement must never lead its true signal, so the bench drives
   them from matched paths, and the detector's outputs were checked for the same.

Bias
----

Start-up device outside its model at ss
   A single pfet of w=0.42 and l=20 in the start-up pull-up stopped ngspice at the slow
   corner with "Pclm is not positive". Four devices of l=5 in series give the same
   weak pull-up within the model's range.

Logic and co-simulation
-----------------------

Reset not seen at time zero
   The Icarus co-simulation sets its inputs to 0 before the Verilog processes wait, so a
   reset that starts low gives no falling edge and the outputs stay unknown. The decks
   start the reset high and pulse it low from 0.11 to 1 ns.

First divider edge off after reset
   With the accumulator reset to zero, the reset ratio 15 disagreed with the reset code,
   and the first divider edge was about 400 ps off. The residue now resets to the
   fraction.

Code changing while the reference is high
   The DTC takes a new code only while the reference is low. The code crosses to the DTC
   on the falling edge of ``clk_ref``, about 4 ns after ``clk_div`` in lock.

False missing-reference flag
   The reference watchdog first used one toggle bit. Under the fraction the divider
   edge wanders across the reference edge, so two toggles in one divider cycle looked
   like none. It now uses a 2-bit Gray count.

Gain called converged during a slew
   At fraction 1/2 a decision stuck at one value also nets out to zero, which armed the
   loss-of-lock run criterion and tripped it falsely. Convergence now also needs
   balanced decisions.

Offset loop tripping the run criterion
   Stepping the balance after a net count of 32 gave one-sign runs of about 60 cycles
   at fraction 0. The balance now steps after 8 equal decisions in a row.

Stalled divider read as a slow band
   A stall seen during the search's settle wait read as a zero count, so a stalled band
   took 1053 cycles to leave. The search now reads the stall flag after an 8-cycle
   blanking.

Overshoot into the divider's limit at release
   Releasing straight from vmid + 0.3 V after the gain measurement overshot past the
   divider's limit in the R4 case. The sequencer now recentres at vmid first.

Gain preset too narrow
   A 16-bit preset could not hold +30 % at ratio 30. The preset register is 17 bits.

Overshoot from a random phase at release
   Even from vmid, releasing with the divider at a random phase (6 ns at tt) put 0.22 V
   on vtune within one cycle and up to 0.5 V within three, so the oscillator passed the
   divider's 3.17 GHz limit in the R4 case and never relocked. Before release the logic
   now walks the divider edge towards the reference by single-cycle modulus slips of one
   input period, against the sampler's decision, and releases at the first decision of
   the other sign (or after 256 cycles). The error at release is 144 ps at tt and at
   most 992 ps over 32 targets and plants, and the peak stays within 11 MHz of the target.

DTC code at zero
   At fraction 1/65536 with the gain preset 30 % high, the code reached 0 once the
   residue passed 0.914, because the preset asked for 263 code steps below an offset of
   240. The offset is now 254, the gain is limited to 253 steps and a preset is clamped to
   that limit when it is loaded, so the code stays within 1 to 254.

False loss of lock at 30.01
   In lock at ratio 30.01 the sampler's one-sign runs reached 46 to 48 cycles over five
   noise seeds, against a 48-cycle trip, and one seed tripped. The monitor now takes the
   decision straight from its synchroniser, two cycles sooner, and the run length is 54.
   A 1 % step is still flagged within 60 cycles.

Convergence never called with the sampler's noise off
   At 31.25 with the pump 5 % weak and the sampler 2 ps off, the offset loop's dither fell
   into a 64-update cycle aligned with the gain loop's 32-update blocks, so no block had
   balanced decisions. A balance over the last four blocks now also counts.

Unknown test in Icarus
   Icarus 13's ``$isunknown`` on a concatenation reported known values as unknown. The
   reset test uses an XOR reduction instead.

Loop bench
----------

Operating point of the whole top
   gmin and source stepping failed on the whole top, and ngspice fell back to a
   transient operating point four times over, once for each round of co-simulation
   events, which took 7 minutes. The dynamic detector and divider nodes float at DC. A
   1 GOhm shunt on every node brings the operating point to under a minute, and the
   transient runs start from it with ``uic``.

Shunt resistance and the varactor
   The same 1 GOhm shunt left in a transient raised the oscillator from 3.125 GHz to
   3.269 GHz and took almost all of its tuning, because it changes the kit varactor's
   internal node. The shunt stays in the operating-point deck alone.

KLU from initial conditions
   With KLU, a transient from ``uic`` stopped at its first time point, and the
   initial conditions of nodes that only bench sources drive have no matrix entry.
   Those nodes take no initial condition, and the first step is 0.1 ps. KLU then runs
   the top 1.6 to 2 times faster than the default solver.

Tank frequency and the time step
   The trapezoidal rule lowers a tank's frequency by (2 pi f h)^2 / 12, so the lock
   voltage found at a 6 ps step (0.721 V at tt) was 0.770 V at a 10 ps step, which is
   6 MHz. The loop bench moves the model bench's lock voltage by that amount before
   the top runs, and measures the top's own frequency before the reference starts.

Divider edge from the start-up state
   The MMD gave its first output edge 2 ns after the start, from the state that the
   operating point left in its cells, long before the oscillator had run a whole
   period. The reference is now placed from the first edge that ends a full count.

Supplies stepping at the start of the transistor runs
   The first transistor run at tt started 0.49 ns early instead of 100 ps late, and the
   bias line fell from 0.78 V to 0.71 V over the first 30 ns, with or without a
   reference. With ``uic`` every node without an initial condition starts at 0 V, and the
   supplies had none, so at the first time point vdd stepped from 0 to 1.8 V through every
   capacitor on it (1.7 kA for a femtosecond). The step kicked the bias amplifier's
   compensation node from 0.60 V to 2.40 V, and it slewed back over hundreds of ns while
   the bias line sagged with it and the DTC's delay grew. The supplies and the samplers'
   data inputs now take their sources' values as initial conditions, and the bias line
   holds 0.78 V from the first time point.

Operating point of the top at fast
   At fast the top's operating point failed gmin and source stepping, then overflowed
   the varactor model in the transient fallback. The MMD alone showed the same failure.
   At DC the divide-by-2 is balanced, so the MMD's clock sat at 1.31 V, between levels,
   and the cells' keepers and dynamic nodes gave Newton no solution. The operating-point
   deck now holds the MMD's clock low with a bench source, and the top converges by
   dynamic gmin stepping in 49 s at fast. The transient runs drop that source.

Divider start from the operating point
   With the supplies fixed, the first transistor run at tt still started several ns out
   of lock. The MMD's first edge ended a partial count about 3 ns in, the detector's
   down output that it set drained vtune by 0.17 V before the first reference edge, and
   the first ratio of 16 came out as 8 input periods. Two causes combined. The kit's
   standard cells name their inner nodes like ``a_27_47#``, and the bench had dropped
   every name with a ``#``, so each flop of the divider and the buffers started from
   0 V inside. And the fourth cell's parked state after power-up in three-cell mode is
   arbitrary. The operating point now keeps those inner nodes, and the runs restart
   from a prerun with vtune held, just after a divider edge that ends two full periods,
   one of them a 16.

Inductor currents lost at the restart
   The first restarts put 0.08 V on vtune within 50 ps, while the filter's series
   capacitor stayed put. Besides the coil, the kit's varactor model keeps its gate
   charge in the current of an inner inductor, and a restart from node voltages alone
   set those currents to zero. The prerun now saves the current of every inductor that
   the operating point lists, and the runs set them with ``alter`` before the
   transient.

Tank ripple in the filter's charge
   The pump's charge per cycle was read from the filter's two capacitor voltages at one
   instant a cycle. The tank couples 10 to 20 mV of ripple onto vtune, which is 60 to
   120 fC on the shunt capacitance against about 25 fC of pump charge for a 100 ps error,
   so the charge came out -67 ps against +100 fC in the last cycle at tt. The voltages
   are now averaged over the 2 ns before each bound, about six tank periods.

Frequency read during the top's start-up
   The top's prerun read its frequency from 6.7 to 20 ns, while the tank was still
   settling from its start, and found 3.1219 GHz where the settled value is 3.1120 GHz
   (tt, vtune 0.827 V). The prerun is now 50 ns, read from 16.7 ns.

Presets that never left the co-simulation
   A first wrapper drove the band, trim and balance as constant assignments. d_cosim
   reports only changes, so the analog side saw the bits of the operating point and the
   oscillator ran in band 0. The wrapper now loads the presets as the registers' reset
   values, which change on the reset edge.

Slow bias nodes of the oscillator
   In the ten-cycle runs the transistor loop took a 127 ps step to -67 ps at tt, where
   the model from the same state stopped at 62 ps. The free-running oscillator rose by
   about 5 MHz over the run. Once the tank swings, the means of the tail's bias filter,
   the varactor gates and the VBE node move by 5 to 15 mV and settle over several
   hundred ns, and the operating point had left them at their values without a swing.
   Carrying only those nodes' means into the top did not hold, because the top's start
   from a still tank moved the tank's common mode and kicked the varactor gates through
   their coupling capacitors again. The loop bench now runs the oscillator with its
   divide-by-2 and the bias for 600 ns at the preset and starts the top's prerun from
   that run's last state, tank and inductor currents included. At slow the varactor
   gates then drift by 7 mV in 100 ns instead of 15 mV. What drift is left, about 2 MHz
   in 100 ns at slow beside vtune, is read in the prerun and given to the model.

Pump driven to its rail in the prerun
   The first pulse after each restart carried about 60 fC more than its error's share,
   at every corner. With no reference in the prerun, a divider edge set the detector's
   down output for good. The pump's dump amplifier can't take the up current alone, so
   the dump node and the up source ran to 1.7 V, and the first pulse emptied them into
   vtune. The prerun now holds the detector's four outputs idle with bench sources.

Slow divider edge at the detector
   With the start fixed, the pump still delivered 7 to 10 fC a cycle more than Icp times
   the measured error, whatever the error. That is a static phase offset of about 30 ps,
   and it made the transistor loop correct faster than the model. The MMD drove div
   through a clkbuf_2 into about 45 fF, a 20 to 80 % rise of 224 ps against 40 ps on
   ref_dly, and the detector's inputs switch below mid-supply. The MMD's output buffer
   is now a clkbuf_16 with edges of about 37 ps, as the model bench's detector deck
   assumes.

vtune released from its hold
   Freed at the restart, vtune took on the tank's ripple and its mean moved 5 to 11 mV
   within a few hundred ps. The restarted oscillator then ran 1 to 2 MHz below the
   frequency read with vtune held, a drift of 3 to 6 ps a cycle. The prerun now lets
   vtune go at 20 ns and reads the frequency after that. The model starts from the
   filter's voltages averaged over 2 ns and the oscillator's frequency read from the
   run's own edges before the first pulse, because vtune at one instant carries up to
   12 mV of ripple.

Preset overshoot at fast
   In the CI run of commit 05de1c0 the model's lock voltage at fast left the top 20.7 MHz
   low, and the move by Kvco at the lock point overshot to 7.1 MHz high, so the bench
   stopped before the transistor runs. The presets now take up to three rounds, each
   after the first moving vtune by the slope between the last two preruns.

Settling run stopped after its last cycle
   With the MMD's output buffer made a clkbuf_16, the settling run at tt stopped at
   1.0054 us with a time step too small at the divider's bridge, after its hundredth
   cycle. Driving the buffer through 1 kOhm, about the retiming flop's output
   resistance, moved the failure to a bridge of the logic's outputs at the same instant,
   the 101st delayed reference edge, which the figure does not use. The run now stops
   4 ns after its hundredth reference edge, and the resistor stays as the flop's output.

Model against transistors, still open
   model_agreement has had three attempts, and the row stays on the pending list.

   1. The runs restart from a prerun with vtune held, with every node and inductor
      current carried over (CI run of commit c13665f): 198, 87 and 142 % at tt, slow
      and fast.
   2. The oscillator swings from its own run, the detector is held idle in the prerun,
      the divider's output is buffered like the reference, vtune goes free before the
      restart, and the model starts from averaged voltages and the run's own frequency
      (runs outside CI at the three corners): 47, 88 and 7 %.
   3. The model also takes the free oscillator's drift read in the prerun: 49, 27 and
      9 % on the same runs compared again, and 63 and 24.5 % at tt and slow in the CI
      run of commit 05de1c0.

   The transistor loop still corrects faster than the model. Its free-running frequency
   rises 2 to 3 MHz in 100 ns beside vtune once the reference runs, while the prerun,
   which has no reference, shows about none at tt.
