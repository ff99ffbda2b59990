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
   XSPICE sequencer for the ratio, 50 steps a cycle, 150 ns and ``.save`` of the used
   nodes bring it to about 3.

Fraction switch racing a divider edge
   At fast, 105 C and 1.71 V the timed switch from 5/8 to 1/2 landed on a divider edge,
   the XSPICE flop went unknown, the ratio pins sat at mid-rail and the divider divided
   by 31. The switch now comes after 11 counted divider edges.

Reference side
--------------

Reset pulse following the corners
   A reset loop of gates alone gave 146 ps at fast and 259 ps at slow. The reset gate now
   pulls down through a current from a small beta-multiplier of its own, which holds
   166 to 227 ps at the three corners. At slow process and -40 C it still gives 294 to
   305 ps, because that pairing is not the one along which the reference cancels
   mobility against resistance.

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

Bias line sag in the whole top
   The first transistor run at tt started 0.49 ns early instead of 100 ps late. In the
   whole top the bias line falls from 0.78 V at the operating point to 0.72 V within
   25 ns, while the oscillator with all eighteen converters holds it at 0.785 V over
   120 ns. The DTC's ramp current falls with it, so its delay at code 240 grows from
   1.50 ns to 2.01 ns. The cause is still open, and the transistor runs' rows stay on
   the pending list.

Operating point of the top at fast
   At fast the top's operating point failed gmin and source stepping and overflowed the
   varactor model in ngspice's default 10 us transient operating point, which ran for
   over 40 minutes. The fallback is now bounded to a 20 ns transient, and a failure
   leaves the transistor runs unmeasured instead of holding the bench.

Presets that never left the co-simulation
   A first wrapper drove the band, trim and balance as constant assignments. d_cosim
   reports only changes, so the analog side saw the bits of the operating point and the
   oscillator ran in band 0. The wrapper now loads the presets as the registers' reset
   values, which change on the reset edge.
