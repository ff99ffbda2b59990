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

Every figure below is from a schematic simulation: the hand-written transistor
netlists with junction areas and estimated wire loads, in ngspice 45 on the SKY130
models, or from the model fitted to those benches. Nothing comes from an extracted
layout yet. Unless a row says otherwise, the figures come from one `bash .ci/run` with
an empty HOME on a clean clone of commit c97de6b (`signoff run signoff/lobbyclock.toml`,
8 cores). That run ended SIGNOFF OPEN, with every failing item on the pending list, in
30 minutes and 186 CPU-minutes. The pump_mirror fault moved the bandwidth to 0.87 to
1.22 MHz and the dtc_msb fault cut the DTC range to 417 to 472 ps, so both were caught.
The lms_sign fault had not been judged in that run, because the logic bench still counted its listed miss as a failure.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band edge (GHz) | at most 3.00 | 2.774 | 2.639 | 2.907 | `vco`, schematic |
| Highest band edge (GHz) | at least 3.15 | 3.389 | 3.266 | 3.486 | `vco`, schematic |
| Band overlap (%) | at least 20 | 63.7 | 53.7 | 64.1 | `vco`, schematic |
| Temperature reserve (mV, own row) | at least 50 | 258.3 | 189.9 | 259.6 | `vco_drift`, schematic |
| Drift at held vtune in 100 ns (MHz, own row) | at most 0.2 | 0.084 | 0.090 | 0.112 | `vco_settle`, schematic |
| 1 mV held on the bias line, move in 100 ns (MHz, own row) | at most 0.05 | 0.015 | 0.016 | 0.011 | `vco_settle`, schematic |
| Share of a vtune step within 5 ns (own row) | at least 0.9 | 0.911 | 0.946 | 0.917 | `vco_settle`, schematic |
| Top's drift with the reference running, any 100 ns (MHz, own row) | at most 0.2 | 0.107 | 0.136 | 0.097 | `loop` transistor runs, schematic |
| Loop bandwidth (MHz), every lock target and count reading | 1.5 to 2.5 | 1.58 to 1.77 | 1.66 to 2.25 | 1.60 to 2.24 | `model`, model fitted to schematic |
| Phase margin (deg) | at least 50 | 57.6 to 57.8 | 57.6 to 59.0 | 54.3 to 56.3 | `model`, model fitted to schematic |
| Icp trim end stops (own row) | 0 | 0 | 0 | 0 | `model`, model fitted to schematic |
| Icp x R against design (%, own row) | within 5 | +0.34 | +0.06 | +1.61 | `model`, schematic |
| Fit against the committed plant (%, own row) | at most 5 | 0 | 0 | 0 | `model`, schematic |
| DTC range (ps) | at least 700 | 903 | 936 | 834 | `dtc`, schematic |
| Detector reset pulse (ps, own row) | 150 to 250 | 191.5 to 192.3 | 238.7 to 240.2 | 164.8 to 165.2 | `pfd`, schematic |
| Sampler offset (ps, own row) | within 2 | +1.27 | +0.42 | +1.02 | `bbpd`, schematic |
| Pump up against down over the window (%, own row) | within 2 | -0.64 to +0.88 | -0.95 to +0.81 | -0.48 to +1.13 | `pump`, schematic |
| Pump balance reach either way from code 32 (ps, own row) | at least 15 | 29.19 | 28.70 | 29.99 | `pump`, schematic |
| Pump balance step (ps, own row) | at most 1 | 0.942 | 0.926 | 0.968 | `pump`, schematic |
| Pump gain between the signs (%, own row) | within 5 | -1.44 to +1.19 | -1.06 to +0.87 | -4.64 to +1.61 | `pump`, schematic |
| Phase error in lock (ps) | at most 100 | 18.2 | 8.4 | 31.0 | `loop` settling run, schematic with behavioural oscillator and dividers |
| Phase error, whole loop on transistors, last 20 of 100 cycles (ps) | at most 100 | 15.7 | | | `make loop` on commit bedef63, schematic |
| Divider periods off the selected modulus | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Sampler decisions against the measured error | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Pump charge against the error, every cycle | 1 | 1 | 1 | 1 | `loop` transistor runs, schematic |
| Transistor cycles against the model (%) | at most 20 | 2.3 | 10.9 | 6.9 | `loop` transistor runs and model |
| Power in lock (mW) | at most 90 | 28.7 | 24.0 | 35.0 | `loop` first transistor run, schematic |
| Counter over 1024 cycles | 1023 to 1025 | 1024 | | | `logic`, RTL |
| Loss of lock after a 1 % step (cycles) | at most 64 | 61 | | | `logic`, RTL |
| Dead reference flagged (cycles) | at most 64 | 8 | | | `logic`, RTL |
| Logic bench failures | 0 | 0, and one listed miss of 2 checks | | | `make bist` on the commit that listed the miss, RTL around the real-number plant of each corner |
| Unknown outputs after reset | 0 | 0 | | | `logic`, RTL in Icarus |

The logic bench has one listed miss, which it prints and counts apart from its failures
(`listed_failures`), and a listed case that passes counts as a failure so that the list
follows the plants. R4's level-sampler case at ratio 31.4375 lets the plant's divider
stop 20 MHz above the target, and on the tt plant that the model bench wrote for this
design the search never reaches that frequency, so the case no longer tests the
watchdog. The same case at a ratio between bands 4 and 2, which the search must cross,
passes on all three plants.

![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient of the whole loop](doc/plots/lock_transient.png)

The tuning curves come from the `vco` bench at tt, and the lock transient from
`make loop CORNER=tt` on commit bedef63 (`doc/plots/lock_transient.py --whole` on its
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
from the precharge, the `vco_settle` bench reads a frequency move of at most 0.084,
0.090 and 0.112 MHz in any 100 ns from 200 ns after the start at tt, slow and fast. A
1 mV step held on the bias core's shared gate line moves it by at most 0.016 MHz in
100 ns, and a held 20 mV vtune step arrives 0.91 to 0.95 of the way within 5 ns, so
the gate network's corner lies above about 20 MHz. The same bench gives the
frequency's sensitivity to the tail current, about -0.52 MHz per % at tt, and the noise
densities at the tail's gate and at vgate for the noise budget.

In the top, with the reference running, the frequency beside vtune moves by at most
0.107, 0.136 and 0.097 MHz over any 100 ns from the prerun's release to the end of the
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
round put the top within 0.36, 0.28 and 0.51 MHz of the target at tt, slow and fast.
The first run took the error from 111.9, 122.3 and 105.9 ps to 61.1, 68.0 and 70.0 ps in
ten cycles. The divider counted every period right, the sampler's decisions matched
the measured error, and the pump's charge opposed the error in every judged cycle.
The power figure is the whole top with its four lane drivers over the first run.

The model from the same state follows the transistor cycles within 2.3, 10.9 and 6.9 %
of its correction at tt, slow and fast. The fourth attempt at this row had read 59.3 %
at fast, because the model's starting frequency came from the MMD clock, whose periods
alternate by about 5 ps, and the preset left the top 1.4 MHz off the target. The
frequency is now read from the tank, and the preset lands in one round.

### Whole loop on transistors

`make loop CORNER=tt` runs every block on transistors (schematic) with the logic in
co-simulation, from a 200 ps error over 100 reference cycles at 31.25
(`benches/whole_loop.toml`). On commit bedef63 the error crossed zero after 24 cycles,
undershot to -34.8 ps and settled slowly through the filter's zero, and the last 20
cycles lay within 15.7 ps with every divider period right. The run took 65 minutes and
65 CPU-minutes at tt, of which the 100-cycle transient took 59. An earlier run on commit
69e4742, with the five-bit balance and three preset rounds, ended within 22.4 ps.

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

### Run time

The CI run of commit c97de6b took 30 minutes on 8 cores and 186 CPU-minutes
(`/usr/bin/time` around `bash .ci/run`). The three loop benches took 24, 19 and 30
CPU-minutes (19, 15 and 22 minutes) at tt, slow and fast, and the model bench 11, 10
and 13 CPU-minutes, measured with every bench running side by side. The model bench
runs twice a corner, as the model bench itself and in the pump_mirror fault. Its
oscillator decks run at a 15 ps step and correct each reading for the trapezoidal
rule's known lowering, which agreed with a 6 ps run within 0.2 MHz on band 2 at tt.
The loop bench takes its bands from the committed plant and lands its preset in one
round, which cut it from 56 to 78 CPU-minutes a corner before.

## Getting started

You need the tools of this machine image: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, the SKY130 PDK in `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`. `bash .ci/run` installs the Debian and Python packages that the project
uses and then runs the tests.

    make loop CORNER=tt      # whole loop at 31.25 on transistors, ngspice
    make test                # unit tests, logic checks, signoff run, open items

`signoff` is the sign-off tool this project needs. It runs the benches named in
`signoff/lobbyclock.toml` at the locked corners and holds each figure to the limits in
`signoff/lobbyclock.limits.toml`. The last line it prints is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list in `signoff/pending`, which `make test` prints.

| Target | What it does |
|---|---|
| `make loop CORNER=tt` | The whole loop on transistors from a 200 ps error (`benches/whole_loop.toml`), about an hour at tt |
| `make test` | Unit tests, the logic's quick check, `signoff run` on every configuration, the open items |
| `make corners` | `signoff run` at tt, slow and fast, then the block benches at the crossings |
| `make model CORNER=tt` | Block fits, loop equations over the lock targets and the real-number loop at one corner |
| `make bist` | The logic bench around the real-number plant, with the reset test |
| `make osc-review CORNER=tt` | The oscillator's 2 us run at held vtune and its held vtune step, outside CI |
| `make budget` | The noise budget's known-answer cases; it fails until device noise is simulated |
| `make plots` | Tuning curves and lock transient from the last runs |

Each bench also runs on its own while you work, for example
`signoff sim signoff/lobbyclock.toml vco --corner slow`.

| Bench | What it runs |
|---|---|
| `vco` | Eight bands at vtune 0.4 V and vdd - 0.4 V, loaded by the divide-by-2, counting its edges |
| `vco_drift` | Band chosen at one temperature extreme, lock voltage at the other, both ways |
| `vco_settle` | Frequency at held vtune from the precharge, a held 1 mV step on the bias line, a held 20 mV vtune step |
| `dtc` | DTC delay over its codes, loaded by the detector and sampler |
| `mmd` | Multi-modulus divider fed the 5/8 and 1/2 ratio sequences at 1.75 GHz |
| `pfd`, `bbpd` | Detector reset pulse, sampler offset and hold timing, driven as in the top |
| `pump` | Currents over the window, the balance trim's 64 codes, charge against error for both signs |
| `behavioural` | The loop on behavioural blocks around the logic in d_cosim |
| `model` | Block fits, loop equations at each lock target, Icp trim, real-number loop |
| `loop` | The lock point's fits, then the settling run and the two ten-cycle transistor runs |
| `logic` | The self-checking logic bench and the reset test, in Icarus |

The benches `div2` and `lane` and the crossings of the specification's ranges are in
`benches/crossings.toml`, which `make corners` runs outside CI, and the results are in
`doc/crossings.rst`.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | One block a file, and the levels `mmd`, `lane_driver` and `lobbyclock` |
| `rtl/`, `tb/` | Logic, its file list, and its testbenches |
| `model/` | Real-number models, loop equations, cycle predictor, noise budget, block fits |
| `benches/` | ngspice decks, the loop bench script, the co-simulation wrapper and measurements |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures and plots |
| `tests/` | Unit tests, `cases/`, `fixtures/` and the planted faults in `faults/` |
