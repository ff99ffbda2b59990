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
   The retiming flop samples on ck delayed by two inverters of its own.

Divider bench on the wrong supply
   The divider deck set ``.param vdd=1.8``, which replaced the corner's supply, so the
   slow and fast runs ran at 1.8 V. The line is gone, and no deck sets a supply,
   temperature or corner parameter.

Divider bench cost
   The divider bench took about 20 CPU-minutes a corner (495 ns at 5 ps steps). An
   XSPICE sequencer for the ratio, 50 steps a cycle and ``.save`` of the used nodes
   bring it to about 3. Clocked through the extracted divide-by-2 and its converter for
   180 ns, it takes 7.5 to 9.5 CPU-minutes a corner.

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

Lock flagged before the run criterion could act
-----------------------------------------------

``locked`` rose on entering lock, while the loss-of-lock run criterion armed only
once the sign sum was bounded and the gain had converged, so a 1 % reference step
in between went unflagged. ``locked`` now rises with the arming itself. Arming asks
for two bounded 256-cycle sign sums in a row, because at fraction 1/65536 with the
gain preset 30 % low a single window armed 257 cycles after release, during the
pull-in, and the run criterion tripped in the following hold on the tt plant.
Fractions below 64/65536 arm on the sign sum alone, since their gain cannot
converge in useful time, and there the run is held off for 128 cycles after each
wrap until the gain converges. In the final logic bench (``make bist``) every step
just after ``locked`` rose was flagged within 64 cycles on all three plants.

Reference-lost flag on a stopped clock
--------------------------------------

The reference-lost status bit was set on ``clk_ref``, which cannot clock while the
reference is missing. The bit is now set and held by the divider-domain watchdog
and cleared only by a restart through the control register. The gain and balance
loops hold while the watchdog flags the missing reference, and an automatic
restart clears a calibration failure. The logic bench reads status 100 divider
cycles after the reference stops and finds the bit set, with the gain and the
balance unchanged.

End band judged at vmid
-----------------------

The search refused an end band whose vmid count missed the target, although the
band could reach it inside the window. The search now keeps the nearest band,
and the sequencer judges the reach after the gain counts by extrapolating the
measured gain to 1.5 times the tap's step from vmid (0.45 V from vmid at 1.8 V,
0.43 V at 1.71 V). Cold starts at 3.00 and 3.15 GHz now calibrate on the tt, slow
and fast plants, and 3.55 GHz fails on all three. The former failure target of
3.45 GHz is reached by band 0 at fast, at about 3.48 GHz at the window's end.

Gain counts too coarse for the Icp trim
---------------------------------------

With 1024-cycle counts the half-window difference was 11 to 19 counts, so one
count moved the wanted Icp multiplier by 5 to 9 %. The gain counts now run over
2048 cycles, and the code is the largest c from 1 to 7 with
(6 + 4c) x difference <= 5 x target, else 0. In the final logic bench one count
is 2.1 to 4.3 % of the wanted gain on the three plants. The trim still moves in
steps of 0.2 of the nominal Icp, so a reading that falls within a count of a
rounding boundary still moves the code by one step.

Long paths at slow
------------------

A Yosys synthesis (read_slang, then abc against the sky130_fd_sc_hd tt library)
timed with OpenSTA at ss, 100 C, 1.60 V, with a 10 ns clock and a 5 % derate, gave -3.99 ns on the gain x residue
product even after it was split into two 18 x 8 halves, because a plain multiplier
maps to a ripple array (13.7 ns). The product is now formed from the gain's odd
multiples, held in registers and added in two halves, one row for each octal
digit of the residue, a carry-save tree and a registered carry-propagate add. The
accumulator runs two steps ahead of the residue in use, with its halves a cycle
apart, so the three product stages end on the same edge as before. The Gray
count's decode, the Icp trim (in four registered steps), the register read port
and the gain's limit checks were also registered or shortened. The same check
now gives +0.44 ns on ``clk_div`` (the carry-save rows), +0.28 ns on ``clk_ref``
(the counter's subtraction) and +3.63 ns on the half-cycle hand-over of code and
balance to the falling edge of ``clk_ref``. The netlist was neither sized nor
buffered, and enables with a fanout of about a hundred flops cost up to 5.5 ns
in it, so the trim pipeline and the multiples run every cycle rather than behind
an enable.

Stall watchdog after the registered decode
------------------------------------------

Registering the Gray decode delayed the divider-alive flag by one cycle, and the
co-simulation wrapper, which starts in lock, saw a divider stall at its fourth
reference edge and restarted. The alive flag now compares the synchronised Gray
codes themselves, which keeps the old latency.

Simulation time of the carry-save product
-----------------------------------------

The carry-save product more than doubled the logic bench's time per cycle in
Icarus, and a per-cycle Icp-trim pipeline added as much again, so the bench
took 424 s of CPU. The product now takes its residue from a copy in the
accumulator that stands still while the code is not in use, and the trim's
products are combinational logic between registers rather than a function called
in a clocked process every cycle. The whole bench on three plants then took
289 s.

Gain at a limit from a clamped preset
-------------------------------------

At fast the ideal gain is 50,878, so a preset 30 % high is clamped to the
limit of 64,768, and the first raising update flagged a calibration failure
although the gain then converged to 50,964. The limit is now flagged only when a
whole block of 32 updates pushes the gain against it.

Sign-LMS without sampler noise
------------------------------

The plant files from the model bench give no sampler noise yet. At 30.01 on the
tt plant with the gain preset 10 % high, the gain then stalled at 52,562 against
48,547 and was called converged, after which the run criterion tripped. With
0.5 ps of noise the same case converged to 48,685. The logic bench uses 0.5 ps
where a plant file gives none.

Balance range at a high Icp code
--------------------------------

At 30.00 on the slow plant the trim picks Icp code 6 (1.55 times code 3). The
plant modelled the balance step as a fixed charge, worth 1 ps of equivalent offset
at code 3 only, so at code 6 the 15 steps on either side covered 9.7 ps against up
to 14 ps for 5 % mismatch at a 240 ps reset and 2 ps of sampler offset. The offset
loop ended at code 0 or 31 and lock was not flagged in three of the four R5 cases
there. The pump mirrors its balance current from its own code-scaled reference, so
the plant now scales the balance charge with the Icp code, and the R5 and R34 cases
pass on all three plants (``make bist``).

In-lock runs at 30.01 on the fast plant, still open
---------------------------------------------------

At 30.01 on the fast plant (band 6, Kvco 126 MHz/V, Icp code 3) one-sign runs
in lock reach 57 and 58 cycles after wraps, while a 1 % step is flagged 6 to 10
cycles after the run length. Run lengths of 54, 57 and 58 all gave a false loss
of lock in the R12 cases there, and a run length above 58 misses the 64-cycle
flag, so no run length serves this plant.

Icp trim against Kvco 30 % high at slow, still open
---------------------------------------------------

On the slow plant at 3.125 GHz the logic read a nominal difference of 37 counts,
one more than the plant's own 36, which takes code 2 instead of 3. With Kvco 30 %
high it read 47 counts, also code 2, so the loop gain ends 1.30 times the nominal
one against the bench's 0.75 to 1.22. The trim's steps of 0.2 allow this whenever
the two readings fall at opposite ends of one code.

Alignment by modulus slips
--------------------------

Before release the divider is walked towards the delayed reference by single
slips of one MMD input period against the sampler's decision. Waiting for the
drift at vmid to change the decision failed, because the error can pass a whole
cycle slip without a change of sign, and a halving search needs a sign that holds
over the whole period, which the sampler gives only near lock.

Divider stopped at the forced tap
---------------------------------

When the divider stops at the gain measurement's forced tap, the side count moves
to the other tap instead of restarting the search, because a new search comes back
to the same band and tap. The reach check uses the distance to the target on
either side, so the gain from the other side still judges the band.

Pump switches off at mid-swing
------------------------------

The pump's steering pairs were driven straight from the detector's complements, which
cross near vdd/2. There both switches of a pair are off, because the PMOS pair's source
node psrc sits at 1.13 V and the NMOS pair's nsrc at 0.72 V (tt, vtune 0.9 V). The
sources then charged psrc and nsrc, about 160 fF of cascode drain each, and that charge
drained into the dump node after a pulse shorter than its recovery. With the up and down
currents made equal, a zero-error cycle through the detector still put -6.8 fC on vtune
(30.8 fC up against 37.6 fC down). This is the switches' charge that the old up current,
about 1.14 times the down, had cancelled during the reset overlap. Half-size dummy switches
on vtune, driven by the opposite phase, changed it by less than 0.1 fC, and 8 um switches on
both sides by 0.7 fC, because injection and feedthrough on a held vtune cancel within a
cycle. These figures come from design decks on the schematic at tt, run outside signoff.

Each pair is now driven by two local inverters that turn a switch on fast and off slowly,
so one switch of a pair is always on and psrc and nsrc hardly move. The up and down sources
are matched within about 1 % over the window. In the same design decks, driven by pulses
that overlap by the detector's reset pulse (192, 241 and 158 ps) with 10 ns cycles, the
pump's own zero-error charge is -0.58 to +0.15 fC at tt, -0.72 to -0.22 fC at slow and
-0.60 to +0.31 fC at fast over 0.4 V, vmid and vdd - 0.4 V. The gain for a 20 ps error of
one sign differs from the other by 0.2 to 0.5 % at tt, -2.6 to -0.4 % at slow and 1.9 to
3.4 % at fast.

Balance trim that scaled with the reset pulse
---------------------------------------------

The balance legs added current only while up and down overlapped, so the trim's charge
followed the reset pulse (158 ps at fast to 241 ps at slow). A range of 15 ps at the
shortest pulse with steps of 1 ps at the longest needs about 23 steps each way, which five
bits cannot give. The trim is now a steady current into vtune, steered from binary legs of
unit devices and offset by a fixed sink of 16 steps, so its charge per reference cycle does
not depend on the reset pulse. A 4 um divider leg moved 3 % against Icp over the corners, so
the leg is 9 um. Note that with 15 steps above code 16, a range of 15 ps and a step of at
most 1 ps hold together only with steps of exactly 1 ps. The step was set just under 1 ps:
0.94, 0.93 and 0.97 ps at tt, slow and fast, for a range of 14.1, 13.9 and 14.5 ps upward
and 15.1, 14.8 and 15.5 ps downward (design decks, schematic). That is short of 15 ps
upward and of the 14.5 ps that 5 % mismatch and the detector's 2 ps offset need at slow.

Up current at the top of the window
-----------------------------------

With 8 um up switches, which settled best within the shortest reset pulse, the up current at
codes 6 and 7 fell 8 to 10 % between vmid and vdd - 0.4 V at slow. The switches are 12 um.
At code 7 the up current still falls 3.4 % at tt (pump bench) and 4.7 % at slow (design
deck), against 2.4 % before the change.

Icp x R after the balance change
--------------------------------

Removing the up current's excess lowered the pump's mean current at code 3 from about
208 uA to 197 uA, and Icp x R from the 1.251 V that the filter was sized for to 1.178 V.
The down and up mirrors were widened by 6.25 %, which gives 209.7 uA at code 3 and
1.256 V at tt (pump bench, schematic).

Detector zero shifted by its input wires
----------------------------------------

A first form of the pump bench loaded the detector's ref input with 8 fF and div with 15 fF,
as the model's detector deck does. The unequal loads on the two clock buffers skewed the
inputs by about 19 ps, so the zero-error cycle read +4.4 fC against +0.6 fC without the
loads (tt). Both inputs now carry the same wire load.

Pump bench run time
-------------------

The first form of the pump bench, with the detector, six pumps and about fifty operating
points, took 21 CPU-minutes at tt, because every operating point of the whole deck needs
dynamic gmin stepping. The currents, codes and balance are now read from dc sweeps. Cycles
of 4 ns instead of the 10 ns reference period moved the charge of a cycle after a long down
pulse by up to 0.15 fC and the sign asymmetry by about 4 points, so the transients keep
10 ns cycles, and the bench still takes well over the 3 CPU-minutes a corner that it aims at.


Oscillator drift at held vtune, measured again
----------------------------------------------
The vco_review bench (outside CI) ran the oscillator of commit f5a13ee with the
fixture's loads at tt, band 2 and vtune held at 0.80 V. The frequency rose from
3.1049 GHz at 100 ns to 3.1250 GHz at 2 us, reached 63 % of that rise 640 ns after
110 ns, and still moved 2.59 MHz in the worst 100 ns after 200 ns. Over the same
time the tail's filtered gate fell 15.7 mV, vgate 58 mV and the shared bias line
5.5 mV. A 20 mV vtune step at 250 ns, compared with the held run, moved the
frequency 3.51 MHz within 1 ns and 4.37 MHz 430 ns later. That is a share of 0.80
at 1 ns and 0.82 at 5 ns, and the rest took 165 ns to reach 63 %. The cause was
the tail's gate on 20 kOhm with about 5 pF, and vgate, a current-fed node with
0.8 pF that also hung on the tail's filter, behind 20 kOhm gate resistors. The tail
now takes its own leg of the bias core into a local diode and a 100 kOhm, 49 pF
filter with a precharge switch. vgate comes from a unity-gain amplifier on a VBE
reference fed by its own leg and filtered below 10 kHz, and the gate resistors are
about 1.7 kOhm.

ngspice reset undoes alter
--------------------------
The first vco_settle runs at tt ran band 0 at 0.9 V, not band 2 at 0.80 V, and the
first vco_review run did the same in its step part. ngspice's ``reset``, which
``alterparam`` needs, restores every source value set by ``alter``. The benches now
set the band and vtune again after each ``reset``.

Slow gate amplifier
-------------------
With an 80 uA amplifier and 19.6 pF on vgate, vgate took about 50 ns to recover
from the 14 mV kick that the tank's common mode gives it at start-up. At tt the
frequency then drifted 0.132 MHz in 100 ns after 200 ns, and a vtune step reached
0.886 of its move within 5 ns. A 160 uA amplifier gave 0.089 MHz and 0.900. A 60 pF
MOS capacitor on vgate gave 0.125 MHz and 0.906, because vgate recovered more
slowly, so vgate keeps the 19.6 pF MIM.

Short gate resistors
--------------------
The gate resistors drawn as res_high_po_0p35 with l=1.5 were meant as 1.5 kOhm
and are about 2.3 kOhm, because the kit model adds about 590 Ohm of end resistance
to 1.11 kOhm per um of length. With l=1 (about 1.7 kOhm) a 20 mV vtune step at tt
reaches 0.910 of its move within 5 ns and 0.855 within 1 ns (vco_settle, schematic).

Operating point with the gate amplifier
---------------------------------------
With vgate driven by the amplifier alone, the fixture's source stepping overflowed
the varactor's cosh() at fast in every operating point of the vco_op deck, because
vgate and the varactor gates have no DC path while the amplifier is still off.
Source stepping in 100 fixed steps cured fast and tt, but at slow it failed from
the fixture's initial conditions and ngspice fell back to its transient operating
point, which stalled the vco bench. A resistor of about 56 kOhm from vgate to the
unfiltered reference now gives the node a DC path, and the vco, vco_settle (tt) and
vco_drift (slow, fast) benches converge with the fixture's own options. In operation
it carries the amplifier's offset (-5.6 mV at slow to -11.3 mV at fast) into the
reference leg. The fix is not complete: at tt and -40 C every point of vco_drift
still prints cosh() overflows inside source stepping, which completes, and so does
the first operating point of vco_settle at fast with the precharge off. signoff
voids both runs, although vco_drift printed a reserve of 258 mV.

Drift from the divide-by-2's tail filter
----------------------------------------
After the change, what is left of the held-vtune drift at tt (0.085 MHz in 100 ns
from 200 ns, vco_settle, schematic) follows the divide-by-2's own tail gate, which
fell 4 mV in the 100 ns after 200 ns as its 20 kOhm filter recovered from the
start-up kick, while
the oscillator's tail gate and vgate moved by less than 0.05 mV. The divide-by-2
loads the tank, so its input capacitance moves the frequency.

Sampler offset read on unlike drives
------------------------------------

The model bench fitted the sampler's offset at -3.3, -10.0 and -4.8 ps at tt, slow and
fast, while the bbpd bench read -0.55 to -0.03 ps. The sampler's decision follows the
difference in edge rate between its inputs. The model bench drove both inputs from
clkbuf_4 cells with 8 fF of wire on ref_dly and 15 fF on div, and the bbpd bench drove
both from clkbuf_4 cells with no wires. With the wire on div cut to 8 fF, the model
bench's deck read +1.49 ps at tt instead of -3.26 ps. Both benches now make ref_dly with
the reference buffer and the DTC, and div with the MMD's retiming flop, its clkbuf_16
and its capture flops, on the top's wires. The two inputs then rise in 39.1 and 39.7 ps
(20 to 80 %) at tt, and the bbpd bench reads +1.27, +0.42 and +1.02 ps at tt, slow and
fast (schematic, bbpd bench run through signoff at each corner).

Sampler memory of its last decision
-----------------------------------

With the same drive, the model bench's deck read -0.65 ps at tt when each read
followed a decision of its own sign, and +1.60 ps when it followed an early one, as
the bbpd bench's sweep does. The sampler keeps about 2.3 ps of memory of its previous
decision. The model bench's deck now moves div 20 ps a cycle and reads the second
cycle, so both benches see an early decision first. It reads +1.60, +0.88 and
+0.71 ps at tt, slow and fast, each inside the bbpd bench's 1 ps step (model bench's
sampler deck run alone on the corners' headers, schematic).

Lane bench on stand-in sources
------------------------------

The lane bench fed its converters from ideal 20 uA sources into local diodes and drove
I and Q from a CML stand-in on ideal quadrature clocks, with the other lanes as 25 fF
capacitors. It now takes its bias from the bias block and its I and Q from the
divide-by-2, driven by a 3.15 GHz sine through half the tank's parallel resistance a
side and loaded by four lanes, the MMD converter and its dummy. The spacing error of
the lane's phases grew from 0.18 to 0.53 deg at slow_cold, because it now includes the
divider's own quadrature error.

Divide-by-2 load resistor reason
--------------------------------

The load resistors' comment gave a swing of about 0.75 V. The lane bench measures 0.64
to 0.85 V on ``i_p`` at the crossings, and the tail draws about 2.1 mA against the
1.85 mA of its mirror ratio.

History kept in netlists
------------------------

The detector's beta multiplier gives a current of about 1 / (mu R^2), so mobility and
resistance cancel within about 5 % between the slow (hot) and fast (cold) corners, but
not with process and temperature crossed. At slow process and -40 C the current is
8.7 uA against 13.9 uA at tt. This and the earlier reasons for the detector's reset
inverter, the sampler's matched buffers and the divider's output buffer have moved
here from the netlists' comments, which keep one sentence where a hazard needs it.

Noise budget's high-pass
------------------------

The test that |H + (1 - H)| is 1 held for any error in either path, so a high-pass
returning |1 / (1 + G)| unsquared passed all 130 tests. The tests now check the loop's
own paths against values worked from its equations: 40 dB a decade far below the
crossover, 1 / (4 sin^2(PM / 2)) = 1.0767 at the crossover (57.61 deg), and |G|^2 far
above it. Of 33 slips applied to copies of the budget and the measurements, the tests
catch 32. The one that passes is the sampler-offset slip of the next note.

Charges compared below pytest's absolute floor
----------------------------------------------

``pytest.approx`` accepts 1e-12 absolute unless told otherwise, so tests that compare
charges of a few fC or times of a few ps in SI units pass any value of that size. A
filter charge that ignored its average window passed every test. The new tests compare
in fC. One of them failed on the plain 2 ns mean, because 6.26 periods of a 20 mV ripple
left about 0.7 mV and the charge of a 1 mV step on 6 pF read 1.8 fC against 6.0 fC. The
mean is now weighted by a triangle over the window, and the test passes.

Oscillator decks without the top's loads
----------------------------------------

In the CI run of commit f5a13ee the top's free-running frequency at the preset vtune
came out 13.5 MHz below the model bench's (3.1115 against 3.125 GHz at tt), because
the model bench's oscillator carried one converter on I where the top carries nine.
The model bench's and the loop bench's oscillator decks now take the analog top's own
lines without the reference path, pump, filter and divider, so the tank sees the same
divide-by-2, converters, lanes and wires. At tt the oscillator alone then ran 0.42 MHz
below the target at the model's lock voltage (loop bench, build/loop/loop_tt).

Varactor gate network read on short plateaus
--------------------------------------------

With the gate resistors of 2 kOhm a 40 mV vtune step at tt reached about 0.84 of its
frequency move at once and the rest with a time constant of about 5 ns. The model
bench's 4 ns plateaus read Kvco about 8 % low and the vtune capacitance at its fast
share. The plateaus are now 12 ns, and each lock point is read below, above and below
again, which takes out the oscillator's own slow drift from its start (about 1 MHz in
4 ns at 10 ns). Kvco at the tt lock points rose from 183 to 211 MHz/V to 197 to 221
MHz/V, and the vtune capacitance at 3.125 GHz from 1.21 to 1.29 pF.

Icp trim below mid-trim at typical
----------------------------------

With the whole slope through the gate network counted, the gain counts at tt gave
differences of 38 to 43 over 2048 cycles and the trim picked code 2 at every target.
A trim target of 164 quarters of a count put tt at code 3 with 2.02 to 2.21 MHz, but
at slow the lock points above vmid read differences of 22 to 27, because the slope
falls toward the top of the window, and seven readings landed on code 7, while one
reading at fast gave 2.63 MHz (loop benches at the three corners, build/loop/loop_*).
The target stays at 133, which gives 1.63 to 1.78 MHz at tt, 1.60 to 2.14 at slow and
1.63 to 2.27 at fast with no end stop, recomputed from the same fits. The drawn C2
fell from 5.04 to 4.87 pF, so that the total with the larger vtune capacitance stays
at 6.23 pF at tt.

Preset rounds and the released vtune
------------------------------------

At tt the top's prerun ran 3.4 MHz above the oscillator's own deck at the same vtune,
and moving the held vtune by 13.4 mV moved the prerun's frequency by only 0.5 MHz.
Released at 20 ns, vtune rose by about 9 mV within 4 ns as it took on the tank's
ripple, then fell back over tens of ns through the filter. The presets took three
rounds at tt (loop bench, build/loop/loop_tt), which is 6 to 7 minutes a round.

Model against transistors, fourth attempt
-----------------------------------------

With the oscillator's new bias, the top's loads in the model's oscillator, the lock
point read on settled plateaus and the state read as before, the model followed the
first transistor run within 2.9 ps over ten cycles at tt (113.0 to 88.2 ps measured,
113.0 to 91.1 ps predicted), a step_error_pct of 12.9 % against the 20 % row (loop
bench, build/loop/loop_tt). The correction over the run was only 22 ps, because the
top ran 1.9 MHz below the target after three preset rounds. That run used Icp code 3
from the trim target of 164, and was not repeated at code 2.

In the CI run of commit 18a6ac6, at Icp code 2 everywhere, the row read 2.9 % at tt
(112.5 to 49.4 ps measured, 49.8 ps predicted), 20.9 % at slow (121.4 to 50.2 ps
measured, 62.5 ps predicted) and 59.3 % at fast (107.3 to 78.5 ps measured, 36.5 ps
predicted). At fast the transistor error stayed near 100 ps for the first five cycles.
The pump bench puts +1.5 fC on vtune at zero error at fast, about 6 ps of equivalent
offset, and the model bench fits 5.6 % of mismatch there, while the run starts with the
balance at its zero code. That this is the cause at fast is likely but has not been
checked by a run, and the row stays open after this fourth attempt.

Pump bench split into four decks
--------------------------------

The pump bench took 24 minutes of CPU at tt as one deck, because every operating point
and dc sweep point solved the detector and all six pumps, and each needed dynamic gmin
stepping at about 10 s a point. The bench now runs four decks on the same bias and
control levels, two at a time: the currents, balance, capacitance and power on one
pump, the detector into its pump, the three pulsed pumps, and the forced pump on its
filter. The pulse deck takes its overlap from the detector deck's reset pulse and its
reference currents from the dc deck. All 32 balance codes are still swept. The bench
now takes 2.7, 3.1 and 2.9 CPU-minutes at tt, slow and fast (pump bench,
build/pumpbench/CORNER, schematic). The dc figures are unchanged, but the pulse charges
moved by up to 0.03 fC and the sign asymmetry by up to 0.26 points at tt, probably
because the pulsed pumps now share the bias node with two pumps instead of five (not
checked by a separate run).

With this bench, the balance still reaches only 14.13, 13.89 and 14.51 ps upward from code
16 at tt, slow and fast. At fast the sign asymmetry is -4.65 % at vdd - 0.4 V, close to
the 5 % limit.

Varactor cosh() overflow in source stepping
-------------------------------------------
The overflow of the varactor's cosh() seen in vco_drift at tt and -40 C, in the
first operating point of vco_settle at fast and in 13 of 30 mismatch samples of
vco_op at tt came from source stepping, not from a node without a DC path. Every
such run had first failed its direct Newton pass, and the ramped supplies then
swung the varactor gates far enough to overflow the model. Three things stopped
the direct pass. At -40 C the converter outputs, driven by the divider that the
fixture's initial conditions hold, did not settle without a guess. At fast an on
bank bit's switch nodes left free did the same. At 27 C the oscillator's own bias
and gate amplifier nodes needed a guess near their solution. The fixture now sets
every bias node of the bias core and the oscillator, the bank nodes (0 V whatever
the code) and the converter outputs. A guess above the slow corner's supply
(1.78 V on the bias core's amplifier tail) made the direct pass itself overflow at
slow and -40 C, so that node has no guess.

With these guesses vco (tt, slow, fast), vco_drift (tt, slow, fast) and vco_settle
(fast) print no overflow, and their figures match the earlier runs to within
0.3 mV of reserve and the last printed digit of frequency. The fix is not complete
under mismatch. In 30 fixed-seed samples of vco_op at tt (run through signoff with
the oscillator review configuration) samples 17, 23 and 28 still overflow inside
source stepping and samples 4, 9, 10 and 14 source-step without an error. The
guess that cures 27 C and the one that cures -40 C differ by about 0.1 V on the
bias core, so fixed guesses leave a narrow margin.

Band curve turned down beyond the fit
-------------------------------------

The plant took each band's quadratic from the model bench over the whole of vtune,
although the fit rests on three points, vmid and vmid +- 0.3 V. At slow the fitted
curvature turned bands 4 to 7 down inside the window (from 1.20 to 1.29 V) and band 3
just above it (3.026 GHz at 1.33 V). The logic bench's lock-voltage search then ran past
band 3's peak to its 2.21 V bound at 3019 and 3020 MHz, and the R7 sweep reported -900 mV
of margin there. The oscillator bench at slow (schematic, build/osc/vco_slow) reads every
band still rising from vmid to 1.31 V, band 3 by 50 MHz and band 7 by 38 MHz. The plant
now keeps the quadratic between the fit's points and continues each band beyond them
with its slope there, and it refuses a plant file whose slope at those points is not
positive. At fast the window's ends move by at most 5.5 MHz. In the logic bench
(``make bist``, real-number plant) the R7 sweep at slow now gives 151 targets, none
within 50 mV of the window's ends, with a least margin of 170 mV.

Balance range at slow, still open
---------------------------------

At ratio 30.00 on the slow plant, with the up current 5 % below the down current, the
sampler 2 ps off and its noise off, the offset loop must cancel 5 % of the 242.7 ps
reset pulse plus 2 ps, which is 14.1 ps. The plant file's balance step of 0.902 ps gives
13.5 ps over the 15 steps above code 16, so the balance ends at code 31, nearly every
decision has one sign and lock is never flagged. Scratch runs of this case with the
step changed showed that the range needs about one step beyond the offset. With 0.95 ps
(14.25 ps) the balance dithered between codes 30 and 31 and the 256-cycle sign sums
held at 105 to 115 against the bound of 64. With 1.0 ps it settled at code 29 and lock
was flagged after 1025 cycles. Five bits with steps of at most 1 ps cannot give that
margin upward, so the pump's trim needs more steps, for example a sixth bit with half
the step.

In-lock runs at Icp code 2 on the tt plant, still open
------------------------------------------------------

With the nominal Kvco the trim gives Icp code 2 at every target of the logic bench on
the tt plant, the low end of the loop's bandwidth. At fraction 1/65536 and at ratio
30.01, each with the gain preset 30 % high, one-sign runs in lock reached 55 and 54
cycles and the run criterion at 54 dropped lock. In the first case the restart then
reloaded the gain preset, which the case reads as a gain move without a wrap. A trace
of that case shows a DTC code step of 3.3 ps starting a swing of the offset loop, in
which the balance ran from code 5 to 11 and back while the error swung between +3.3
and -2.3 ps over about 100 cycles. At 30.01 two of three noise seeds tripped.
Single-seed runs of the same cases gave these longest runs:

=========================================== ======================= =================
Change                                      30.01, four presets     R2 cases at tt
=========================================== ======================= =================
none                                        38 to 54                55
Icp code 3 at the warm start                34 to 37                45
balance step after 16 equal decisions       26 to 39                56
=========================================== ======================= =================

With the run length at 57 (the bench's ``+run_length`` option) no case of the three
plants dropped lock falsely, the longest run in lock was 55 cycles and a 1 % step was
flagged after at most 63 cycles. That leaves two cycles above the runs and one below
the 64-cycle flag. The runs follow the loop gain at tt, which the trim target of 133
leaves at code 2.

Lock flagged beyond the window after a step, still open
-------------------------------------------------------

With the band curve continued beyond the fit, the R33 case at slow (a 1 % reference
step at 30.01 before the run criterion arms) moves the lock point in band 3 from
0.953 V to 1.316 V, because band 3 reaches only 3.0306 GHz at 1.31 V on the plant
(3.024 GHz on the oscillator bench) against the new 3.0310 GHz. The loop followed the
step, lock was flagged 12,419 cycles later with vtune 6 mV beyond the window, and the
plant's window assertion failed. The quadratic had hidden this, because the loop lost
lock past its peak and the logic searched again into band 2. Nothing in the logic
watches vtune, so lock can stand outside the window wherever a step or a drift takes
the lock point past a band's end. A window comparator on vtune that restarts the search
would close it.

Model state read from the MMD clock
-----------------------------------

The loop bench starts the model from the oscillator frequency that it reads between
the restart and the first pulse. It read that frequency from the rising edges of
ck_mmd, whose periods alternate between two values 4.5 to 5.1 ps apart, while the
tank's own periods hold within 0.1 ps. An odd count of ck_mmd periods in the window
weighs the short or the long one twice, and at fast the first edge after the restart
also came 2.6 ps late. The model then began 1.93 MHz above the oscillator at fast,
which is 6.2 ps of error a cycle, so it predicted a correction that the transistors
never had. The prerun's own reading from the tank (3.12360 GHz at fast) was right.
The frequency is now read from the tank's edges, as the prerun reads it.

The figures below come from the saved waveforms of the CI run of commit 18a6ac6
(schematic, loop bench), read again with the tank reading.

====== =============== ============ =========== ================== ==============
Corner ck_mmd periods  ck_mmd       Tank        step_error_pct     step_error_pct
       in the window   reading      reading     from ck_mmd (%)    from tank (%)
====== =============== ============ =========== ================== ==============
tt     12              3.12507 GHz  3.12504 GHz 2.9                2.5
slow   13              3.12491 GHz  3.12572 GHz 20.9               10.2
fast   13              3.12549 GHz  3.12356 GHz 59.3               19.2
====== =============== ============ =========== ================== ==============

Charge at zero error at Icp code 2
----------------------------------

The model already carries the charge that the detector and pump deliver at zero error.
The model bench's detector deck reads it at Icp code 3 and balance 16 as +1.40, +0.92
and +2.44 fC at tt, slow and fast (6.5, 5.0 and 9.5 ps of equivalent error), and the
model scales it to the loop's code through its mismatch. Two copies of the fast deck
of the same CI run were run at Icp code 2 (schematic). They gave +1.88 fC over skews of
-87 to +113 ps and +1.91 fC over skews of -9.9 to +10.3 ps, where the slopes of 204
and 210 uA show no dead zone. The model puts +1.96 fC there. Another 1.5 fC in the
model moves the fast row from 59.3 to 61.3 %, so this charge did not hold the error
near 100 ps at fast.

Model against transistors after the state fix
---------------------------------------------

With the tank reading the fast row stands at 19.2 %, a gap of 4.6 ps on a correction
of 24.1 ps. The correction is small because the top ran 1.44 MHz below the target
after two preset rounds, which adds 4.6 ps of error a cycle against the loop. From the
same state on the target the model would correct 58.9 ps. The preset tolerance of
2 MHz allows up to 6.4 ps a cycle, which is about the loop's own correction rate at
100 ps.

The rest of the gap comes from three smaller differences, fitted to the same CI run's
two transistor runs, which restart from one state:

* The prerun reads a drift of -0.33, +0.30 and -0.27 MHz per 100 ns at fast, slow and
  tt, with a standard error of 0.15 to 0.32 MHz per 100 ns from the scatter of its
  5 ns windows. A joint fit of the tank phase in both runs gives +0.09, +0.04 and
  +0.02 MHz per 100 ns, with 0.2 ps rms left. Without the drift term the row would read
  2.9, 5.9 and 4.0 %.
* The tank follows vtune 7.7 % above the lock point's Kvco at fast, 1.9 % below at slow
  and 15.2 % above at tt.
* The filter's charge per cycle lies about 2 fC below the model's in both runs at every
  corner (10 to 12 ps of equivalent error), while the detector deck alone agrees with
  the model. Whether the top's pump or the charge reading loses it has not been checked.

The last two largely cancel at tt and fast. At slow they leave the transistors 8 ps
behind the model after ten cycles. Once the preset landed within 0.51 MHz of the
target in one round (below), the loop bench read 2.3, 10.9 and 6.9 % at tt, slow and
fast (runs outside CI on the tree of commit 4827316, schematic), so the row is met.

Balance trim short by one step
------------------------------

Fifteen steps above code 16 could not reach 15 ps with each step under 1 ps, and the
balance reached only 14.13, 13.89 and 14.51 ps upward at tt, slow and fast. The trim now
has a sixth bit, bal5, as its most significant bit. Its leg is 32 unit devices with the
same switch pair as the other legs, and the fixed sink is two copies of the series pair,
so the zero trim is at code 32. The step stays at 0.92 to 0.94 ps at tt, 0.91 to 0.93 ps
at slow and 0.94 to 0.97 ps at fast, and the trim reaches 29.2, 28.7 and 30.0 ps upward
and 30.1, 29.6 and 30.9 ps downward (pump bench, build/pump_s5/pump_CORNER, schematic).
The full reach either way moves by less than 2 % over the tuning window at tt and slow
(dc sweeps at codes 0, 32 and 63 on the pump bench's levels, schematic).

With the balance at code 32 the detector and pump deliver +0.35, -0.39 and +1.51 fC at
zero error at tt, slow and fast, which is 1.8, -2.3 and 6.2 balance steps (pump bench).
Codes 30, 34 and 26 bring it to -0.04, -0.06 and +0.07 fC (the pump bench's detector
deck rerun at those codes). The model bench's detector deck, whose inputs carry unequal
wire loads and the sampler, read +1.40, +0.92 and +2.44 fC at the old zero code in the
last CI run. Which difference between the two decks accounts for the gap has not been
checked.

Offset loop overshoot behind the long runs in lock
--------------------------------------------------

A trace of the R2 case at fraction 1/65536 on the tt plant (Icp code 2) showed the
balance swinging between codes 21 and 26 of the five-bit trim while the detector error
swung between -1.5 and +6 ps, with one-sign runs of 41 to 46 cycles in each half
(build/logic_s5/probe_r2_tt.log). The offset loop stepped the balance after every 8
equal decisions and went on stepping while the phase was still following the steps
already taken, so it overshot the balance point on every turn. With the DTC's code
steps of 3.5 ps on top, the longest run in the case with the gain 30 % high reached 55
cycles against the run criterion at 54. The monitor also took 6 cycles beyond the run
length to drop lock after a 1 % step, which left at most two cycles on either side of
any run length.

The offset loop now takes its first step back after 2 decisions of the other sign
whenever the run before them stepped the balance. The monitor judges a run on the
decision as it arrives from the synchroniser, and ``locked`` falls with the trip
instead of a cycle later with the sequencer, so a 1 % step is flagged at most 4 cycles
after the run length. The run length is 57. Logic bench on the committed plants with
three sampler noise seeds (20261, 7 and 3, build/logic_s5/make_bist_final.log,
final_seed7.log and final_seed3.log):

========= ================================== ======================================
Plant     Longest monitor run in lock        Slowest flag of 27 steps of 1 %
========= ================================== ======================================
tt        48, 54 and 51 cycles               61 cycles with every seed
slow      45, 45 and 46 cycles               61 cycles with every seed
fast      45, 49 and 48 cycles               61 cycles with every seed
========= ================================== ======================================

That leaves at least 3 cycles below the run length and 3 cycles below the 64-cycle
limit. With the run length at 60 and one seed, the step back lowered the longest runs
in the holds from 55, 49 and 51 to 48, 44 and 44 cycles and the mean rms detector error
there from 1.82, 1.73 and 1.58 ps to 1.61, 1.63 and 1.50 ps (tt, slow, fast). A wait of
24 cycles between balance steps made the offset loop too slow to follow the DTC steps,
so six R5 cases failed and two R8 cases never converged. A step back on the very first
decision of the other sign let single noise decisions undo steps, and three cases on
the slow plant never reached lock.

Balance reach at slow with six bits
-----------------------------------

With the balance trim at six bits centred at code 32, the R5 case at 30.00 with -5 %
pump mismatch and -2 ps sampler offset (noise off) on the slow plant locks after 769
cycles with the balance at code 48, 16 steps up, where five bits ended at code 31
without lock (logic bench, build/logic_s5/make_bist_final.log).

No sign detector for a step before arming
-----------------------------------------

The R33 case at slow still flags lock 12,419 cycles after the step with vtune at 1.317 V
against the window's 1.31 V. A second run counter was tried that ignores the wrap
blanking, counts only before arming, and restarts the band search on a long run. The
longest run before arming in the R33 case was 112, 168 and 174 cycles on the fast, tt
and slow plants, against 96, 161 and 168 cycles for the same start without a step (R12
at 30.01 with the gain 30 % low) and up to 275 cycles in the R5 warm starts on the slow
plant, where the offset loop slews from code 32. No run length separates a tracked
step from ordinary pull-in, so the counter was removed (logic bench at run length 60,
build/logic_s5/var_V1). Closing the case needs a window comparator on vtune.
On the plants that the model bench wrote afterwards, whose slow bands read about 4 MHz
higher, the same case relocks with vtune at 1.263 V and passes, with 47 mV to the
window's edge, so the hazard remains.

Top above the oscillator alone at the same vtune
------------------------------------------------

In the last CI run the top ran 2.8 to 7.3 MHz above the oscillator-alone deck at the
same vtune, and the offset changed from round to round, so the preset took three
rounds at tt and two at fast. Two causes add up. The top's logic and divider cut the
time step below the oscillator deck's fixed 10 ps (8.4, 9.7 and 7.2 ps effective in
that run's preruns at tt, slow and fast), so the trapezoidal rule lowered the tank's
frequency by 7.1, 9.4 and 5.2 MHz instead of 10.0 MHz. The prerun also held vtune
through 1 ohm, which shorted the tank's ripple on vtune, and at release the frequency
rose by another 0.6 to 0.8 MHz beyond what vtune's mean explains.

The prerun now finds vtune from the top's own frequency while it holds it. It reads
the first level, moves by the model's Kvco plus a 15 mV probe, reads again and holds
the level that the slope between the two readings gives until release. vtune is held
through 100 ohm, which leaves it the ripple, and the filter's capacitor is held with
it. Two trial versions failed on the way:

* Holding vtune alone left the capacitor 15 mV above the last level. After release
  the free oscillator rose 1.3 MHz in 20 ns as the capacitor pulled vtune back, and
  at tt the step run's error crossed zero within the ten cycles, where a cycle at
  +11.2 ps carried -1.22 fC and correction_sign read -1 (loop_tt_try).
* Holding vtune through 1 ohm, vtune's mean jumped by -2.9, -4.3 and +14 mV at
  release at tt, slow and fast, with the tank's phase at that instant, and the free
  oscillator at fast ran +3.2 MHz off (loop_fast_try).

With the change the final tt run took one round and ran -0.36 MHz off (loop_tt,
schematic). The trials took one round at slow (-0.23 MHz) and fast (-0.63 MHz).

Top drift over 100 ns
---------------------

The drift row was read over 25 ns of the prerun. It is now read from release to the
end of the two ten-cycle runs, about 110 ns, one window a reference cycle. With the
lock point's Kvco (221 MHz/V at tt) or the slope read while the prerun held vtune
(233 MHz/V), the no-step run's residue moved 0.27 MHz at tt (loop_tt_try2), because
the top's tank follows a slow vtune move at about 250 MHz/V. The held slope reads
low because the tuning path's slow share has not settled 5 ns after the step. The
two runs restart from one state and share its drift, so their difference now gives
the slope and their mean the drift. In the final tt run that is 256.7 MHz/V and
0.107 MHz, while either run alone reads 0.165 and 0.210 MHz, since the slow share
lags each pump step (loop_tt, schematic).

Model state still read from the MMD clock
-----------------------------------------

The change described under "Model state read from the MMD clock" was not in the loop
bench, which still read the model's starting frequency from ck_mmd. In the slow
trial (loop_slow_try) ck_mmd gave 3.12341 GHz against 3.12421 GHz from the tank, and
step_error_pct read 53 %. The bench now reads the tank. The trials then read 10.8 %
at slow and 2.6 % at fast (loop_slow_try2, loop_fast_try2), and the final tt run
2.3 % (loop_tt).

Cut sizes and gate contacts in the first div2 drawing
-----------------------------------------------------

The first drawing of the divide-by-2 failed DRC in 11 rule groups (layout_s5 run1,
KLayout and Magic). Cut edges were rounded one by one to the 5 nm grid, so some via1 and
via2 cuts came out 5 nm too wide. Cuts are now placed by snapping the centre and adding
the exact half size. The end contacts of the gate bars hung 0.01 um outside the poly
(12 licon.1 and licon.8 errors), because the bars stop at the outer edge of the first and
last finger. The bars are now contacted only away from their ends, and the dummy heads
are 0.27 um wide so that they keep 0.21 um from the bars. LVS matched from the first run.

Coupling between the output tracks of div2
------------------------------------------

The four output tracks first ran on met4 at 0.8 um pitch about the middle of the data
row. The extraction gave 9 to 10 fF between neighbouring I and Q wires but 1.8 fF between
i_p and q_p, a differential I to Q coupling of -7.6 fF. On the extraction the div2 bench
read 0.30 deg of quadrature error at tt against 0.12 deg on the schematic (layout_s5
div2_ext_tt). Moving q_p and i_p out to 2.1 um from the middle brought the coupling to
-0.6 fF, and the bench read 0.14 deg (layout_s5 div2_ext2_tt). The block grew from 2905
to 2988 um2.

Slave latch state in the oscillator fixture's operating point
-------------------------------------------------------------

In 30 fixed-seed mismatch samples at tt, the vco_op deck (oscillator review
configuration, build/oscop/op_mc) was voided in samples 17, 23 and 28 by ``cosh()``
overflows of the varactor model, and samples 4, 9, 10 and 14 fell back to source
stepping without an error. The div2 deck, run the same way at tt (build/osc_s5/div2_mc),
was voided in samples 10, 17 and 28, and samples 4, 9, 14 and 23 stepped. In every
such sample the first Newton pass had failed. The fixture's initial conditions tilt
the tank and the master latch's outputs, but the slave latch's outputs q_p and q_n
had no guess and started from 0 V, so Newton had to find the slave latch's
regenerative state from far away, and the mismatch of the latch and its converters
decided whether it got there within 300 iterations. In vco_op's sample 17 the
sample's own solution on q_p and q_n alone let the first pass converge, while the
solution on all the nodes of the bias core, on all those of the oscillator or on all
those of the converters did not.

The overflow itself came from vgate. In a debug copy of vco_op's sample 23, a source
holding vgate (or gp and gn) at its solution removed the overflow from source
stepping, while a source on igate, or a copy of the varactor model with a linear
well resistor, did not. At the low supplies of source stepping the gate amplifier is
off and vgate has only its 56 kOhm resistor to igate, which does little to hold a
Newton iterate. The overflow needs about 90 V or more between a varactor's gate and
its well.

The fixture now guesses q_p at 1.8 V and q_n at 1.4 V, the state that the tilted
master sets and that the converter guesses already assume. All 30 samples of vco_op
and of the div2 deck at tt then converge in the first pass, with no source stepping
at any point (build/osc_s5/op_mc_q and build/osc_s5/div2_mc_q, schematic). vco_op
took 3.1 CPU-minutes in place of 10.1. The div2 deck's quadrature error lies between
0.011 and 0.400 degrees in magnitude over the samples, and the seven samples that
had stepped moved by at most 0.0009 degrees. A second draw (``--seed 2``) of both
decks at tt and 30 samples of vco_op at slow and at fast also converge in the first
pass everywhere (build/osc_s5/div2_mc_seed2, op_mc_seed2, op_mc_slow and op_mc_fast).
vco and vco_drift at tt, slow and fast and vco_settle at tt and fast give the earlier
figures (build/oscop) to within 0.001 % of band overlap, 0.001 mV of reserve and
0.04 % of the noise figures, and vco_settle at slow meets its rows.

Source stepping can still overflow whenever the first pass fails. With the vgate
resistor at about 23 kOhm, sample 23 completed source stepping without an overflow,
but vgate moved by about -5 mV, so the resistor was left at 56 kOhm.

Ripple adders in the routed logic
---------------------------------

The logic routed clean through the stock flow with the platform's settings
(build/flow_s5/run1, repeated to the last digit in build/flow_s5/run4), but setup
missed at slow by 0.53 ns. Two adders came out of synthesis as ripple chains of
full-adder cells. The ratio sum (``ratio_div`` plus carry and slip, then the range
check) reaches the ``ratio`` outputs 0.53 ns late against the 8.88 ns divider clock,
and the counter's 14-bit subtraction (``edges_base`` to ``count``) takes 11 ``fa_2``
stages of 0.77 ns each and misses by 0.47 ns against clk_ref. The falling-edge
handover of ``bal[5]`` misses its output budget by 0.10 ns, because a falling-edge
flop with a set is built from an inverter and a ``dfstp``.

Without the platform's adder map (build/flow_s5/run2) the counter and the ratio
passed, but the DTC code's 35-bit carry resolve (``held_sum`` plus ``held_carry``)
became a chain of ``maj3`` cells and missed by 0.82 ns after global routing, so that
run was stopped in detailed routing. The flow's wrapped parallel-prefix operators
(SYNTH_WRAPPED_OPERATORS, build/flow_s5/run3) crash yosys-abc with return code 134
on every wrapped adder, and that run was stopped in synthesis. A counter synthesised
alone with the same steps keeps a parallel-prefix carry, so the ripple comes from
the whole design's synthesis and was not traced further. The flow keeps the
platform's map, and the two adders are left to the RTL.

Antenna report empty when clean
-------------------------------

The first report reader expected check_antennas's summary in the route stage's
antenna report, which the flow leaves empty when no net breaks the rule. Run1's
figures were therefore unread and the script failed. The script now reads the
route stage's DRC and antenna counts and the final slacks from the flow's own
metrics (``5_2_route.json`` and ``6_report.json``).

Fixed tank capacitor in the quadrature bench
--------------------------------------------

The quadrature bench drives the divide-by-2 through the coil and a MIM pair. With the
pair sized once for tt (18 x 20 um each), the tank's zero-phase frequency was 3.297 GHz
at tt, 3.064 GHz at slow and 3.558 GHz at fast (build/quadrature_s6/q_tt, q_slow
and q_fast), so the 3.15 GHz drive would have met a different impedance and a beat
with the tank's own ringing at every corner. The deck now tunes the pair to the
drive before the transient, from an AC sweep of the tank's phase with one step and
one secant step on the MIM width. It lands within 0.01 %
(19.80, 16.98 and 23.24 um at tt, slow and fast, build/quadrature_s6/q_all), as the
loop's bank and varactor would tune the oscillator. A charge kick at the first crest
sets the steady swing at once, and the spacings settle within 0.003 deg of their
10 ns value by 2.5 ns (build/quadrature_s6/long_tt).

Tank and lane schematics listed in the divide-by-2 configuration
----------------------------------------------------------------

The first signoff/div2.toml listed bias, coil, cml2cmos and inv_chain beside div2,
so that the quadrature deck found their schematics. The spec check then failed
quadrature_drawn with "no layout yet, met on the schematic", although every corner
read 0.15 to 0.16 deg (a first signoff run into build/quadrature_s6/div2_signoff,
which the passing run replaced). The configuration now lists div2 alone, and the
deck includes the other blocks' schematics itself. The loop's configuration drops
those copies and supplies its own, so both configurations give the same 0.150 deg
at tt.

Fractional spur at ratio 30.01
------------------------------

The model bench at slow (build/spur_s6/model_slow, schematic) estimates the worst
fractional spur at -44.56 dBc at a quadrature output, 500.5 kHz from the carrier at
ratio 30.01, against the -45 dBc stretch row. Ratio 31.25 gives -71.10 dBc at
12.5 MHz and ratio 31.0 gives -94.11 dBc. At 30.01 the residue ramps through the
whole code range in about 200 cycles, so the DTC's bow (3.12 ps of INL at slow in
the dtc fit) becomes a 500 kHz sawtooth inside the loop's band, which the loop
passes to the oscillator unattenuated. Rounding to whole codes alone gives about
-61 dBc on the typical plant. The estimate takes the bow as a parabola through the
three fitted codes, of either sign, and the gain one LMS step either side of its
least-squares value. A DTC whose INL stays under about 1.5 ps at every corner, or a
second LMS term that takes out the bow, would meet the row. Neither is done.

Spur bench edges and tolerances
-------------------------------

The spur bench's detector run, with behavioural clock sources and 100 ps largest
steps at ngspice's default tolerances, gave reference and divider edges that moved
by up to 20 ps from cycle to cycle while the sources held still, first with tanh
edges and then with sine sources squared by a clkbuf_1. No breakpoint marks a
behavioural edge, and the default truncation tolerance let the kit buffers switch
within one or two steps. At 20 ps steps the skew held to 0.01 ps, but the pump's
charge at a fixed skew still wandered by 0.3 fC from cycle to cycle, about a
quarter of the charge at zero error. Both of the bench's decks therefore run at
reltol 1e-4 and trtol 1, where 100 ps steps hold the skew to 0.3 ps and the charge
to 0.07 fC. Against that setting, 20 ps steps moved the ripple by 0.1 dB, reltol
1e-5 by 0.27 dB and a 30-cycle run by 0.04 dB (tt, build/spur_s6/proto).

Carry-select adders folded back into ripples
--------------------------------------------

The counter's 14-bit subtraction was first split in plain RTL into a carry-select
adder, with two high-half differences picked on the low half's borrow. Yosys merges
a mux of two sums that share an operand into one ripple with the mux on its input,
which was checked on the counter alone (two 7-bit ``$alu`` cells became one). With
the pick written in gates the cells survived the coarse steps, but the whole
design's synthesis still mapped a single chain of 12 adder cells from
``edges_base[0]`` to ``count[13]`` (10.2 ns at ss with ideal clocks against 9.7 ns,
build/flow_s6/run2). The flow's repair closed that run at +0.30 ns on the counter,
with no margin left to the RTL. The high half is now subtracted a cycle ahead in
registers, once against the base and once against a register holding the base's
high half plus one, and the last cycle only adds the low half and picks on its
borrow. The counter then has +1.5 ns at slow (build/flow_s6/run3) and its counts
are unchanged.

A first registered split took the low half from the Gray decode in the cycle
before. The decode came out as a chain of nine XOR gates ahead of the 7-bit ripple
and missed by 0.31 ns after routing (build/flow_s6/run1), so the decode now feeds only
the 6-bit high half.

The same carry select in the DTC code's odd multiples, whose 11-bit high half
missed by 0.19 ns in run1, is partly chained again by synthesis but gave +0.42 and
+0.41 ns after repair (run2 and run3). It stays among the thinner paths at slow.

Ratio outputs constrained against a buffer that does not exist
--------------------------------------------------------------

The ratio outputs had an output delay of 1.8 ns, and clk_div was driven through a
modelled buf_4, which delayed every launch by about 0.2 ns against the MMD. The MMD
captures the ratio on the rising edge of div, the net that is clk_div itself, in a
dfxtp_1 behind one buf_2. An STA of that buffer and flop with the flow's 5 % derate
gives 0.53 ns for setup at slow and 0.08 ns for hold at fast, and these are now
the ratio's output delays. clk_div gets its 40 ps edge in place of a driver. The
ratio sum itself is now registered a cycle ahead from the MASH's early carry, so
the ratio outputs have +4.7 ns at slow and +0.97 ns of hold at fast (run3).

Falling-edge handover flops with a set
--------------------------------------

The code and balance outputs that reset to 1 were built from an inverted clock and a
``dfstp``, which left ``bal[5]`` 0.23 ns behind the other balance bits and 0.10 ns
short of its half cycle. The handover flops now hold the difference from the reset
values, so every one of them is a ``dfrtn`` that resets to 0, and an inverter after
the flop restores the bits that reset to 1. ``bal[5]`` then has +0.24 ns at slow
(build/flow_s6/run3). The worst handover output is now ``bal[0]`` at +0.11 ns, which
is also the worst setup slack of the design, because a half cycle less the 2 ns
output delay, the clock tree and the flop leaves little for the output buffer.

Lock points pushed up the window by the drawn divide-by-2
---------------------------------------------------------

With the divide-by-2's extraction in place of its estimated wire loads, the bands fell
by 0.41 to 0.55 % at tt (band 0 at mid-window from 3.300 to 3.282 GHz, band 7 from 2.851
to 2.839 GHz), which is a fixed 17 fF more on the tank. The search then put the slow
corner's lock points near 1.0 V, where the varactors' local gain is about half its
mid-window value, and the gain count between mid-window and the tap above it overstated
that gain. The model bench at slow read 1.29 to 2.40 MHz of bandwidth, four readings
under the 1.5 MHz row (build/lead/model_ext_slow, schematic with the divide-by-2
extracted). The tank's fixed capacitor was cut by those 17 fF, from 20.65 to 20.45 um a
side, which moved the slow lock points back to 0.72 to 0.92 V and the bandwidth to 1.68 to
2.35 MHz (build/lead/model_ext2_slow). The fitted plants then lay within 0.6, 1.0 and
1.3 % of the committed ones at tt, slow and fast, so the logic bench's plants stay.

DTC ramp noise sets the jitter
------------------------------

The first jitter estimate of the model bench missed the 1.5 ps row at slow with 1.55 ps, and gave
1.60 ps at tt and 1.57 ps at fast (build/jitter_s6/r2/model_slow, model_tt and model_fast, schematic
with the divide-by-2 extracted). The DTC alone gave 1.50, 1.56 and 1.54 ps, against 0.43 ps or less
for every other source together. Its ramp current of 0.81 mA is the 20 uA bias leg mirrored 40 times
from a unit diode of w=1 and l=0.5, so the noise of the mirror chain and of the bias leg reaches the
ramp 40-fold. At code 255 the ramp takes 1.25 ns to reach mid-supply at slow, and the current's
noise (7.4 nA/rtHz at 1 kHz and 0.45 nA/rtHz at 1 MHz, from .noise with the ramp held at
mid-supply) moves the edge by the ramp time times the current's relative change, which the loop's
low-pass passes below about 2 MHz. The fix belongs to the DTC. A larger diode with a smaller
mirror ratio, or an RC on nbias with its corner below 10 kHz, cuts the noise by the same ratio. The
split of the noise between the devices was not run.

Noise plots counted by number
-----------------------------

The first noise decks read each spectrum with ``setplot noise1``, ``noise3`` and so on. After DC
sweeps and operating points the numbering skipped, and a noise analysis at a single frequency makes
no integrated plot, so the decks read the wrong plot or none. Each spectrum is now read with
``setplot previous`` right after its analysis. The ``meas`` of ngspice 45 has no ``deriv``, so edge
rates are read from the times of the 40 % and 60 % crossings.

DC sweeps slow under signoff's HSPICE mode
------------------------------------------

The sampler's threshold deck took 210 s of CPU in the model bench at slow and 8 s when run by hand.
The run folder of signoff holds a ``.spiceinit`` that sets ``ngbehavior=hsa``, and under it the
detector's kit flip-flops on div's edge needed gmin stepping at every point of the sweep. With those
flip-flops off div's edge and the sweeps cut to 40 steps after the coarse one, the deck took 11 s at
slow and 17 s at tt, but at fast the sampler's and the reference buffer's decks still took 198 s and
155 s. Slow transient ramps of the input found the crossings at fast in 25 s each, but at slow and
tt the buffer's output lagged the ramp by more than the next window and the runs failed, so the
sweeps stay. Noise decks must be tried with the run folder's ``.spiceinit``.

In HSPICE mode ngspice 45 runs a full operating point, from the junction guesses, at every point
of a DC sweep. A circuit that holds an event-driven instance takes the XSPICE path instead, which
starts each point from the last and falls back to the full operating point only where Newton fails
there. Every block deck therefore holds an ``adc_bridge`` on vdd whose output goes nowhere, and the
sampler's deck sets nodesets on both detectors' latches and flops. Without those nodesets the
sampler's ``.op`` at its threshold at fast settled with the SR latch at its balance point (0.85 V
on decide and early), and each fine sweep and the ``.op`` needed stepping three times. Nodesets
on the bias block's nodes were tried as well and left out, because they saved no CPU in total.
Note that an XSPICE instance also makes ngspice lower trtol to 1 in the slope transients.

The switching decks were run alone with the run folder's ``.spiceinit``, on the schematic with
the extracted layout of div2, before and after the change (build/noise_work/committed_fast,
final_fast, committed_tt and final_tt). Thresholds, levels, slopes and noise densities agreed
within 0.03 % at both corners. The lane driver and the MMD converter were read there at a common
mode of 1.69 V, and at the bench's 1.625 V (committed_levels_fast and final_levels_fast) they
took 21 s and 10 s before and 3 s and 1 s after, with the same figures.

========================  ==============  ==============  ============  ============
Deck                      fast, before    fast, after     tt, before    tt, after
========================  ==============  ==============  ============  ============
reference buffer          178 s           22 s            12 s          2 s
sampler                   202 s           27 s            18 s          4 s
lane driver               19 s            2 s             4 s           1 s
MMD converter             11 s            1 s             4 s           1 s
divide-by-2 and DTC       3 s             3 s             2 s           2 s
========================  ==============  ==============  ============  ============

The reference buffer's deck still needs stepping 27 times at fast, against 221 times before. In the whole
model bench at fast (build/noise_work/model_fast) the switching and tank decks took 80 s of CPU
and the kick runs, their twin and the pump 214 s, out of 1002 s for the bench.

Tail held at its own voltage carries no current
-----------------------------------------------

Holding the tail node at its own voltage to read the tail's current noise gave 14 nA in the holding
source, because the pair still carried the tail current, and the source's noise held the pair's
noise as well. With the tank held at ground the pair is cut off, so the source carries the tail's
own current (3.3 mA at slow) and the noise of the tail and its gate network alone.

TSPC divider as a DC load
-------------------------

The MMD converter's threshold sweep with the whole divider as its load had not finished its first
sweep after two minutes of CPU, because the TSPC cells hold no DC state. The retiming flop's
clock inverter and a kit buffer for the first cell's clock gates load the converter in that deck instead.

Filtered gate on the DTC's ramp source
--------------------------------------

The DTC's 0.81 mA ramp current mirrors a w=1 l=0.5 diode 40 times, and the model
bench's estimate puts 1.50 ps of the 1.555 ps at slow on its flicker noise. Six
280 kOhm resistors and 9.8 pF between the diode and the ramp source's gate (a 10 kHz
corner) took the estimate to 0.49 ps at slow and tt (build/lead/model_rc_slow and
model_rc_tt, schematic with the divide-by-2 extracted). The same change moved the DTC
bench's step from 3.51 to 3.81 ps and its INL from 2.6 to 3.5 ps at tt, because the
gate no longer recovers from the tail's switching kick within a cycle but follows its
average over about 16 us, and the bench steps its codes faster than that. On the tt
plant fitted to those runs, the logic bench's R5 case at 31.25 with +5 % pump mismatch,
-2 ps sampler offset and no noise did not flag lock within 6000 cycles. With either the
old step or the old INL in that plant it passed. The filter was therefore taken out
again, and the jitter row stays open. A cascode between the ramp source and its switch,
which keeps the tail's swing off the gate, should let the filter go back in without
moving the DTC's linearity.

Filtered reference leg of the DTC
---------------------------------

The noise of the DTC's ramp current was split by device with the model bench's DTC deck (ramp held
at mid-supply, code 255) at slow, with ngspice printing each generator, and integrated from 10 kHz
to 10 MHz relative to the 0.813 mA ramp current. These decks ran outside signoff on the corner's
include lines and ``.spiceinit`` from the DTC bench's run folder (build/dtc_work/noise, schematic).
The committed circuit gave 1398 ppm rms, shared as follows:

======================================== ============ =================
Device                                   Share        Flicker in it
======================================== ============ =================
XMb4 (the w=1 l=0.5 diode)               45.7 %       93 %
bias line's output device (xbias.xno)    16.4 %       68 %
XMb1                                     16.4 %       67 %
bias core (xm4, xm1, xpo, xco, xc1)      10.0 %       3 to 30 %
bias core resistors (xr1a to xr1d)       2.5 %        none
XMb3 and XMb2                            4.5 %        15 %
XMs1                                     1.0 %        92 %
======================================== ============ =================

Every candidate was run on the DTC bench at slow, tt and fast and compared with the committed
circuit's run (build/dtc_work/dtc_0), whose step is 3.670, 3.540 and 3.269 ps and whose INL is
4.53, 3.08 and 1.85 ps (1.235, 0.869 and 0.566 LSB). The step had to stay within 2 % and the INL
within about 0.2 ps at each corner.

================================ ======= ======================== ===================== =========================
Candidate                        Noise   Step slow, tt, fast (ps) INL (LSB)             Run
================================ ======= ======================== ===================== =========================
ten diode units at 200 uA        1067    3.771, 3.696, 3.506      0.664, 0.075, 0.671   build/dtc_work/dtc_v1
ten diode units and RC on pbias  341     3.770, 3.695, 3.504      0.671, 0.077, 0.675   build/dtc_work/dtc_2
RC on pbias (kept)               979     3.670, 3.540, 3.269      1.237, 0.870, 0.566   build/dtc_work/dtc_final
stacked diode and RC on pbias    382     3.644, 3.585, 3.373      1.318, 0.945, 0.640   build/dtc_work/dtc_v6b
================================ ======= ======================== ===================== =========================

Noise is in ppm rms at slow. The ten diode units (w=1 l=0.5 each) take ten XMb3 units, so the
mirror ratio falls from 40 to 4. The stacked diode is three strings of three w=1 l=0.5 units in
series, with XMb2 and XMb3 at w=16 l=2 and XMs1 narrowed to w=35.5. Its 382 ppm was read with XMs1
at w=40, and it gives 411 ppm at tt with w=35.5.

Ten diode units at 200 uA cut the diode's share as expected, but the step grew by 2.8, 4.4 and
7.2 %. The DC ramp current did not move (0.8131 mA at slow), while the ramp's slope fell from 0.870
to 0.817 V/ns at tt. The committed step therefore includes the switching kick. The rising tail
lifts nbias through XMs1's gate-drain capacitance, and the w=1 diode with xcb (a time constant of
several ns by estimate) holds that lift through the whole ramp, while a diode with ten times the gm
lets nbias return within the ramp. The same slow recovery gave the committed circuit its INL, which
fell from 3.08 to 0.28 ps at tt with the ten units. The stacked diode keeps the unit's shape but not
its current (+14 %), and after XMs1 was narrowed to hold the current at tt, the step still moved by
+3.2 % at fast and the INL grew by about 0.3 ps at every corner. Single long diodes at w=2 l=1 and
w=3 l=1.5 gave only 0.56 and 0.48 mA with XMs1 unchanged (689 to 787 ppm) and were not put on the
bench.

The RC on pbias alone keeps the step and INL to four digits, because no kick lands on pbias. Six
300 um xhigh_po resistors and a 45 x 45 um MIM to vdd sit between XMb2's diode and XMb3's gate. A
one-resistor deck on the corner's models gave 2.54 MOhm a resistor and 4.57 pF at slow, and
2.21 MOhm and 4.08 pF at tt (build/dtc_work/rcheck), so the corner is 2.3 kHz at slow and 2.9 kHz
at tt. With the filter alone the model bench gave 0.929 ps at slow and 0.954 ps at tt
(build/dtc_work/model_slow and model_tt, schematic), and the diode XMb4 then carried 93 % of the
remaining noise.

The ten diode units and the RC together were then taken further, with plants fitted again to their
step. The model bench gave 0.497, 0.466 and 0.438 ps at slow, tt and fast, and the fractional spur
-51.6, -54.7 and -50.5 dBc (build/me/model_slow, model_tt and model_fast, schematic). On the plants
it wrote, the logic bench failed ten cases, all but the listed one on the slow plant: R5 at 31.25
with -2 ps offset and no noise, R8 and R12 at 31.00, where the LMS gain settled 6 % from its ideal
code and the lock dropped (build/me/bist.log, and build/me/bist0.log with the sampler noise at the
bench's 0.5 ps). Why the larger step upsets the LMS at 31.00 on the slow plant was not found in
the time left, so the design keeps the unit diode and the filter alone, and the ten units wait for
that analysis.

The filter alone, with the wider precharge device of the next section, gave a step of 3.684, 3.548
and 3.277 ps, INL of 1.12, 0.90 and 0.65 LSB and a range of 939, 905 and 836 ps at slow, tt and fast
on the DTC bench (build/me/dtc_f3, schematic), within 0.4 % of the committed step, and the model
bench gave the jitter as 0.936, 0.961 and 0.938 ps (build/me/model4_slow, model4_tt and
model4_fast). The loop bench then failed its top_drift row at every corner: the top's frequency
beside vtune moved by 0.230, 0.430 and 0.328 MHz in 100 ns at slow, tt and fast with the reference
running, against 0.182, 0.150 and 0.118 MHz before (build/me/loop4_slow, loop4_tt and loop4_fast).
The filter alone, without the wider precharge device, gave 0.222 MHz at slow, and the committed DTC
0.182 MHz on the same code (build/loop_filter_slow and build/loop_base_slow in the worktrees of
those runs), so the filter causes most of it. How a node that sits behind 13 MOhm and 4 pF moves
the oscillator was not found. The kit's xhigh_po resistor is a behavioural resistor whose value
follows its own voltage, and whether it changes the simulator's steps, which set the oscillator's
frequency in these decks, was not checked. The filter is therefore out again.

This is the third recorded attempt at the ramp source's noise, after the filter on the gate of
the previous section and the ten diode units, and each moved another row. The DTC keeps its unit
diode, and its jitter term over the codes of ratio 31.25 holds the jitter row, while the stretch
row stays pending.

The kit's xhigh_po body is a voltage-dependent resistor, which ngspice's .noise treats as noiseless,
so neither the split nor the model bench counts the filter's thermal noise. With the six resistors
replaced by linear 2.544 MOhm resistors in the split deck, the total rose from 979 to 983 ppm
(0.6 % of the power, 3 % more density at 10 kHz).

Note that pfilt follows vdd through xcf at power-up and then settles through the resistors with a
time constant of about 55 us, so the ramp current reaches its value only some 300 us after the bias
core starts. No bench sees this, because every bench starts from the operating point. Until then
the ramp current is low and the DTC's gain with it, which no run has checked against the LMS. A switch across the resistors on the settle line, as
on the oscillator's filters, would remove the wait and is not built.

Master latch left free in the oscillator fixture
------------------------------------------------

With the drawn divide-by-2's extraction in place, the first Newton pass of the
vco_settle bench's operating point failed at fast, and source stepping then overflowed
the varactor model's cosh() ("-749.644 out of range for cosh" in b.xvco.xvn4.bcg). The
stepping still completed, but ngspice's error line made the bench's three rows fail
(`bash .ci/run` on commit fc88add). The fixture guessed only the slave latch's outputs.
It now guesses the master's as well, at the values of its .ic, and the operating points
of the vco and vco_settle decks converge on the first pass at tt, slow and fast.

Late code at the DTC
--------------------

The code leaves the logic on the falling edge of the reference, and the flow's constraints gave it
2.0 ns before the next rising edge with no derivation. The control_setup bench steps the code at
a swept arrival before the DTC's reference edge and finds the latest arrival that keeps the DTC's
delay within a quarter step of its value after an early change. At slow the committed DTC needed
the code 4.52 ns before the edge for a change from 0 to 255 (build/flow_work/control_setup,
schematic), which the falling-edge handover cannot meet: the flow put the code's arrival 2.47 ns
before the edge at slow, 1.94 ns late (build/flow_work/flow). A change arriving 3.1 ns before the
edge left the delay 30 ps short, because the ramp's precharge device (w=8) charges the full bank
with a time constant of about 0.5 ns. The precharge device is now three times wider, with the
reference buffer's second stage doubled to drive it. The same change needs the code 2.01 ns before
the edge and holds it 1.32 ns after (build/me/control_setup_f3, slow, schematic), and the step moves
by under 0.4 % (build/me/dtc_b3). On the DTC without the reference leg's filter the bench gave the
same 2.01 and 1.32 ns (build/me/control_setup_b3), and the loop bench met every row at slow and tt
(build/me/loop5_slow and loop5_tt). The fractional spur's estimate moved from -44.87 to -44.24 dBc
at slow with the DTC's bow (build/me/model5_slow), which is a small price against a delay error of
tens of ps that the model does not see.

CI run time
-----------

CI aims at 30 minutes and 200 CPU-minutes on 8 cores, measured with ``/usr/bin/time`` around
``bash .ci/run`` on a clean clone with an empty HOME and nothing beside it, so that it also ends
within 120 minutes on a 2-core machine. The CI run of commit acfa776 took 66 minutes and 372
CPU-minutes with ``make loop`` beside it on one core, and the same measurement on commit 35c4600
with nothing beside it took 55 minutes and 337 CPU-minutes. signoff started every corner, sample
and fault at once, which loaded the machine to 12 to 23 runs and slowed each, and the pump_mirror
fault ran the model bench again at three corners with its noise runs.

The pump fault is now planted on the lock_gain bench (about 1 CPU-minute a corner), the noise
decks no longer step at every sweep point at fast, and ``make signoff`` gives signoff three runs
for every four cores, each bench script two ngspice runs and the flow four threads. The CI run
of commit 8ea0d56 then took 32.5 minutes and 228.5 CPU-minutes with nothing beside it, so both
still miss. The three loop benches took 1008, 1331 and 1630 s of CPU at slow, tt and fast, the
model bench 850, 863 and 1026 s, the flow 27 CPU-minutes on four threads, the spur bench's
thirteen runs about 60 s each and lock_gain 51 to 64 s a corner. The block benches, the 30
quadrature samples, the logic bench, the faults, the unit tests and the build make up the other
74 CPU-minutes or so. The loop benches were running 11 minutes in and set the end, and while
they ran beside the flow the machine held a load of about 11. The loop benches' transistor runs
(the oscillator state, the prerun and the two ten-cycle runs, each sized to its figure) are most
of their time, and none of them was cut here.
