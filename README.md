# lobbyclock

lobbyclock is a fractional-N clock IP for a SKY130 1.8 V quad-lane serial receiver.
A 100 MHz reference sets an LC oscillator at 3.00 to 3.15 GHz, and a CML divide-by-2
gives four quadrature phases at 1.50 to 1.575 GHz for quarter-rate samplers at 6.0 to
6.3 Gb/s. The feedback divider swings between 15 and 16 under a first-order modulator
(MASH-1). A digital-to-time converter (DTC) on the reference path cancels the
modulator's quantization error, so the detector sees a clean phase even at fractional
ratios such as 31.25 for 6.25 Gb/s. A sign-LMS loop calibrates the DTC's gain from a
bang-bang sampler at the detector.

```
 ref 100 MHz                                        lane 0..3 (x4 phases each)
  |                                                  ^
  v                                                  |
 [DTC 8b] --ref_dly--> [PFD] --up/dn--> [CP] --> vtune --> [VCO LC] --> [div2 CML] --I,Q--> [lane drivers]
    ^                    ^      |         ^       [LF]        ^ bank       |
    | dtc code           |    [BBPD]      | icp, bal, force   | 3b         | I
    |                    |      |         |                   |            v
 [logic: sequencer, bank search, MASH-1, DTC LMS, offset loop, counter, lock monitor, registers]
                         |                                                 |
                         +-- div <-- [MMD 8..31, TSPC] <-- [cml2cmos] <----+
```

## Results

The analog blocks are hand-written transistor netlists with junction areas, simulated in
ngspice 45 on the SKY130 models. The divide-by-2 is drawn, and every bench that holds it
simulates its extraction (capacitance only). The other blocks carry estimated wire loads.
The kit's standard cells (the MMD's gates, capture flops and output buffer, the reference
buffer and the benches' drivers) are simulated from their own extracted layouts, with
their junction and wiring capacitance.
Rows marked model come from the real-number model fitted to those benches at the same
corner, and the jitter is an estimate from simulated sensitivities and device noise.
Unless a row says otherwise, the figures come from one `bash .ci/run` with an empty HOME
on a clean clone of commit 8ea0d56 on 8 cores (`make test`, which runs `signoff run` on
both configurations). That run ended SIGNOFF PASS for both `signoff/div2.toml` and
`signoff/lobbyclock.toml`, with 48 of 48 rows and 3 of 3 faults passed, in 32.5 minutes
and 228.5 CPU-minutes. All four planted faults were caught. The pump_mirror fault moved
the lock_gain bench's bandwidth to 0.87 to 0.95 MHz, the dtc_msb fault cut the DTC range
to 418 to 473 ps, the lms_sign fault gave 56 logic bench failures, and LVS caught the
div2_load_contact fault.

The CI run of commit db5ce0d is the first with the kit's standard cells simulated from their
extracted layouts and the MMD's own TSPC retiming flop. Its mmd bench, clocked through the
divide-by-2 and its converter, counted no period off the ratio at any corner. It moved three
of the project's own rows past their limits, which stand in `signoff/pending`: the sampler
offset to -2.678 ps at slow (-0.798 at tt, -1.040 at fast), the top's drift to 0.222 MHz at
slow (0.133 at tt, 0.150 at fast), and the model's distance from the committed plants to
106.6, 74.8 and 57.8 % at slow, tt and fast, most in the sampler offset. The datasheet gives
every figure of that run. The table below is still the run of commit 8ea0d56.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band edge (GHz) | at most 3.00 | 2.773 | 2.640 | 2.905 | `vco`, schematic, divide-by-2 extracted |
| Highest band edge (GHz) | at least 3.15 | 3.389 | 3.267 | 3.482 | `vco`, schematic, divide-by-2 extracted |
| Band overlap (%) | at least 20 | 63.7 | 53.6 | 64.1 | `vco`, schematic, divide-by-2 extracted |
| Temperature reserve (mV, own row) | at least 50 | 253.7 | 191.4 | 259.7 | `vco_drift`, schematic, divide-by-2 extracted |
| Loop bandwidth (MHz), every lock target and count reading | 1.5 to 2.5 | 1.578 to 1.788 | 1.676 to 2.354 | 1.583 to 2.248 | `model`, model fitted to transistor benches |
| Phase margin (deg) | at least 50 | 57.6 to 57.8 | 57.1 to 58.9 | 54.2 to 56.3 | `model`, model fitted to transistor benches |
| Bandwidth at the 3.125 GHz lock point (MHz, own row) | 1.5 to 2.5 | 1.755 | 1.641 | 1.582 | `lock_gain`, loop equations on the pump, detector and lock point fits |
| Phase margin at the 3.125 GHz lock point (deg, own row) | at least 50 | 57.64 | 58.98 | 54.53 | `lock_gain`, as above |
| Random jitter, 10 kHz to 50 MHz (ps, estimate) | at most 1.5 at slow (1.2 stretch) | 1.256 | 1.240 | 1.219 | `model`, estimate from .noise and the impulse sensitivity |
| Reference spur at a quadrature output (dBc) | at most -42 | -90.3 | -93.0 | -84 | `spur`, schematic with a behavioural oscillator of the measured gain |
| Reference spur, 10 mismatch samples (dBc) | at most -42 | -104.0 to -83.3 |  |  | `spur`, as above |
| Fractional spur after LMS (dBc, stretch) | at most -45 | -44.55 | -44.24 | -46.02 | `model` |
| DTC range (ps) | at least 700 | 904.8 | 939.3 | 835.6 | `dtc`, schematic |
| Quadrature error at the divide-by-2's outputs (deg) | at most 2 | 0.15 | 0.16 | 0.147 | `quadrature`, divide-by-2 extracted |
| Quadrature error at the divide-by-2's outputs, 30 mismatch samples (deg) | at most 2 | 0.0808 to 0.69 |  |  | `quadrature`, divide-by-2 extracted |
| Phase error in lock (ps) | at most 100 | 18.8 | 10.5 | 30.0 | `loop` settling run, schematic with behavioural oscillator and dividers |
| Phase error, whole loop on transistors, last 20 of 100 cycles (ps) | at most 100 | 18.6 | | | `make loop` on commit acfa776, divide-by-2 extracted, before the DTC's precharge device was widened |
| Divider periods off the selected modulus | 0 | 0 | 0 | 0 | `loop` transistor runs, divide-by-2 extracted |
| Sampler decisions against the measured error | 0 | 0 | 0 | 0 | `loop` transistor runs |
| Pump charge against the error, every cycle | 1 | 1 | 1 | 1 | `loop` transistor runs |
| Transistor cycles against the model (%) | at most 20 | 11.9 | 14.6 | 10.3 | `loop` transistor runs and model |
| Power in lock (mW) | at most 90 | 28.7 |  |  | `loop` first transistor run |
| Top's drift with the reference running, any 100 ns (MHz, own row) | at most 0.2 | 0.166 | 0.159 | 0.095 | `loop` transistor runs |
| Counter over 1024 cycles | 1023 to 1025 | 1024 |  |  | `logic`, RTL |
| Loss of lock after a 1 % step (cycles) | at most 64 | 61 |  |  | `logic`, RTL |
| Dead reference flagged (cycles) | at most 64 | 8 |  |  | `logic`, RTL |
| Logic bench failures (one listed miss apart) | 0 | 0 |  |  | `logic`, RTL around the plant of each corner |
| Unknown outputs after reset | 0 | 0 |  |  | `logic`, RTL in Icarus |
| Worst setup slack, slow and fast (ns) | at least 0 | 0.267 |  |  | `flow`, routed by the stock flow |
| Worst hold slack, slow and fast (ns) | at least 0 | 0.162 |  |  | `flow`, routed by the stock flow |
| Routing and antenna violations | 0 | 0 |  |  | `flow`, routed by the stock flow |
| Icp trim end stops (own row) | 0 | 0 | 0 | 0 | `model` |
| Icp x R against design (%, own row) | within 5 | 0.341 | 0.0563 | 1.608 | `model`, schematic |
| Fit against the committed plant (%, own row) | at most 5 | 2.698 | 3.826 | 1.313 | `model` |
| Detector reset pulse (ps, own row) | 150 to 250 | 191.5 to 192.3 | 238.7 to 240.2 | 164.8 to 165.2 | `pfd`, schematic |
| Sampler offset (ps, own row) | within 2 | 1.201 | 0.308 | 1.007 | `bbpd`, schematic |
| Pump up against down over the window (%, own row) | within 2 | -0.641 to 0.883 | -0.954 to 0.812 | -0.478 to 1.129 | `pump`, schematic |
| Pump balance reach from code 32 (ps, own row) | at least 15 | 29.2 to 30.1 | 28.7 to 29.6 | 30.0 to 30.9 | `pump`, schematic |
| Pump balance step (ps, own row) | at most 1 | 0.919 to 0.942 | 0.905 to 0.926 | 0.944 to 0.968 | `pump`, schematic |
| Pump gain between the signs (%, own row) | within 5 | -1.438 to 1.187 | -1.059 to 0.873 | -4.644 to 1.610 | `pump`, schematic |
| Drift at held vtune in 100 ns (MHz, own row) | at most 0.2 | 0.0999 | 0.087 | 0.0874 | `vco_settle`, schematic, divide-by-2 extracted |
| 1 mV held on the bias line, move in 100 ns (MHz, own row) | at most 0.05 | 0.0216 | 0.0128 | 0.0173 | `vco_settle`, as above |
| Share of a vtune step within 5 ns (own row) | at least 0.9 | 0.91 | 0.943 | 0.92 | `vco_settle`, as above |

Every row of the specification is met. The jitter and the fractional spur miss their
stretch rows, as the pending list says. The logic bench has one
listed miss, which it prints and counts apart from its failures (`listed_failures`),
and a listed case that passes counts as a failure so that the list follows the plants.
R4's level-sampler case at ratio 31.4375 lets the plant's divider stop 20 MHz above the
target, and on the tt plant that the model bench wrote for this design the search never
reaches that frequency, so the case no longer tests the watchdog. The same case at a
ratio between bands 4 and 2, which the search must cross, passes on all three plants.

![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient of the whole loop](doc/plots/lock_transient.png)

The tuning curves come from the `vco` bench at tt, and the lock transient from
`make loop CORNER=tt` on commit acfa776 (`doc/plots/lock_transient.py --whole` on its
`whole.csv`). `make plots` draws the tuning curves and the settling run's transient
again from the last runs.

### Oscillator bias and tuning path

The oscillator's slow bias nodes no longer move its frequency once the search has
started. The tail's gate sits behind about 114 kOhm and 49 pF (a corner near 30 kHz)
from a local diode on a bias leg of its own, and the varactor gates are driven through
about 1.7 kOhm from a unity-gain NMOS-input amplifier on a VBE plus I x R reference,
also from a leg of its own and filtered at about 7 kHz. Both filters are precharged
through switches across their resistors while the logic's `settle` output is
asserted, from reset until the bank search starts. With vtune held at 0.80 V in band 2
from the precharge, the `vco_settle` bench reads a frequency move of at most 0.100,
0.087 and 0.087 MHz in any 100 ns from 200 ns after the start at tt, slow and fast. A
1 mV step held on the bias core's shared gate line moves it by at most 0.022 MHz in
100 ns, and a held 20 mV vtune step arrives 0.91 to 0.94 of the way within 5 ns, so
the gate network's corner lies above about 20 MHz. The same bench gives the
frequency's sensitivity to the tail current, about -0.53 MHz per % at tt, and the noise
densities at the tail's gate and at vgate for the noise budget.

In the top, with the reference running, the frequency beside vtune moves by at most
0.150, 0.182 and 0.118 MHz over any 100 ns from the prerun's release to the end of the
two ten-cycle runs (about 110 ns). The two runs restart from one state, so their
difference gives the tank's slope against vtune and their mean gives the drift.

### Transistor runs

The loop bench takes the bands from the committed plant of its corner
(`tests/cases/plant_CORNER.txt`, which the model bench writes and holds to within 5 %
of its own fit), and measures the pump, detector, DTC and the lock point's oscillator
again. The two ten-cycle transistor runs restart from a prerun just after a divider
edge and carry every node voltage and inductor current over. The prerun starts from the
top's operating point with the oscillator, its divide-by-2 and the bias taken from a
200 ns run of their own, with `settle` asserted for the first 100 ns. It reads the top's
own frequency while it holds vtune and moves vtune by the slope it reads, so one preset
round put the top within 0.31, 0.23 and 0.66 MHz of the target at tt, slow and fast.
The first run took the error from 115.5, 124.1 and 109.0 ps to 63.5, 65.9 and 73.9 ps in
ten cycles. The divider counted every period right, the sampler's decisions matched
the measured error, and the pump's charge opposed the error in every judged cycle.
The power figure is the whole top with its four lane drivers over the first run.

The model from the same state follows the transistor cycles within 2.4, 15.9 and 13.1 %
of its correction at tt, slow and fast. The model's starting frequency is read from the
tank, because the MMD clock's periods alternate by about 5 ps.

### Whole loop on transistors

`make loop CORNER=tt` runs every block on transistors, the divide-by-2 from its
extraction, with the logic in co-simulation, from a 200 ps error over 100 reference
cycles at 31.25 (`benches/whole_loop.toml`). On commit acfa776 the error crossed zero
after 25 cycles, undershot to -38.1 ps and settled slowly through the filter's zero, and
the last 20 cycles lay within 18.6 ps with every divider period right. The run took 116
minutes and 81 CPU-minutes at tt, beside the whole CI run. An earlier run on commit
bedef63, on the schematic with estimated wire loads, ended within 15.7 ps.

### Divide-by-2 layout

`make div2-layout` draws the divide-by-2 into `build/div2.gds` (`layout/div2.py`, with
`$PYTHON_EXE`), and `make build` draws it before every sign-off run. The slave latch
mirrors the master, each pair is interleaved with shorted dummies at the row ends, and
the tails and the bias filter sit between the latches. `signoff run signoff/div2.toml`
signs the block off alone: no DRC errors, an LVS match, 92.2 x 32.4 um (2988 um2) and
460 fF of wiring from the extraction, and quadrature_drawn at 0.150, 0.160 and 0.148 deg
at tt, slow and fast (runs in build/quadrature_s6 on the commit that added the
configuration, extracted layout). The div2_load_contact fault leaves out the via stack
of one load in each latch, and LVS catches it.

Every bench of `signoff/lobbyclock.toml` that holds the divide-by-2 now simulates its
extraction in place of the schematic's estimated wire loads. Against the schematic with
those estimates, on the same oscillator at tt, the extraction moved the lowest band edge
by -11 MHz (2.7736 to 2.7627 GHz) and the highest by -19 MHz (3.3894 to 3.3701 GHz), and
the quadrature bench's error rose from 0.004 to 0.150 deg. The divider still halved
cleanly at every point of a sweep up to 10 GHz in at tt and 8 GHz at slow, so its highest
toggle frequency lies above the sweep. The lower bands put the slow corner's lock points
near 1.0 V, where the local gain is half its value at mid-window, and the model bench read
1.29 MHz of bandwidth there. The tank's fixed capacitor was therefore cut by the
extraction's 17 fF (20.65 to 20.45 um a side), which brought the bandwidth back to 1.68 to
2.35 MHz at slow and the fitted plants within 1.3 % of the committed ones (model bench at
tt, slow and fast, extracted divide-by-2).

![Divide-by-2 layout](doc/plots/div2_layout.png)

### Logic through the stock flow

`flow/run_flow.py`, the `flow` bench, takes the logic through the kit's stock OpenROAD
flow on sky130hd, routed, and times it at slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) with a 5 % derate. clk_ref runs at 10 ns and clk_div at 8.88 ns, the divider's
shortest period. In the CI run the worst setup slack was +0.267 ns and the worst hold
slack +0.162 ns, with no routing or antenna violation, on 5601 cells and 1742 taps
(65739 um2, 50.8 % of the core). The flow took 13 minutes and 27 CPU-minutes on four
threads. Setup closed once the ratio to the divider was registered a
cycle early from the modulator's next carry, the counter's subtraction was split over
two cycles, and the handover flops that reset to 1 were rebuilt as flops that reset to
0 with an inverter after them. The ratio outputs are constrained against the divider's
own capture flop (0.53 ns of setup at slow, 0.08 ns of hold at fast). The code and
balance leave on the falling edge of clk_ref, and their output delays come from the
`control_setup` bench (`make control-setup`, outside CI). At slow the DTC needs a code
2.01 ns before its reference edge to land within a quarter step, and holds it 1.32 ns
after, and the pump's balance needs 0.54 ns.

### Spurs

The `spur` bench measures the oscillator's gain at the lock point of the band in use,
then closes the detector, pump and filter on transistors through a behavioural
oscillator of that gain, at ratio 30 with the DTC idle and the balance at the code that
cancels the pump's charge at zero error. The vtune ripple's 100 MHz tone over ten cycles
in lock, taken as narrow-band FM and less 6.02 dB for the divide-by-2, gives the
reference spur at a quadrature output: -90.3, -93.0 and -84.0 dBc at tt, slow and fast,
and at worst -83.3 dBc over ten mismatch samples at tt (schematic, divide-by-2
extracted in the gain run). The model bench estimates the worst fractional spur after
the LMS converges from the modulator's residue, the DTC's fitted step and bow, and the
loop's response. It reads -44.55, -44.24 and -46.02 dBc at tt, slow and fast, worst at
ratio 30.01 where the DTC's bow becomes an in-band sawtooth, so the stretch row misses
at slow and tt.

### Random jitter (estimate)

The jitter figure is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. The
model bench kicks the oscillator 20 times with 4 fC at different phases in one
transient and reads the impulse sensitivity from the phase each kick leaves against a
twin run with no kicks (Gamma_rms 0.75 at slow). `.noise` at bias points of the cycle
gives each block's sources, and the budget passes each through the loop's low-pass or
high-pass and adds them in power. At slow, 10 kHz to 50 MHz at a quadrature output and
ratio 31.25, the model bench in the CI run gave:

| Source | Path | Jitter (fs) |
|---|---|---|
| Reference buffer | low-pass | 25.3 |
| Pump | low-pass | 198.2 |
| Filter resistor | low-pass | 158.0 |
| DTC over the codes of ratio 31.25 | low-pass | 1175.5 |
| Oscillator, impulse sensitivity | high-pass | 87.6 |
| Tail gate | high-pass | 79.1 |
| vgate amplifier | high-pass | 273.8 |
| Divide-by-2 | high-pass | 12.7 |
| MMD converter | low-pass | 25.1 |
| Lane driver | added at the output | 34.5 |
| Total | | 1240 |

The DTC's ramp current dominates. Its term is taken over the codes that the logic drives
at ratio 31.25 on the corner's fitted gain (254, 145, 210, 101, 167, 232, 123 and 188 at slow). The current's noise is slow,
so the mean ramp time over those codes carries it in band (1175 fs), and the
sequence's other components move it to lines at multiples of 12.5 MHz, which the loop's
low-pass attenuates (42 fs). The row takes that term, because it is the timing noise
the DTC adds at that ratio. A ramp held at code 255, which ratio 31.25 never drives, is
printed as a bound (1514 fs). The ramp source mirrors a unit diode 40 times, and
the diode's flicker noise sets most of the term. Three changes that cut it each moved
another row (see Design failures, "Filtered reference leg of the DTC"), so the stretch row
of 1.2 ps stays open. `make budget` prints the same table for every corner from the last
`make test` run's noise records.

![Phase noise by source at slow](doc/plots/phase_noise.png)

### Run time

The CI run of commit 8ea0d56 took 32.5 minutes on 8 cores and 228.5 CPU-minutes
(`/usr/bin/time` around `bash .ci/run` with an empty HOME and nothing beside it). The CI
run of commit db5ce0d, measured the same way, took 95.2 minutes and 645.5 CPU-minutes; its
mmd bench takes about 25 of them, and where the rest of the rise comes from was not found. CI aims
at 30 minutes and 200 CPU-minutes, so that it also ends within 120 minutes on a 2-core
machine, and the figure stands in the pending list. `make signoff` gives signoff three
runs for every four cores, each bench script two ngspice runs and the flow four threads
(one of each below six cores). The three loop benches took 17, 22 and 27 CPU-minutes at
slow, tt and fast, the model bench 14, 14 and 17, the flow 27 on four threads, and the
spur bench's thirteen runs about one each. The loop benches set the end of the run.

## Getting started

You need the tools of this machine image: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, the SKY130 PDK in `$PDK_ROOT`, the stock OpenROAD flow in `$FLOW_HOME` with
yosys and openroad, `signoff`, and in `$PYTHON_EXE` a Python with the klayout module.
Two commands set up a clone:

    bash .ci/run                 # install the Debian and Python packages, build, run make test
    . build/venv/bin/activate    # the Python with NumPy, pytest and Matplotlib that .ci/run made

`signoff` is the sign-off tool this project needs. It runs the benches named in
`signoff/lobbyclock.toml` at the locked corners and holds each figure to the limits in
`signoff/lobbyclock.limits.toml`, and `signoff/div2.toml` signs the drawn divide-by-2
off alone. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list in
`signoff/pending`, which `make test` prints.

| Target | What it does |
|---|---|
| `make build` | The logic's co-simulation image and the drawn divide-by-2 (`build/div2.gds`) |
| `make test` | Unit tests, the logic's quick check, `signoff run` on every configuration, the open items |
| `make loop CORNER=tt` | The whole loop on transistors from a 200 ps error (`benches/whole_loop.toml`), about an hour at tt |
| `make corners` | `signoff run` at tt, slow and fast, then the block benches at the crossings |
| `make model CORNER=tt` | Block fits, loop equations over the lock targets, real-number loop and noise estimate at one corner |
| `make bist` | The logic bench around the real-number plant, with the reset test |
| `make budget` | The jitter estimate by source for each corner, from the last `make test` run's noise record, else the newest of `make model` |
| `make div2-layout` | Draws the divide-by-2 into `build/div2.gds` with `$PYTHON_EXE` |
| `make datasheet` | `doc/datasheet.md` from the last sign-off report of every configuration; it fails while a report or a listed plot is missing |
| `make osc-review CORNER=tt` | The oscillator's 2 us run at held vtune and its held vtune step, outside CI |
| `make control-setup` | The code's and balance's latest arrival before the reference edge against the DTC and the pump, outside CI |
| `make plots` | Tuning curves, lock transient and phase noise from the last runs |

Each bench also runs on its own while you work, for example
`signoff sim signoff/lobbyclock.toml vco --corner slow`.

| Bench | What it runs |
|---|---|
| `vco` | Eight bands at vtune 0.4 V and vdd - 0.4 V, loaded by the divide-by-2, counting its edges |
| `vco_drift` | Band chosen at one temperature extreme, lock voltage at the other, both ways |
| `vco_settle` | Frequency at held vtune from the precharge, a held 1 mV step on the bias line, a held 20 mV vtune step |
| `dtc` | DTC delay over its codes, loaded by the detector and sampler |
| `mmd` | Multi-modulus divider at 1.75 GHz through the extracted divide-by-2 and its converter: ratio 15 held, then the 5/8 and 1/2 ratio sequences |
| `pfd`, `bbpd` | Detector reset pulse, sampler offset and hold timing, driven as in the top |
| `pump` | Currents over the window, the balance trim's 64 codes, charge against error for both signs |
| `quadrature` | The extracted divide-by-2 driven at 3.15 GHz through the tank, loaded by its converters and lanes |
| `spur` | Oscillator gain run, then detector, pump and filter closed through a behavioural oscillator of that gain |
| `behavioural` | The loop on behavioural blocks around the logic in d_cosim |
| `model` | Block fits, loop equations at each lock target, Icp trim, real-number loop, fractional spur, noise estimate |
| `lock_gain` | Pump, detector and the 3.125 GHz lock point's oscillator fits, and the loop's bandwidth and phase margin there |
| `loop` | The lock point's fits, then the settling run and the two ten-cycle transistor runs |
| `logic` | The self-checking logic bench and the reset test, in Icarus |
| `flow` | The logic through the stock OpenROAD flow on sky130hd, routed, timed at slow and fast |

The benches `div2` and `lane` and the crossings of the specification's ranges are in
`benches/crossings.toml`, which `make corners` runs outside CI, and the results are in
`doc/crossings.rst`.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | One block a file, and the levels `mmd`, `lane_driver` and `lobbyclock` |
| `rtl/`, `tb/` | Logic, its file list, and its testbenches |
| `model/` | Real-number models, loop equations, cycle predictor, noise budget, spurs, block fits |
| `benches/` | ngspice decks, the loop and spur bench scripts, the co-simulation wrapper and measurements |
| `layout/` | The divide-by-2 drawing script and its plot |
| `flow/` | The stock flow's configuration and constraints for the logic, and its script |
| `signoff/` | Configurations, the locked limits and the pending list |
| `doc/` | Datasheet and its generator, design review table, design failures and plots |
| `tests/` | Unit tests, `cases/`, `fixtures/` and the planted faults in `faults/` |
