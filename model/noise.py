"""Device noise runs"""

import json
import math

import numpy as np

import model.bench as bench
from model import budget, spurs
from model.netlist import instance, top_body
from model.runner import ngspice, say, side_by_side
from measure import crossings, read_figure, read_wrdata, trapezoid_lowering

TARGET = 3.125e9

# Impulse sensitivity run: charge kicks between the tank nodes, each read a few
# cycles later against a twin run whose kick source stands at zero, so both runs
# share every breakpoint and time step
ISF_STEP = 5e-12
ISF_START = 8e-9
KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 4e-15
LINEARITY_CHARGE = 8e-15
KICK_WIDTH = 10e-12
SETTLE_EDGES = 3

# Tail current step at the end of the kick run, about 1 % of the tail current
TAIL_STEP_A = 40e-6
TAIL_SETTLE_CYCLES = 6
TAIL_READ_CYCLES = 8

# Bias points of the cycle at which the tank's noise currents are read
TANK_POINTS = 12


class NoiseError(RuntimeError):
    """A noise run or reading that failed."""


def kick_times(period):
    """Centre of each kick, walking 1 / KICKS of a cycle further each time, then the linearity kick."""
    stride = (KICK_SPACING + 1 / KICKS) * period
    times = [ISF_START + index * stride for index in range(KICKS + 1)]
    return np.array(times)


def tail_step_time(times):
    """The tail step follows the linearity kick by one kick spacing."""
    return times[-1] + KICK_SPACING / TARGET


def kick_source(times, charges, scale):
    """PWL of triangular current pulses of the given charges, scaled by scale."""
    half = KICK_WIDTH / 2
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        peak = scale * charge / half
        points += [f"{centre - half:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + half:.6e} 0"]
    return " ".join(points)


def isf_deck(corner, band, volts, times, scale, tag):
    charges = [KICK_CHARGE] * KICKS + [LINEARITY_CHARGE]
    step_at = tail_step_time(times)
    stop = step_at + (TAIL_SETTLE_CYCLES + TAIL_READ_CYCLES + 1) / TARGET
    return f"""* impulse sensitivity, band {band} at vtune {volts:.4f} V
{corner.includes(bench.OSCILLATOR_LEVELS)}
.options method=trap
vvt vtune 0 {volts:.5f}
{bench.oscillator_top(corner, band, bench.SETTLE_RELEASE)}

* Start the tank at full swing, then kick it into tank_p
ikick tank_n tank_p pulse(0 {bench.KICK_A:g} 0 20p 20p 100p 1)
iisf tank_n tank_p pwl({kick_source(times, charges, scale)})

* Draw about 1 % more tail current after the last kick, where the twin's source stands at zero
itailstep xvco.tail 0 pwl(0 0 {step_at:.6e} 0 {step_at + 20e-12:.6e} {scale * TAIL_STEP_A:.6e})
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17
.ic v(i_p)={{vdd-0.1}} v(i_n)={{vdd-0.3}}

.control
set num_threads=1
tran {ISF_STEP:g} {stop:.6e} 0 {ISF_STEP:g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {tag}.txt v(tank_p) v(tank_n) v(i_p) v(i_n)
.endc
.end
"""


# Impulse sensitivity from the kick run and its twin

def tank_edges(time, tank):
    """Rising and falling zero crossings of the tank's differential voltage, in time order."""
    rising = crossings(time, tank, 0.0, "rise", hysteresis=0.05)
    falling = crossings(time, tank, 0.0, "fall", hysteresis=0.05)
    return rising, np.sort(np.concatenate((rising, falling)))


def phase_shift(kicked, twin, period):
    """Phase of the kicked run against its twin at each tank edge (rad, a lead is positive)."""
    if len(kicked) != len(twin):
        count = min(len(kicked), len(twin))
        if abs(len(kicked) - len(twin)) > 1:
            raise NoiseError(f"the kicked run has {len(kicked)} tank edges and its twin {len(twin)}")
        kicked, twin = kicked[:count], twin[:count]
    shift = kicked - twin
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError(f"a tank edge moved by {np.abs(shift).max() * 1e12:.1f} ps, so the kicks are not small")
    return twin, -2 * math.pi * shift / period


def settled_phases(edges, phase, starts, ends, period):
    """Phase that each interval between kicks settles to, and the decay per edge that fits them all.

    The tank's amplitude relaxes over a few cycles after a kick and turns part of
    it into phase, so each interval is fitted as a + b r^n over its edges, with
    one ratio r for every interval, and a is taken as the settled phase.
    """
    windows = []
    for start, end in zip(starts, ends):
        inside = (edges > start + period) & (edges < end - 0.25 * period)
        if inside.sum() < 2 * SETTLE_EDGES:
            raise NoiseError(f"only {inside.sum()} tank edges to read before {end * 1e9:.3f} ns")
        windows.append(phase[inside])
    best = None
    for ratio in np.linspace(0.5, 0.97, 95):
        settled, residue = [], 0.0
        for values in windows:
            basis = np.column_stack((np.ones(len(values)), ratio ** np.arange(len(values))))
            solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
            residue += float(np.sum((basis @ solution - values) ** 2))
            settled.append(solution[0])
        if best is None or residue < best[0]:
            best = (residue, ratio, settled)
    return np.array(best[2]), float(best[1])


def kick_phases(rising, times, period):
    """Phase of each kick in the cycle, 0 at the rising zero crossing of tank_p - tank_n."""
    phases = []
    for centre in times:
        before = rising[rising <= centre]
        if len(before) == 0:
            raise NoiseError(f"no rising tank edge before the kick at {centre * 1e9:.3f} ns")
        phases.append(2 * math.pi * ((centre - before[-1]) / period % 1.0))
    return np.array(phases)


def sensitivity_curve(phases, sensitivities, points=360):
    """The sensitivity on an even grid over one cycle, interpolated periodically between the kicks."""
    phases, sensitivities = np.asarray(phases, float), np.asarray(sensitivities, float)
    if len(phases) < 8 or phases.shape != sensitivities.shape:
        raise NoiseError("the impulse sensitivity needs at least 8 kicks, each with a phase")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivities))):
        raise NoiseError("a kick's phase or sensitivity is not finite")
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * math.pi / points
    return grid, np.interp(grid, phases[order], sensitivities[order], period=2 * math.pi)


def impulse_sensitivity(kicked, twin, times, charges, period, step_at):
    """Phase shift per coulomb of each kick, read between kicks, with the kicks' phases.

    kicked and twin are (time, tank) pairs. Each kick's shift is the settled
    phase before the next kick, or before the tail step, less the settled
    phase before it.
    """
    _, kicked_edges = tank_edges(*kicked)
    rising, twin_edges = tank_edges(*twin)
    edges, phase = phase_shift(kicked_edges, twin_edges, period)
    before = edges < times[0] - 0.25 * period
    starts, ends = list(times), list(times[1:]) + [step_at]
    settled, ratio = settled_phases(edges, phase, starts, ends, period)
    shifts = np.diff(np.concatenate(([0.0], settled)))
    if before.sum() < 4:
        raise NoiseError("too few tank edges before the first kick")
    baseline = float(np.max(np.abs(phase[before])))
    if baseline > 0.05 * np.max(np.abs(shifts)):
        raise NoiseError(f"the runs part by {baseline:.3g} rad before the first kick, so they are not twins")
    return {"phase_rad": kick_phases(rising, times, period), "shift_rad": shifts,
            "sensitivity_rad_per_c": shifts / np.asarray(charges, float), "baseline_rad": baseline,
            "decay_per_edge": ratio, "edges": edges, "phase": phase}


def tail_sensitivity(edges, phase, step_at, period, current):
    """Frequency moved per ampere of tail current, from the phase slope after the step."""
    start = step_at + TAIL_SETTLE_CYCLES * period
    inside = edges > start
    if inside.sum() < TAIL_READ_CYCLES:
        raise NoiseError(f"only {inside.sum()} tank edges after the tail step")
    slope = np.polyfit(edges[inside], phase[inside], 1)[0]
    return slope / (2 * math.pi) / current


# Noise at bias points of the cycle

NOISE_SWEEP = "dec 5 1k 100g"
LOW_SWEEP = "dec 5 10k 100meg"
NOISE_HEADER = ".options method=trap\n.options sparse itl1=1000 gminsteps=20"
LANES = {"xlane0", "xlane1", "xlane2", "xlane3"}


class Script:
    """ngspice control lines of a noise deck."""

    def __init__(self):
        self.lines = []

    def noise(self, output, source, sweep, name, referred=False):
        """A noise analysis whose output density, and with referred its input-referred one, goes to name.txt."""
        vectors = "onoise_spectrum inoise_spectrum" if referred else "onoise_spectrum"
        self.lines += [f"noise {output} {source} {sweep}", "setplot previous", f"wrdata {name}.txt {vectors}",
                       "setplot const"]

    def text(self):
        return "\n".join(self.lines)

    def control(self):
        return "\n".join([".control", "set num_threads=1", "option numdgt=12", self.text(), ".endc", ".end", ""])


def tank_noise_deck(corner, band, volts, points):
    """The oscillator with its tank held at each (tank_p, tank_n) point, read for its noise currents.

    The currents into the holding sources are the Norton noise of every device on
    the tank at that point of the cycle. vgate and the tail's voltage are read at
    the first point, where the tank is balanced.
    """
    body, _ = top_body(bench.OSCILLATOR_SKIPPED | LANES)
    script = Script()
    first_p, first_n = points[0]
    script.lines += ["op", "let vtail = v(xvco.tail)", 'set tail_volts = "$&vtail"', 'echo "tail_volts = $tail_volts"']
    script.noise("v(xvco.vgate)", "vfp", LOW_SWEEP, "vgate_noise")
    for index, (vp, vn) in enumerate(points):
        script.lines += [f"alter vfp dc = {vp:.6f}", f"alter vfn dc = {vn:.6f}"]
        script.noise("v(np,nn)", "vfp", f"lin 2 {TARGET:g} {1.01 * TARGET:g}", f"tank_white_{index}")
        script.noise("v(np,nn)", "vfp", LOW_SWEEP, f"tank_low_{index}")

    # Hold the tail at its voltage from the balanced point with the pair cut off by a grounded tank,
    # so the holding source carries the tail's own current and noise, then read its gm
    script.lines += ["alter vfp dc = 0", "alter vfn dc = 0",
                     "alter vft dc = $tail_volts", "alter rft = 1e-3", "op",
                     "let itail = i(vst)", "let gate = v(xvco.biasf)", 'set itail0 = "$&itail"',
                     'set gate0 = "$&gate"', 'echo "tail_current_a = $itail0"', 'echo "tail_gate_v = $gate0"']
    script.noise("v(nt)", "vfp", LOW_SWEEP, "tail_noise")
    script.lines += ["alter itrim dc = 0.2u", "op", "let gm = (i(vst) - $itail0) / (v(xvco.biasf) - $gate0)",
                     'echo "tail_gm_s = $&gm"']
    return f"""* tank noise currents, band {band} at vtune {volts:.4f} V
{corner.includes()}
{NOISE_HEADER}
vvt vtune 0 {volts:.5f}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{bench.code_bits("bank", band, 3)}
vsettle settle_in 0 0
xbsettle settle_in 0 0 vdig vdig settle sky130_fd_sc_hd__buf_2

* oscillator with the top's divide-by-2 and converters on its tank
{body}

* hold the tank and sense half the difference of its currents
vfp fp 0 dc {first_p:.6f} ac 1
vsp fp tank_p 0
hp np 0 vsp 0.5
vfn fn 0 dc {first_n:.6f}
vsn fn tank_n 0
hn nn 0 vsn 0.5

* Hold the tail only for its own reading. The holding resistor is noiseless and
* open until then, and itrim moves the tail's leg for its gm.
vft ft 0 dc 0
vst ft ftail 0
rft ftail xvco.tail 1e12 noisy=0
ht nt 0 vst 1
itrim 0 itail dc 0

{script.control()}"""


def pump_noise_deck(corner, volts, code):
    """Pump current noise at vtune and Icp code with up and down both on and both off, and the filter's Norton noise."""
    script = Script()
    high = corner.vdd
    for state, level in (("on", high), ("off", 0.0)):
        script.lines += [f"alter vup dc = {level}", f"alter vupb dc = {high - level}",
                         f"alter vdn dc = {level}", f"alter vdnb dc = {high - level}"]
        script.noise("v(npump)", "vtm", NOISE_SWEEP if state == "on" else LOW_SWEEP, f"pump_{state}")
    script.noise("v(nfilter)", "vfm", LOW_SWEEP, "filter_noise")
    return f"""* pump and filter noise at vtune {volts:.4f} V, Icp code {code}
{corner.includes()}
{NOISE_HEADER}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* pump held at the lock point's vtune
{instance("xbias", "bias")}
vtm vt 0 dc {volts:.5f} ac 1
vsm vt vtune 0
hm npump 0 vsm 1
{instance("xpump", "cp")}
{bench.buffered("up", 0)}
{bench.buffered("upb", "{vdd}")}
{bench.buffered("dn", 0)}
{bench.buffered("dnb", "{vdd}")}
{bench.code_bits("icp", code, 3)}
{bench.code_bits("bal", bench.BALANCE_CODE, bench.BALANCE_BITS)}
{bench.code_bits("force", 0, 2)}

* filter alone, held at the same vtune
vfm fvt 0 dc {volts:.5f} ac 1
vsf fvt fvtune 0
hf nfilter 0 vsf 1
xfilter fvtune 0 loop_filter

{script.control()}"""


# Switching blocks: each input is swept until the output sits at mid-supply,
# and held there for the noise at the output

# Differential inputs sweep +-0.3 V, and single-ended ones the middle half of the supply
SWEPT = {
    "lane_driver": ("vld", "lph", -0.3, 0.3),
    "mmd_converter": ("vmd", "ck_mmd", -0.3, 0.3),
    "reference_buffer": ("vrf", "ref_buf", None, None),
    "sampler": ("vdv", "xbbpd.sample_p", None, None),
}

# Input edge rates that no other run gives. The reference arrives with the
# 200 ps edges of the model bench's DTC run, and div from the divider's buffer.
# The detector's flops are left off div's edge, because their DC state takes
# gmin stepping at every point of the sweep under signoff's HSPICE mode.
SLOPES = {"reference_buffer": "ref", "sampler": "div_edge"}

# The chains' gain reaches 1e4 and more, so the crossing is found in four sweeps,
# each 40 steps across two steps of the one before
SWEEP_STEPS = (0.01, 5e-4, 2.5e-5, 1.25e-6)

# Under signoff's HSPICE mode ngspice solves every point of a DC sweep from scratch, and at
# ff and -40 C the reference buffer's and the sampler's decks then take gmin and source
# stepping at every point. An event-driven instance sends the sweep down ngspice's XSPICE
# path, which starts each point from the last. Note that it also lowers trtol to 1 in the
# slope transients.
SWEEP_PROBE = """asweep [vdd] [vdd_bit] sweep_probe
.model sweep_probe adc_bridge(in_low={vdd/4} in_high={3*vdd/4})"""

# Both detectors with their SR latch and flop holding late low, and the nodes that
# their NMOS hold low
DETECTOR_LEVELS = {"decide": "0", "early": "{vdd}", "m_1": "0", "m_2": "{vdd}", "m_3": "0", "s_1": "{vdd}",
                   "s_2": "0", "s_3": "{vdd}", "clk": "0", "sample_n": "0"}
DETECTOR_GUESS = "\n".join(
    ".nodeset " + " ".join(f"v({detector}.{node})={level}" for node, level in DETECTOR_LEVELS.items())
    for detector in ("xbbpd", "xbbpd_edge"))


def threshold_lines(corner, name):
    """Find the input at which the output crosses mid-supply, coarse then fine, and read the noise there."""
    source, output, low, high = SWEPT[name]
    if low is None:
        low, high = 0.25 * corner.vdd, 0.75 * corner.vdd
    script = Script()
    script.lines += [f"let half = {corner.vdd / 2:.6f}", f"let low = {low:g}", f"let high = {high:g}"]
    for step in SWEEP_STEPS:
        script.lines += [f"dc {source} $&low $&high {step:g}", "let threshold = -99",
                         f"meas dc threshold when v({output})=$&half cross=1", "if threshold = -99",
                         f'  echo "error: {name} does not cross mid-supply in steps of {step:g} V"', "  quit 1", "end",
                         f"let low = threshold - {step:g}", f"let high = threshold + {step:g}"]
    script.lines += [f'echo "{name}_threshold_v = $&threshold"', f"alter {source} dc = $&threshold", "op",
                     f"let level = v({output})", f'echo "{name}_output_v = $&level"']
    script.noise(f"v({output})", source, NOISE_SWEEP, f"{name}_noise", referred=True)
    if name in SLOPES:
        node = SLOPES[name]
        low_level, high_level = 0.4 * corner.vdd, 0.6 * corner.vdd
        script.lines += ["tran 2p 4n 0 2p", "let t_low = -1", "let t_high = -1",
                         f"meas tran t_low when v({node})={low_level:.6f} rise=1",
                         f"meas tran t_high when v({node})={high_level:.6f} rise=1",
                         "if t_low = -1 or t_high <= t_low", f'  echo "error: no rising edge of {node} to read"',
                         "  quit 1", "end", f"let slope = {high_level - low_level:.6f} / (t_high - t_low)",
                         f'echo "{name}_slope_v_per_s = $&slope"']
    return script


def block_deck(corner, title, circuit, script, levels=()):
    return f"""* {title}
{corner.includes(levels)}
{NOISE_HEADER}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{instance("xbias", "bias")}

* start each sweep point from the last
{SWEEP_PROBE}

{circuit}

{script.control()}"""


def code_high():
    """Every DTC code bit high through kit buffers."""
    return "vcode_high code_high 0 {vdd}\n" + "\n".join(
        f"xbcode{bit} code_high 0 0 vdig vdig code{bit} sky130_fd_sc_hd__buf_2" for bit in range(8))


def switching_decks(corner, common, clock):
    """One small deck for each switching block, at its threshold.

    The divide-by-2 is read with its clock fully switched and the slave's outputs
    held balanced, so the tracking master's outputs cross. The DTC's ramp is held
    at mid-supply at code 255 with the reference high, so the holding source
    carries the ramp current and its noise.
    """
    decks = {}
    decks["lane_driver"] = block_deck(corner, "lane driver at its threshold", f"""vsampler vsampler 0 {{vdd}}
vsd_p sd_p 0 {{vdd/2+{bench.SAMPLER_INPUT}}}
vsd_n sd_n 0 {{vdd/2-{bench.SAMPLER_INPUT}}}
vlcm lcm 0 dc {common:.5f}
vld ld 0 dc 0 ac 1
elp lip lcm ld 0 0.5
eln lin lcm ld 0 -0.5
xconvl vdd 0 lip lin lcmos bias cml2cmos
xchainl vdd 0 lcmos lph inv_chain
xsl vsampler 0 lph sd_p sd_n sampler_clock
cw_lph lph 0 2f ; 20 um to the sampler""", threshold_lines(corner, "lane_driver"), ["benches/sampler_clock.spice"])

    decks["mmd_converter"] = block_deck(corner, "MMD converter at its threshold", f"""vmcm mcm 0 dc {common:.5f}
vmd md 0 dc 0 ac 1
emp mip mcm md 0 0.5
emn min mcm md 0 -0.5
xconvm vdd 0 mip min ck_mmd bias cml2cmos
cw_ck_mmd ck_mmd 0 3f ; 30 um

* The retiming flop's clock inverter, and a kit buffer for the first cell's clock gates,
* because the TSPC cells hold no DC state for the sweep
xretimeload ckb_load ck_mmd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xretimeloadn ckb_load ck_mmd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcellload ck_mmd 0 0 vdd vdd cell_ck sky130_fd_sc_hd__clkbuf_2""", threshold_lines(corner, "mmd_converter"))

    decks["reference_buffer"] = block_deck(corner, "reference buffer at its threshold", f"""vrf ref_src 0 dc 0 ac 1 pulse(0 {{vdd}} 1n 200p 200p 2n 10n)
rrf ref_src ref 50
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
{code_high()}
xdtc vdd 0 ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler""", threshold_lines(corner, "reference_buffer"))

    decks["sampler"] = block_deck(corner, "sampler input at its threshold", f"""vdv div 0 dc 0 ac 1
cw_div div 0 15f ; 150 um to detector, sampler, logic
vref_low ref_low 0 0
xbbpd vdd 0 ref_low div late bbpd

* div's edge from the divider's output buffer, loaded as in the top
vedge edge_src 0 pulse(0 {{vdd}} 1n 200p 200p 2n 10n)
xbedge edge_src 0 0 vdig vdig div_edge sky130_fd_sc_hd__clkbuf_16
cw_div_edge div_edge 0 15f ; 150 um to detector, sampler, logic
xbbpd_edge vdd 0 ref_low div_edge late_edge bbpd

* Guess both detectors' latches and the nodes their NMOS hold low. Unguessed, a cold
* start at fast takes stepping and can settle with a latch at its balance point.
{DETECTOR_GUESS}
.nodeset v(late)=0 v(late_edge)=0 v(xbbpd_edge.sample_p)=0 v(xbbpd_edge.arm)=0 v(div_edge)=0""",
        threshold_lines(corner, "sampler"))

    script = Script()
    script.noise("v(i_p,i_n)", "vqd", NOISE_SWEEP, "divide_by_2_noise")
    decks["divide_by_2"] = block_deck(corner, "divide-by-2 with its master tracking balanced", f"""vqcm qcm 0 dc {common:.5f}
vqd qd 0 dc 0 ac 1
eqp q_p qcm qd 0 0.5
eqn q_n qcm qd 0 -0.5
vck_p ck_p 0 dc {clock[0]:.5f}
vck_n ck_n 0 dc {clock[1]:.5f}
xdiv2 vdd 0 ck_p ck_n i_p i_n q_p q_n bias div2
cw_i_p i_p 0 20f ; 200 um bus along four lanes
cw_i_n i_n 0 20f
xconv_i vdd 0 i_p i_n conv_i bias cml2cmos""", script)

    script = Script()
    script.lines += ["op", "let iramp = i(vsr)", 'echo "dtc_ramp_current_a = $&iramp"', "ac lin 1 10meg 10meg",
                     "let cramp = abs(imag(i(vsr))) / (2 * pi * 10e6)", 'echo "dtc_ramp_cap_f = $&cramp"',
                     "setplot const"]
    script.noise("v(nramp)", "vhold", NOISE_SWEEP, "dtc_noise")
    decks["dtc"] = block_deck(corner, "DTC ramp held at mid-supply, code 255", f"""vrh ref_high 0 {{vdd}}
xrhbuf ref_high 0 0 vdd vdd ref_high_buf sky130_fd_sc_hd__clkbuf_4
{code_high()}
xdtc vdd 0 ref_high_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler
vhold rhold 0 dc {{vdd/2}} ac 1
vsr rhold xdtc.ramp 0
hr nramp 0 vsr 1""", script)
    return decks


# Readings

def read_spectrum(path):
    """Frequencies and densities that wrdata wrote for one noise analysis."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path.name}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2:
        raise NoiseError(f"{path.name} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not a spectrum")
    f_noise, density = rows[:, 0], rows[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(f_noise) > 0)):
        raise NoiseError(f"{path.name} holds a density that is not positive and finite, or frequencies out of order")
    return f_noise, density


def read_referred(path):
    """Frequencies and the output density referred to the input by the gain at the lowest frequency.

    The noise rolls off at the output with the chain's bandwidth, so referring it
    by the DC gain keeps that bandwidth, where ngspice's input-referred density
    would rise with the gain's roll-off.
    """
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path.name}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 4:
        raise NoiseError(f"{path.name} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not two spectra")
    f_noise, output, referred = rows[:, 0], rows[:, 1], rows[:, 3]
    if not (np.all(np.isfinite(rows)) and np.all(output > 0) and np.all(referred > 0) and np.all(np.diff(f_noise) > 0)):
        raise NoiseError(f"{path.name} holds a density that is not positive and finite, or frequencies out of order")
    return f_noise, output * referred[0] / output[0]


def crossing_slope(time, value, level, edge="rise"):
    """Mean slope (V/s) of value where it crosses level."""
    found = crossings(time, value, level, edge, hysteresis=0.05)
    if len(found) < 4:
        raise NoiseError(f"only {len(found)} crossings of {level:.3f} V to read a slope from")
    gradient = np.gradient(value, time)
    return float(np.mean(np.abs(np.interp(found[2:], time, gradient))))


def bias_points(time, tank_p, tank_n, rising, end, period):
    """Tank voltages at TANK_POINTS even phases of the last full cycle before end, from its rising zero crossing."""
    starts = rising[rising < end - period]
    if len(starts) == 0:
        raise NoiseError("no full tank cycle before the first kick")
    moments = starts[-1] + np.arange(TANK_POINTS) * period / TANK_POINTS
    return list(zip(np.interp(moments, time, tank_p), np.interp(moments, time, tank_n)))


def isf_figures(result, points_per_cycle=360):
    """Sensitivity statistics over an even grid of the cycle."""
    kicks = slice(0, KICKS)
    grid, curve = sensitivity_curve(result["phase_rad"][kicks], result["sensitivity_rad_per_c"][kicks],
                                    points_per_cycle)
    first = np.abs(np.mean(curve * np.exp(-1j * grid))) * 2
    return grid, curve, float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve)), float(first)


def linearity(result, grid, curve):
    """The linearity kick's sensitivity over the small kicks' curve at its phase."""
    phase = result["phase_rad"][KICKS]
    expected = float(np.interp(phase, grid, curve, period=2 * math.pi))
    return float(result["sensitivity_rad_per_c"][KICKS] / expected), float(phase)


def noise_record(corner, fit, locks):
    """Run every noise deck at the lock point of TARGET and collect what the budget needs."""
    lock, target = locks[TARGET], fit["targets"][TARGET]
    band, volts = lock["band"], lock["vtune_v"]
    period = 1 / (TARGET * (1 - trapezoid_lowering(TARGET, [ISF_STEP])))
    times = kick_times(period)
    step_at = tail_step_time(times)
    folder = corner.folder

    # Kicked run, its twin and the pump side by side
    side_by_side([
        lambda: ngspice(corner, "isf_kick", isf_deck(corner, band, volts, times, 1.0, "isf_kick")),
        lambda: ngspice(corner, "isf_twin", isf_deck(corner, band, volts, times, 0.0, "isf_twin")),
        lambda: ngspice(corner, "pump_noise", pump_noise_deck(corner, volts, target["icp_code"]))])
    names = ["v(tank_p)", "v(tank_n)", "v(i_p)", "v(i_n)"]
    kicked = read_wrdata(folder / "isf_kick.txt", names)
    twin = read_wrdata(folder / "isf_twin.txt", names)
    charges = [KICK_CHARGE] * KICKS + [LINEARITY_CHARGE]
    result = impulse_sensitivity((kicked["time"], kicked["v(tank_p)"] - kicked["v(tank_n)"]),
                                 (twin["time"], twin["v(tank_p)"] - twin["v(tank_n)"]),
                                 times, charges, period, step_at)
    hz_per_a = tail_sensitivity(result["edges"], result["phase"], step_at, period, TAIL_STEP_A)
    grid, curve, sensitivity_rms, sensitivity_dc, first = isf_figures(result)
    ratio, linearity_phase = linearity(result, grid, curve)

    # Bias points and levels from the twin run
    time = twin["time"]
    tank = twin["v(tank_p)"] - twin["v(tank_n)"]
    rising, _ = tank_edges(time, tank)
    points = bias_points(time, twin["v(tank_p)"], twin["v(tank_n)"], rising, times[0], period)
    late = time > times[0] - 4 * period
    common = float(np.mean((twin["v(i_p)"][late] + twin["v(i_n)"][late]) / 2))
    tank_common = float(np.mean((twin["v(tank_p)"][late] + twin["v(tank_n)"][late]) / 2))
    swing = float(np.max(np.abs(tank[late])))
    clock = (tank_common + swing / 2, tank_common - swing / 2)
    # The divide-by-2's output is the converters' input, so its slope serves all three
    divider_slope = crossing_slope(time, twin["v(i_p)"] - twin["v(i_n)"], 0.0)
    slopes = {name: divider_slope for name in ("divide_by_2", "mmd_converter", "lane_driver")}

    # Tank noise at the bias points and the switching blocks side by side
    decks = {"tank": tank_noise_deck(corner, band, volts, points)}
    decks |= {name: deck for name, deck in switching_decks(corner, common, clock).items()}
    logs = dict(zip(decks, side_by_side([
        lambda name=name, deck=deck: ngspice(corner, f"noise_{name}", deck) for name, deck in decks.items()])))
    white = [read_spectrum(folder / f"tank_white_{index}.txt")[1][0] ** 2 for index in range(len(points))]
    lows = [read_spectrum(folder / f"tank_low_{index}.txt") for index in range(len(points))]
    point_phases = np.arange(len(points)) * 2 * math.pi / len(points)
    weights = np.interp(point_phases, grid, curve, period=2 * math.pi) ** 2
    low_power = np.mean([density ** 2 for _, density in lows], axis=0)

    # The ramp falls from vdd to the sharpening inverter near mid-supply at I / C
    ramp_current = abs(read_figure(logs["dtc"], "dtc_ramp_current_a"))
    ramp_cap = read_figure(logs["dtc"], "dtc_ramp_cap_f")
    if not (ramp_current > 0 and 0 < ramp_cap < 10e-12):
        raise NoiseError(f"the DTC ramp reads {ramp_current:.3g} A into {ramp_cap:.3g} F")

    values = {
        "f_osc_hz": TARGET, "f_out_hz": TARGET / 2, "f_ref_hz": bench.F_REF,
        "icp_a": target["loop"].icp,
        "pump_on_s": fit["t_reset_s"],
        "dtc_ramp_current_a": ramp_current,
        "dtc_ramp_s": ramp_cap * corner.vdd / 2 / ramp_current,
        "dtc_step_s": fit["dtc_step_s"],
        "isf_white": float(np.mean(weights * np.array(white))),
        "isf_rms_rad_per_c": sensitivity_rms, "isf_dc_rad_per_c": sensitivity_dc,
        "isf_first_rad_per_c": first, "isf_baseline_rad": result["baseline_rad"],
        "isf_decay_per_edge": result["decay_per_edge"],
        "kick_linearity": ratio, "kick_linearity_phase_deg": math.degrees(linearity_phase),
        "tank_swing_v": swing, "tail_hz_per_a": hz_per_a,
        "tail_current_a": abs(read_figure(logs["tank"], "tail_current_a")),
        "tail_gm_s": abs(read_figure(logs["tank"], "tail_gm_s")),
        "vgate_hz_per_v": lock["kvco_hz_per_v"],
    }
    for name in ("reference_buffer", "sampler"):
        values[f"{name}_slope_v_per_s"] = abs(read_figure(logs[name], f"{name}_slope_v_per_s"))
    for name, slope in slopes.items():
        values[f"{name}_slope_v_per_s"] = slope
    spectra = {"tank_low": (lows[0][0], np.sqrt(low_power))}
    for name, path in (("pump_on", "pump_on"), ("pump_off", "pump_off"), ("filter", "filter_noise"),
                       ("tail", "tail_noise"), ("vgate", "vgate_noise"), ("dtc", "dtc_noise"),
                       ("divide_by_2", "divide_by_2_noise")):
        spectra[name] = read_spectrum(folder / f"{path}.txt")
    for name in SWEPT:
        spectra[name] = read_referred(folder / f"{name}_noise.txt")
    loop = target["loop"]
    origin = netlist_origin(corner.netlist)
    return {
        "about": (f"Generated by the model bench (model/noise.py) at corner {corner.name}, band {band} at vtune "
                  f"{volts:.4f} V, from runs on the {origin}. Jitter from it is an estimate from simulated "
                  f"sensitivities and device noise."),
        "corner": corner.name, "origin": origin, "band": band, "vtune_v": volts,
        "loop": {"icp": loop.icp, "kvco": loop.kvco, "r": loop.r, "c1": loop.c1, "c2": loop.c2, "ratio": loop.ratio},
        "values": values,
        "dtc_codes": ratio_codes(fit["dtc_step_s"]),
        "spectra": {name: [list(map(float, f_noise)), list(map(float, density))]
                    for name, (f_noise, density) in spectra.items()},
        "isf": {"phase_rad": list(map(float, result["phase_rad"])),
                "sensitivity_rad_per_c": list(map(float, result["sensitivity_rad_per_c"]))},
    }


def ratio_codes(step, ratio=TARGET / bench.F_REF):
    """DTC codes of one period of the modulator at ratio, on the gain that the LMS settles to for a DTC of this step."""
    sequence = spurs.residues(spurs.fraction_word(ratio))
    delays = step * np.arange(spurs.CODES)
    gain = spurs.best_gain(sequence, delays, 2 / (ratio * bench.F_REF))
    return [int(code) for code in spurs.dtc_codes(sequence, gain)]


def netlist_origin(netlist):
    """schematic, or which blocks come from their extracted layout, as the run's netlist marks them."""
    drawn = [line.split()[1].rstrip(",") for line in netlist.read_text().splitlines()
             if line.startswith("* ") and "extracted by" in line and len(line.split()) > 2]
    if not drawn:
        return "schematic"
    return f"schematic, with the extracted layout of {', '.join(drawn)}"


def sampler_jitter(record):
    """RMS timing noise of the sampler's div input at its threshold, over the band, sampled at the reference."""
    f = np.logspace(math.log10(budget.BAND[0]), math.log10(budget.BAND[1]), 2001)
    f_noise, density = budget.spectrum(record, "sampler")
    slope = budget.value(record, "sampler_slope_v_per_s")
    return budget.jitter_timing(f, budget.edge_timing(f, f_noise, density, slope, bench.F_REF))


def jitter(corner, fit, locks):
    """Run the noise decks, write the corner's noise record and print its figures; return the jitter in s and the record."""
    record = noise_record(corner, fit, locks)
    path = corner.folder / f"noise_{corner.name}.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    say(f"noise record written to {path}")
    _, _, jitters, total = budget.estimate(record)
    values = record["values"]
    charge = tank_charge(values["tank_swing_v"], corner)
    say(f"impulse sensitivity: rms {values['isf_rms_rad_per_c']:.4g} rad/C, mean {values['isf_dc_rad_per_c']:.4g} "
              f"rad/C, fundamental {values['isf_first_rad_per_c']:.4g} rad/C; the {LINEARITY_CHARGE * 1e15:g} fC kick "
              f"reads {values['kick_linearity']:.4f} of the {KICK_CHARGE * 1e15:g} fC curve at "
              f"{values['kick_linearity_phase_deg']:.0f} deg")
    for name, _, _ in budget.SOURCES:
        say(f"jitter estimate, {name}: {jitters[name] * 1e15:.1f} fs")
    figures = {"isf_gamma_rms": values["isf_rms_rad_per_c"] * charge,
               "isf_gamma_dc": values["isf_dc_rad_per_c"] * charge,
               "isf_gamma_first": values["isf_first_rad_per_c"] * charge,
               "kick_linearity": values["kick_linearity"],
               "tail_mhz_per_pct": values["tail_hz_per_a"] * values["tail_current_a"] / 100 / 1e6,
               "sampler_noise_ps": sampler_jitter(record) * 1e12}
    figures |= {f"jitter_{name}_fs": jitters[name] * 1e15 for name, _, _ in budget.SOURCES}
    figures |= {f"jitter_{name}_fs": number * 1e15 for name, number in budget.dtc_terms(record).items()}
    say(f"the DTC runs codes {record['dtc_codes']} at ratio {TARGET / bench.F_REF:g}, and its term takes their "
        f"mean ramp and lines; a ramp held at code {budget.FULL_CODE} is printed as a bound")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return total, record


def tank_charge(swing, corner):
    """Peak charge on the tank, C V with C from the coil's inductance at TARGET."""
    inductance = 1.5e-9 * coil_scale(corner)
    return swing / ((2 * math.pi * TARGET) ** 2 * inductance)


def coil_scale(corner):
    """coil_lscale as the corner's header sets it."""
    for line in corner.header.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == "coil_lscale":
            return float(words[2])
    raise NoiseError(f"{corner.header} sets no coil_lscale")
