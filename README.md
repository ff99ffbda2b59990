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
layout yet. Each row names its bench. Unless a row says otherwise, the figures come from
one `bash .ci/run` with an empty HOME on a clean clone of commit 18a6ac6 (`signoff run
signoff/lobbyclock.toml`, 8 cores). In that run the model bench and the logic bench
ran out of their time-outs (20 and 6 minutes) with every bench running side by side,
so the model rows below are the model part of the loop bench, which is the same script
at the same corner, and the logic rows are from `make bist` on commit 549c7be. That run
ended SIGNOFF FAIL. Its only items off the pending list were those two time-outs, and
the lms_sign fault, which signoff cannot judge while the logic bench fails without it
(with the fault the bench reports 58 failures against 5). The time-outs are now 60 and
20 minutes and the fault is on the pending list, and that commit has not had a whole CI
run of its own. The pump_mirror fault moved the bandwidth to 0.85 to 1.11 MHz at tt and
slow and the dtc_msb fault cut the DTC range to 417 to 472 ps, both outside their rows.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| Lowest band edge (GHz) | at most 3.00 | 2.774 | 2.639 | 2.907 | `vco`, schematic |
| Highest band edge (GHz) | at least 3.15 | 3.389 | 3.266 | 3.486 | `vco`, schematic |
| Band overlap (%) | at least 20 | 63.7 | 53.7 | 64.1 | `vco`, schematic |
| Temperature reserve (mV, own row) | at least 50 | 258.3 | 189.9 | 259.6 | `vco_drift`, schematic |
| Drift at held vtune in 100 ns (MHz, own row) | at most 0.2 | 0.084 | 0.091 | 0.112 | `vco_settle`, schematic |
| 1 mV held on the bias line, move in 100 ns (MHz, own row) | at most 0.05 | 0.015 | 0.016 | 0.011 | `vco_settle`, schematic |
| Share of a vtune step within 5 ns (own row) | at least 0.9 | 0.911 | 0.946 | 0.917 | `vco_settle`, schematic |
| Top's drift with the reference running (MHz, own row, 25 ns window) | at most 0.2 | 0.181 | 0.121 | 0.117 | `loop` prerun, schematic |
| Loop bandwidth (MHz), every lock target and count reading | 1.5 to 2.5 | 1.56 to 1.76 | 1.60 to 2.14 | 1.63 to 2.27 | `loop` model part, model fitted to schematic |
| Phase margin (deg) | at least 50 | 57.7 to 57.8 | 58.0 to 59.0 | 54.6 to 56.3 | `loop` model part, model fitted to schematic |
| Icp trim end stops (own row) | 0 | 0 | 0 | 0 | `loop` model part, model fitted to schematic |
| Icp x R against design (%, own row) | within 5 | +0.34 | +0.06 | +1.61 | `loop` model part, schematic |
| Fit against the committed plant (%, own row) | at most 5 | 0.42 | 0 | 0 | `loop` model part, schematic |
| DTC range (ps) | at least 700 | 903 | 936 | 834 | `dtc`, schematic |
| Detector reset pulse (ps, own row) | 150 to 250 | 191.5 to 192.3 | 238.7 to 240.2 | 164.8 to 165.2 | `pfd`, schematic |
| Sampler offset (ps, own row) | within 2 | +1.27 | +0.42 | +1.02 | `bbpd`, schematic |
| Pump up against down over the window (%, own row) | within 2 | -0.63 to +0.88 | -0.95 to +0.81 | -0.47 to +1.13 | `pump`, schematic |
| Pump balance range upward (ps, own row) | at least 15 | 14.13 | 13.89 | 14.51 | `pump`, schematic |
| Pump balance step (ps, own row) | at most 1 | 0.942 | 0.926 | 0.968 | `pump`, schematic |
| Pump gain between the signs (%, own row) | within 5 | -1.46 to +1.19 | -1.06 to +0.87 | -4.65 to +1.61 | `pump`, schematic |
| Phase error in lock (ps) | at most 100 | 11.6 | 4.5 | 23.8 | `loop` settling run, schematic with behavioural oscillator and dividers |
| Divider periods off the selected modulus | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Sampler decisions against the measured error | 0 | 0 | 0 | 0 | `loop` transistor runs, schematic |
| Pump charge against the error, every cycle | 1 | 1 | 1 | 1 | `loop` transistor runs, schematic |
| Transistor cycles against the model (%) | at most 20 | 2.9 | 20.9 | 59.3 | `loop` transistor runs and model |
| Power in lock (mW) | at most 90 | 28.7 | 23.9 | 35.0 | `loop` first transistor run, schematic |
| Counter over 1024 cycles | 1023 to 1025 | 1024 | | | `logic`, RTL |
| Loss of lock after a 1 % step (cycles) | at most 64 | 60 | | | `logic`, RTL |
| Dead reference flagged (cycles) | at most 64 | 8 | | | `logic`, RTL |
| Logic bench failures | 0 | 5 | | | `logic`, RTL around the real-number plant of each corner |
| Unknown outputs after reset | 0 | 0 | | | `logic`, RTL in Icarus |

![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient of the settling run](doc/plots/lock_transient.png)

The tuning curves come from the `vco` bench at tt and the lock transient from the
loop bench's settling run at tt in the CI run named above; `make plots` draws both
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
0.091 and 0.112 MHz in any 100 ns from 200 ns after the start at tt, slow and fast. A 1 mV step held on the bias core's shared gate line moves
it by at most 0.016 MHz in 100 ns, and a held 20 mV vtune step arrives 0.91 to 0.95 of
the way within 5 ns, so the gate network's corner lies above about 20 MHz. The same
bench gives the frequency's sensitivity to the tail current, about -0.52 MHz per % at
tt, and the noise densities at the tail's gate and at vgate for the noise budget.

The loop bench's prerun reads the top's drift beside vtune with the reference running
(`top_drift`) at 0.181, 0.121 and 0.117 MHz at tt, slow and fast, over a 25 ns window from 225 ns after the
oscillator's start. That window is shorter than the row's 100 ns, which the open items
say.

### Transistor runs

The two ten-cycle transistor runs of the loop bench start in lock at every corner. They
restart from a 50 ns prerun just after a divider edge that ends two full periods, and
carry every node voltage and inductor current over. The prerun starts from the top's
operating point with the oscillator, its divide-by-2 and the bias taken from a 200 ns
run of their own, with `settle` asserted for the first 100 ns. A single preset round put the top within
2 MHz of the target at slow, and tt and fast took three and two. In the CI run the first
run took the error from 112.5, 121.4 and 107.3 ps at tt, slow and fast to 49.4, 50.2 and
78.5 ps in ten cycles. The divider counted every period right, the sampler's decisions
matched the measured error, and the pump's charge opposed the error in every judged
cycle. The power figure is the whole top with its four lane drivers over the first run.

The model from the same state follows the transistor cycles within 2.9 % of its
correction at tt and 20.9 % at slow, against the 20 % row, and 59.3 % at fast, where
the transistors held the error near 100 ps for five cycles while the model predicts a
steady correction to 36.5 ps. The fast corner's detector and pump put +1.5 fC on vtune
at zero error (pump bench), about 6 ps of equivalent offset, and its fitted mismatch is
5.6 %, which the ten-cycle run starts with the balance at its zero code; that this
explains the gap is a likely reading that has not been checked by a run. This was the fourth attempt at
the row, made after the oscillator's drift was removed at its cause and with the model's
oscillator fitted with the top's own loads (nine converters on I and nine on Q). The row
stays on the pending list with these figures.

### Run time

The CI run of commit 18a6ac6 took 72 minutes on 8 cores and 388 CPU-minutes
(`/usr/bin/time` around `bash .ci/run`), against the 60 minutes and 200 CPU-minutes
that CI must keep to, so the CPU time stays on the pending list. The last block bench
finished 40 minutes in, because the model and loop benches' own side-by-side decks
kept more than 8 ngspice runs going for the first half hour. The three loop benches ran
their independent decks side by side, one ngspice thread each, and took 74, 56 and 78 CPU-minutes (59, 43
and 58 minutes) at tt, slow and fast, of which the model part took 28 to 31 CPU-minutes.
The model bench runs three times a corner (the model bench itself, the loop bench's model
part and the pump_mirror fault), and its sampler deck, which now drives the sampler as
the top does, costs about 4 CPU-minutes of each. The pump bench takes about 3
CPU-minutes a corner and `vco_settle` about 6.

The whole transistor loop (`make loop CORNER=tt`), from a 200 ps error over 100
reference cycles, has no figure for this design. A run started on an unfinished state
of it reached 20 of its 100 cycles in 56 minutes and was stopped, and a whole run needs
about four hours at tt.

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
| `pump` | Currents over the window, the balance trim's 32 codes, charge against error for both signs |
| `behavioural` | The loop on behavioural blocks around the logic in d_cosim |
| `model` | Block fits, loop equations at each lock target, Icp trim, real-number loop |
| `loop` | The model bench, then the settling run and the two ten-cycle transistor runs |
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
