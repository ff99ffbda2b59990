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
layout yet. Each row names its bench. The figures come from one `bash .ci/run` on a
clean clone of commit 05de1c0 (`signoff run signoff/lobbyclock.toml`), which was stopped
once its loop benches had run, so it has no verdict and its faults did not run. Its
loop bench stopped at fast before the transistor runs, because the preset missed the
target by 7.1 MHz after one move, which the presets' third round now handles. The transistor-run rows at fast therefore come from runs of the
loop bench outside CI with the same start on the earlier fit (the runs of the second and
third attempts in the design failures' note on the model row), and the power at fast is
not measured for this version.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band edge (GHz) | at most 3.00 | 2.764 | 2.639 | 2.895 | `vco`, schematic |
| Highest band edge (GHz) | at least 3.15 | 3.380 | 3.259 | 3.479 | `vco`, schematic |
| Band overlap (%) | at least 20 | 63.1 | 51.7 | 63.9 | `vco`, schematic |
| Temperature reserve (mV, own row) | at least 50 | 245.8 | 230.5 | 244.2 | `vco_drift`, schematic |
| Loop bandwidth (MHz), six lock targets | 1.5 to 2.5 | 1.77 to 2.01 | 1.57 to 1.92 | 1.66 to 2.13 | `model`, model fitted to schematic |
| Phase margin (deg) | at least 50 | 57.6 to 57.8 | 58.0 to 59.0 | 54.8 to 56.1 | `model`, model fitted to schematic |
| Icp trim codes at the six targets | no end stop | 3 at every target | 2 to 6 | 3 to 5 | `model`, model fitted to schematic |
| DTC range (ps) | at least 700 | 903 | 936 | 834 | `dtc`, schematic |
| Phase error in lock (ps) | at most 100 | 14.0 | 15.3 | 45.9 | `loop` settling run, schematic with behavioural oscillator and dividers |
| Divider periods off the selected modulus | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Sampler decisions against the measured error | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Pump charge against the error, every cycle | 1 | 1 | 1 | 1 | `loop` transistor runs, schematic |
| Transistor cycles against the model (%) | at most 20 | 63 | 24.5 | 9 | `loop` transistor runs and model |
| Power in lock (mW) | at most 90 | 28.9 | 23.7 |  | `loop` first transistor run, schematic |
| Counter over 1024 cycles | 1023 to 1025 | 1024 | | | `logic`, RTL |
| Loss of lock after a 1 % step (cycles) | at most 64 | 60 | | | `logic`, RTL |
| Dead reference flagged (cycles) | at most 64 | 8 | | | `logic`, RTL |
| Logic bench failures | 0 | 0 | | | `logic`, RTL around the real-number plant |
| Unknown outputs after reset | 0 | 0 | | | `logic`, RTL in Icarus |

![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient of the settling run](doc/plots/lock_transient.png)

The tuning curves come from the `vco` bench at tt and the lock transient from the
loop bench's settling run at tt; `make plots` draws both again from the last runs.

The two ten-cycle transistor runs of the loop bench start in lock at every corner. They
restart from a 50 ns prerun just after a divider edge that ends two full periods, and
carry every node voltage and inductor current over. The prerun starts from the top's
operating point with the oscillator, its divide-by-2 and the bias taken from a 600 ns
run of their own, so that the tank already swings and its slow bias nodes have settled.
It holds the detector's outputs idle, holds vtune for its first 20 ns only, and reads
the free oscillator's frequency and its drift beside vtune after that. In the CI run of
commit 05de1c0 the first run took the error from 126 and 125 ps at tt and slow to 33 and
18 ps in ten cycles, and outside CI at fast from 118 to -110 ps. The divider counted
every period right, the sampler's decisions matched the measured error, and the pump's
charge opposed the error in every judged cycle, within 4 fC of Icp times the error in
the runs outside CI. The pump-charge row reads the filter's net charge per cycle,
averaged over the 2 ns before each cycle to take out the tank's ripple on vtune.

The model from the same state, with the drift read in the prerun, predicts a slower
correction than the transistors give at tt and slow (63 and 24.5 % in the CI run
against the 20 % row) and agrees at fast (9 % outside CI). The top's free-running
frequency still rises 2 to 3 MHz in 100 ns beside vtune once the reference runs, while
the prerun, which has no reference, shows little of it at tt. That row stays on the
pending list after three attempts, which the design failures list. The power figure is
the whole top with its four lane drivers over the first run.

The whole run's CPU time was not measured for this version. The CI run of commit c13665f
took 221 CPU-minutes and 72 minutes on 8 cores. In the CI run of commit 05de1c0 the loop
bench took 60 CPU-minutes at tt and 46 at slow, and 37 at fast before it stopped. Each
preset round (operating point, the oscillator's own 600 ns run and the prerun) takes 6
to 12 CPU-minutes, and each ten-cycle run 13 to 15. That is well over the 150
CPU-minutes that a 2-core CI machine allows, and it stays on the pending list.

The whole transistor loop (`make loop CORNER=tt`), from a 200 ps error over 100
reference cycles, was not run again for this version. The last attempt, on the design
of commit 601b91b, had not reached its 100th reference cycle after 94 CPU-minutes and
was stopped, so it has no figure yet.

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
| `make loop CORNER=tt` | The whole loop on transistors from a 200 ps error, with progress lines; it takes hours |
| `make test` | Unit tests, the logic's quick check, `signoff run` on every configuration, the open items |
| `make corners` | `signoff run` at tt, slow and fast, then the block benches at the crossings |
| `make model CORNER=tt` | Block fits, loop equations over the lock targets and the real-number loop at one corner |
| `make bist` | The logic bench around the real-number plant, with the reset test |
| `make budget` | The noise budget's known-answer cases; it fails until device noise is simulated |
| `make plots` | Tuning curves and lock transient from the last runs |

Each bench also runs on its own while you work, for example
`signoff sim signoff/lobbyclock.toml vco --corner slow`.

| Bench | What it runs |
|---|---|
| `vco` | Eight bands at vtune 0.4 V and vdd - 0.4 V, loaded by the divide-by-2, counting its edges |
| `vco_drift` | Band chosen at one temperature extreme, lock voltage at the other, both ways |
| `dtc` | DTC delay over its codes, loaded by the detector and sampler |
| `mmd` | Multi-modulus divider fed the 5/8 and 1/2 ratio sequences at 1.75 GHz |
| `pfd`, `bbpd` | Detector reset pulse, sampler offset and hold timing |
| `behavioural` | The loop on behavioural blocks around the logic in d_cosim |
| `model` | Block fits, loop equations at each lock target, Icp trim, real-number loop |
| `loop` | The model bench, then the settling run and the two ten-cycle transistor runs |
| `logic` | The self-checking logic bench and the reset test, in Icarus |

The benches `div2`, `lane` and `pump` and the crossings of the specification's ranges
are in `benches/crossings.toml`, which `make corners` runs outside CI.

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
