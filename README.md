# lobbyclock

lobbyclock is a fractional-N clock IP for a SKY130 1.8 V quad-lane serial receiver.
A 100 MHz reference sets an LC oscillator at 3.00 to 3.15 GHz, and a CML divide-by-2
gives four quadrature phases at 1.50 to 1.575 GHz for quarter-rate samplers at 6.0 to
6.3 Gb/s. The feedback divider swings between 15 and 16 under a first-order modulator
(MASH-1). A digital-to-time converter (DTC) on the reference path cancels the
modulator's quantization error, so the detector sees a clean phase even at fractional
ratios such as 31.25 for 6.25 Gb/s. An LMS loop will calibrate the DTC's gain.

```
 ref 100 MHz                                        lane 0..3 (x4 phases each)
  |                                                  ^
  v                                                  |
 [DTC 8b] --ref_dly--> [PFD] --up/dn--> [CP] --> vtune --> [VCO LC] --> [div2 CML] --I,Q--> [lane drivers]
    ^                    ^      |         ^       [LF]        ^ bank       |
    | dtc code           |    [BBPD]      | icp, bal, force   | 3b         | I
    |                    |      |         |                   |            v
 [logic: MASH-1 and DTC code today; sequencer, search, LMS, counter, monitor to come]
                         |                                                 |
                         +-- div <-- [MMD 8..31, TSPC] <-- [cml2cmos] <----+
```

## Results

Every figure below is from a schematic simulation: the hand-written transistor
netlists with junction areas and estimated wire loads, in ngspice 45 on the SKY130
models. Nothing comes from an extracted layout yet. Each row names the bench that made
it. The loop bench is `benches/loop.py`, run as `signoff sim signoff/lobbyclock.toml loop
--corner tt`.

RESULTS_TABLE

The whole transistor loop takes more than the 30 minutes a corner that the
specification allows for it (figure above). Its place will be taken by a settling run
with a behavioural oscillator and dividers plus ten reference cycles on transistors,
which is on the pending list.

Rows that are not met or not built yet are in `signoff/pending`, which `make test`
prints. The design review's findings and what covers each are in
`doc/design_review.rst`, and the failures met during design are in
`doc/design_failures.rst`.

## Getting started

You need the tools of this machine image: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, the SKY130 PDK in `$PDK_ROOT`, Python 3 with NumPy, and `signoff`.

    make loop CORNER=tt      # whole loop at 31.25 on transistors, ngspice
    make test                # unit tests, logic self-check, signoff run, open items

`signoff` is the sign-off tool this project needs. It runs the benches named in
`signoff/lobbyclock.toml` at the locked corners and holds each figure to the limits in
`signoff/lobbyclock.limits.toml`. The last line it prints is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
pending list. A whole `make test` takes more than an hour, most of it in the loop bench
at three corners.

Each block bench runs on its own while you work, for example
`signoff sim signoff/lobbyclock.toml vco --corner slow`.

| Bench | What it runs |
|---|---|
| `vco` | Eight bands at vtune 0.4 V and vdd - 0.4 V, oscillator loaded by the divide-by-2 |
| `vco_drift` | Band chosen at one temperature extreme, lock voltage at the other |
| `dtc` | DTC delay over codes 0 to 255, loaded by the detector and sampler |
| `mmd` | Multi-modulus divider fed the 5/8 and 1/2 ratio sequences at 1.75 GHz |
| `loop` | Presets from short runs, then the whole transistor loop from a 200 ps phase error |
| `div2`, `lane`, `pfd`, `bbpd`, `pump` | Block benches used while designing, with no row |
| `behavioural` | The loop on behavioural blocks around the real logic in d_cosim |

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | One block a file, and the levels `mmd`, `lane_driver` and `lobbyclock` |
| `rtl/`, `tb/` | Logic and its Icarus testbench |
| `benches/` | ngspice decks, the loop bench script and its measurements |
| `benches/behavioural/` | Behavioural loop around the RTL |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures and plots |
| `tests/` | Unit tests, `cases/` and `fixtures/` |
