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

Reference side
--------------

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
