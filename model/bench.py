"""Model bench"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

from model.equations import Loop  # noqa: E402
from model.netlist import bits_of, instance, subckt_ports, top_body  # noqa: E402, F401
from model.runner import BenchError, ngspice, say, side_by_side  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
TARGETS = [3.000e9, 3.0375e9, 3.075e9, 3.1125e9, 3.125e9, 3.150e9]
BANDS = 8

# Gain measurement and Icp trim, as the logic runs them
GAIN_STEP = 0.3
FORCE_SHARE = 1 / 6
COUNT_CYCLES = 1024
GAIN_CYCLES = 2048
TRIM_CODES = 8
NOMINAL_CODE = 3

# The logic counts 2048 cycles at vmid and then at the ladder tap on the lock
# point's side (vmid +- vdd / 6), and sets the trim multiplier to TRIM_TARGET
# quarters of a count over that half-window difference, which holds Icp Kvco / N
# at the lock point. TRIM_TARGET is the reset value of the logic's own register.
# Code c gives 0.4 + 0.2 c of the nominal reference, because the slow corner's
# lock points near the top of the window need 1.5 times it or more.
TRIM_TARGET = 133

# Icp x R that the filter was sized for, from the pump at the nominal code and
# balance code and the filter resistor at tt
ICP_R_DESIGN = 1.251

# Oscillator runs: a short kick starts the tank at full swing, then each vtune
# plateau settles before its frequency and charge are read. A plateau lasts
# about 2.5 time constants of the varactor gates' network (about 5 ns at tt),
# because a vtune step reaches the varactors at about 0.84 at once and the rest
# follows through the gate resistors, and the loop sees the whole step.
KICK_A = 5e-3
START = 5e-9
PLATEAU = 12e-9
RAMP = 0.2e-9
READ = 1.5e-9
LOCAL_STEP = 0.04

# The trapezoidal rule lowers the tank's frequency by about (2 pi f h)^2 / 12 at
# step h, 0.7 % at 15 ps. Every reading is corrected for it from the deck's own
# steps, so the fit holds the circuit's frequency. Band 2 at tt so corrected read
# within 0.2 MHz and 0.1 % of Kvco of a 6 ps run, in 45 % of its CPU time.
STEP = 15e-12

# The oscillator's bias filters are precharged while settle is high, through the
# tank's start, as the logic does before the bank search
SETTLE_RELEASE = 3e-9

# Sampler run: bisection on the source skew of div against ref_dly. The larger
# load on div delays it by about 19 ps at tt, which the measured skew at the
# sampler's inputs includes. The bracket holds four times the offset that the
# bbpd row allows, and an offset outside it leaves every decision the same.
SAMPLER_LOW = -8e-12
SAMPLER_HIGH = 8e-12
SAMPLER_STEPS = 7

DTC_CODES = [0, 128, 255]

# Detector run: the divider edge moves from 100 ps early to 100 ps late. A
# second run with the balance this many steps up gives the balance step.
BALANCE_PROBE = 4
DETECTOR_CYCLES = 3
DETECTOR_SKEW_STEP = 100e-12
DETECTOR_FIRST_SKEW = -100e-12
DETECTOR_ALIGNED = 2


# The balance trim is centred at its top bit, code 32 of six bits
BALANCE_BITS = bits_of("cp", "bal")
BALANCE_CODE = 1 << (BALANCE_BITS - 1)


def buffered(name, level, supply="vdig"):
    """A static control bit through a kit buffer."""
    return (f"v{name} {name}_in 0 {level}\n"
            f"xb{name} {name}_in 0 0 {supply} {supply} {name} sky130_fd_sc_hd__buf_2")


def code_bits(name, value, count):
    return "\n".join(buffered(f"{name}{bit}", "{vdd}" if (value >> bit) & 1 else 0) for bit in range(count))


# Oscillator

def plateau_times(count):
    """End of each vtune plateau."""
    return [START + (index + 1) * PLATEAU + index * RAMP for index in range(count)]


# Blocks of the analog top left out of the oscillator decks, whose tank then
# carries the same divide-by-2, converters, lanes and routes as the top's
OSCILLATOR_SKIPPED = {"xrefbuf", "xdtc", "xpfd", "xbbpd", "xcp", "xfilter", "xmmd"}
OSCILLATOR_LEVELS = ["spice/lane_driver.spice", "benches/sampler_clock.spice"]

# Lane samplers' data input, half of it each side of mid-supply
SAMPLER_INPUT = 0.02


def lane_loads():
    """A lane sampler's clock devices on each phase, on a supply of their own, because the samplers are not the IP's."""
    lines = []
    for lane in range(4):
        for phase in (0, 90, 180, 270):
            lines.append(f"xs{lane}_{phase} vsampler 0 l{lane}_ph{phase} sd_p sd_n sampler_clock")
    return "\n".join(lines)


def oscillator_top(corner, band, release):
    """Supplies, controls and the top's oscillator with its loads, with settle high until release."""
    body, _ = top_body(OSCILLATOR_SKIPPED)
    return f"""vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vsampler vsampler 0 {{vdd}}
vsd_p sd_p 0 {{vdd/2+{SAMPLER_INPUT}}}
vsd_n sd_n 0 {{vdd/2-{SAMPLER_INPUT}}}
{code_bits("bank", band, 3)}
vsettle settle_in 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)
xbsettle settle_in 0 0 vdig vdig settle sky130_fd_sc_hd__buf_2

* oscillator with the top's own divide-by-2, converters, lanes and wire loads
{body}
{lane_loads()}"""


def oscillator_deck(corner, band, plateaus, tag):
    points = [f"0 {plateaus[0]:.5f}"]
    for index, (volts, end) in enumerate(zip(plateaus, plateau_times(len(plateaus)))):
        points.append(f"{end:.4e} {volts:.5f}")
        if index + 1 < len(plateaus):
            points.append(f"{end + RAMP:.4e} {plateaus[index + 1]:.5f}")
    stop = plateau_times(len(plateaus))[-1]
    return f"""* oscillator band {band}
{corner.includes(OSCILLATOR_LEVELS)}
.options method=trap
vvt vtune 0 pwl({" ".join(points)})
{oscillator_top(corner, band, SETTLE_RELEASE)}

* Kick the tank for 140 ps so the oscillation starts at full swing at once.
ikick tank_n tank_p pulse(0 {KICK_A:g} 0 20p 20p 100p 1)
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17
.ic v(i_p)={{vdd-0.1}} v(i_n)={{vdd-0.3}}

.control
set num_threads=1
tran {STEP:g} {stop:.4e} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt v(tank_p) v(tank_n) i(vvt)
.endc
.end
"""


def oscillator_run(corner, band, plateaus, tag):
    """Frequency and charge drawn from vtune at the end of each plateau."""
    ngspice(corner, f"oscillator_{tag}", oscillator_deck(corner, band, plateaus, tag))
    waves = measure.read_wrdata(corner.folder / f"{tag}.txt", ["v(tank_p)", "v(tank_n)", "i(vvt)"])
    try:
        return plateau_readings(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], waves["i(vvt)"], plateaus)
    except MeasureError as error:
        raise BenchError(f"band {band}: {error}") from None


def plateau_readings(time, tank, current, plateaus):
    """Frequency and charge drawn through the vtune source at the end of each plateau.

    current is the source's own current, as ngspice gives it, so charge drawn
    into the circuit is its negative integral.
    """
    edges = measure.crossings(time, tank, 0.0, "rise")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    results = []
    for volts, end in zip(plateaus, plateau_times(len(plateaus))):
        inside = edges[(edges >= end - READ) & (edges <= end)]
        if len(inside) < 4:
            raise MeasureError(f"only {len(inside)} tank periods at vtune {volts:.3f} V")
        read = measure.frequency(inside)
        steps = np.diff(time[(time >= inside[0]) & (time <= inside[-1])])
        frequency = read
        for _ in range(2):
            frequency = read / (1 - measure.trapezoid_lowering(frequency, steps))

        # Average the charge over whole periods, so the tank's ripple drops out
        window = (time >= inside[0]) & (time <= inside[-1])
        drawn = -float(np.trapezoid(charge[window], time[window]) / (inside[-1] - inside[0]))
        swing = float(np.max(np.abs(tank[window])))
        if swing < 0.5:
            raise MeasureError(f"the tank swings only {swing:.2f} V at vtune {volts:.3f} V")
        results.append((volts, frequency, drawn))
    return results


def quadratic(points):
    """Coefficients (value, slope, curvature) about the middle point of three."""
    (v0, y0), (v1, y1), (v2, y2) = sorted(points)
    matrix = np.array([[1, v - v1, (v - v1) ** 2] for v in (v0, v1, v2)])
    return np.linalg.solve(matrix, np.array([y0, y1, y2]))


class Band:
    def __init__(self, index, vmid, points):
        self.index = index
        self.vmid = vmid
        self.frequencies = {point[0]: point[1] for point in points}
        self.f_mid, self.kvco, self.kvco2 = quadratic([(v, f) for v, f, _ in points])
        self.charge = quadratic([(v, q) for v, _, q in points])
        if not self.kvco > 0:
            raise BenchError(f"band {index}: frequency does not rise with vtune ({self.frequencies})")

    def frequency(self, volts):
        u = volts - self.vmid
        return self.f_mid + self.kvco * u + self.kvco2 * u * u

    def slope(self, volts):
        return self.kvco + 2 * self.kvco2 * (volts - self.vmid)

    def lock_voltage(self, target):
        """vtune that gives target on the fitted curve, or None."""
        a, b, c = self.kvco2, self.kvco, self.f_mid - target
        root = b * b - 4 * a * c
        if root < 0:
            return None
        return self.vmid - 2 * c / (b + math.sqrt(root))

    def capacitance(self, volts):
        """Capacitance that vtune sees from the varactors and the wire, from the drawn charge."""
        u = volts - self.vmid
        return self.charge[1] + 2 * self.charge[2] * u


def count(frequency, ratio, cycles=COUNT_CYCLES):
    """Divider edges in the given number of reference cycles."""
    return math.floor(frequency * cycles / (ratio * F_REF))


def gain_counts(band, corner, ratio):
    """Counts at vmid and at the forced tap on the lock point's side, and their difference.

    A count below GAIN_CYCLES at vmid puts the lock point above vmid, so the
    upper tap is counted, else the lower one.
    """
    step = corner.vdd * FORCE_SHARE
    middle = count(band.frequency(corner.vmid), ratio, GAIN_CYCLES)
    if middle < GAIN_CYCLES:
        side = count(band.frequency(corner.vmid + step), ratio, GAIN_CYCLES)
        return middle, side, side - middle
    side = count(band.frequency(corner.vmid - step), ratio, GAIN_CYCLES)
    return middle, side, middle - side


def trim_code(difference, target=TRIM_TARGET):
    """Icp code that the logic picks from the half-window count difference, and the multiplier it wanted.

    Code c is taken while (6 + 4c) x difference <= 5 x target, which
    rounds target / 4 / difference to the nearest step of 0.4 + 0.2 c, ties
    upward, and stops at codes 0 and 7.
    """
    if difference <= 0:
        raise BenchError(f"count difference {difference} does not rise with vtune, so the logic flags calibration failure")
    code = 0
    for step in range(1, TRIM_CODES):
        if (6 + 4 * step) * difference <= 5 * target:
            code = step
    return code, target / 4 / difference


def search_band(bands, target, corner):
    """The band whose lock point lies nearest mid-window, as the bank search picks it."""
    reachable = []
    for band in bands:
        volts = band.lock_voltage(target)
        if volts is not None and corner.vtune_min <= volts <= corner.vtune_max:
            reachable.append((abs(volts - corner.vmid), band.index, volts))
    if not reachable:
        raise BenchError(f"no band locks at {target / 1e9:.4f} GHz within the tuning window")
    _, index, volts = min(reachable)
    return index, volts


# Pump, filter, detector, DTC and sampler

def pump_deck(corner):
    vmid = corner.vmid
    lines = []
    for code in range(TRIM_CODES):
        for bit in range(3):
            lines.append(f"alter vicp{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        for direction, up, down in (("up", corner.vdd, 0), ("dn", 0, corner.vdd)):
            lines += [f"alter vup dc = {up}", f"alter vupb dc = {corner.vdd - up}",
                      f"alter vdn dc = {down}", f"alter vdnb dc = {corner.vdd - down}", "op",
                      f"let i_{direction}_{code} = {'' if direction == 'up' else '-'}i(vtm)",
                      f"echo \"icp_{direction}_code{code}_a = $&i_{direction}_{code}\"", "destroy all"]
    for bit in range(3):
        lines.append(f"alter vicp{bit} dc = {corner.vdd if (NOMINAL_CODE >> bit) & 1 else 0}")
    lines += ["alter vup dc = 0", f"alter vupb dc = {corner.vdd}", "alter vdn dc = 0", f"alter vdnb dc = {corner.vdd}"]
    control = "\n".join(lines)
    return f"""* pump currents and capacitance, filter impedance
{corner.includes()}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* pump with vtune held at vmid
{instance("xbias", "bias")}
vtm vtune 0 dc {vmid:.4f} ac 1
{instance("xpump", "cp")}
{buffered("up", 0)}
{buffered("upb", "{vdd}")}
{buffered("dn", 0)}
{buffered("dnb", "{vdd}")}
{code_bits("icp", NOMINAL_CODE, 3)}
{code_bits("bal", BALANCE_CODE, BALANCE_BITS)}
{code_bits("force", 0, 2)}

* filter alone
vfm fvtune 0 dc {vmid:.4f} ac 1
xfilter fvtune 0 loop_filter

.control
set num_threads=1
{control}
ac lin 1 10k 10k
let y_re = real(i(vfm))
let y_im = imag(i(vfm))
echo "filter_low_re = $&y_re"
echo "filter_low_im = $&y_im"
destroy all
ac lin 1 20meg 20meg
let y_re = real(i(vfm))
let y_im = imag(i(vfm))
let c_pump = -imag(i(vtm)) / (2 * pi * 20e6)
echo "filter_high_re = $&y_re"
echo "filter_high_im = $&y_im"
echo "pump_cap_f = $&c_pump"
.endc
.end
"""


def filter_values(low, high):
    """R, C1 and C2 from the filter's admittance, drawn by the source, at 10 kHz and 20 MHz."""
    y_low, y_high = -low, -high
    w_low, w_high = 2 * math.pi * 10e3, 2 * math.pi * 20e6
    total = y_low.imag / w_low
    if not total > 0:
        raise BenchError(f"the filter shows no capacitance at 10 kHz ({y_low})")

    # The rest beside C1 + C2 is w^2 R C1^2 / (1 + j w R C1), whose inverse splits into R and C1
    rest = 1 / (y_high - 1j * w_high * total)
    c1 = 1 / (w_high * rest.imag) if rest.imag > 0 else -1.0
    r = 1 / (w_high ** 2 * c1 ** 2 * rest.real) if rest.real > 0 else -1.0
    c2 = total - c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"the filter admittance gives R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def detector_deck(corner, balance=None):
    balance = BALANCE_CODE if balance is None else balance
    step = DETECTOR_SKEW_STEP
    first = DETECTOR_FIRST_SKEW - step
    reads = []
    for k in range(1, DETECTOR_CYCLES + 1):
        reads += ["let skew_s = -1", "let charge = 0",
                  f"meas tran skew_s trig v(ref_dly) val=$&half rise={k + 1} targ v(div) val=$&half rise={k + 1}",
                  f"meas tran charge integ i(vtp) from={(k - 0.4) * T_REF:.4e} to={(k + 0.6) * T_REF:.4e}",
                  f'echo "detector_skew_{k} = $&skew_s"', f'echo "detector_charge_{k} = $&charge"']
        if k == DETECTOR_ALIGNED:
            reads += ["let up_s = -1", "let dn_s = -1",
                      f"meas tran up_s trig v(up) val=$&half rise={k + 1} targ v(up) val=$&half fall={k + 1}",
                      f"meas tran dn_s trig v(dn) val=$&half rise={k + 1} targ v(dn) val=$&half fall={k + 1}",
                      'echo "up_width = $&up_s"', 'echo "dn_width = $&dn_s"']
    reads = "\n".join(reads)
    return f"""* detector and pump, charge per cycle
{corner.includes()}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* clocks with real edges through kit clock buffers, div {step * 1e12:g} ps later each cycle
vref ref_src 0 pulse(0 {{vdd}} 1n 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})
vdiv div_src 0 pulse(0 {{vdd}} {1e-9 + first:.4e} 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF + step:.4e})
rref ref_src ref_in 50
rdiv div_src div_in 50
xbref ref_in 0 0 vdig vdig ref_dly sky130_fd_sc_hd__clkbuf_4
xbdiv div_in 0 0 vdig vdig div sky130_fd_sc_hd__clkbuf_4
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler
cw_div div 0 15f ; 150 um to detector, sampler, logic

* detector into the pump, vtune held at vmid, sampler as the inputs' other load
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xbbpd vdd 0 ref_dly div late bbpd
{instance("xbias", "bias")}
vtp vtune 0 {corner.vmid:.4f}
{instance("xpump", "cp")}
{code_bits("icp", NOMINAL_CODE, 3)}
{code_bits("bal", balance, BALANCE_BITS)}
{code_bits("force", 0, 2)}

.control
set num_threads=1
tran 5p {(DETECTOR_CYCLES + 0.7) * T_REF:.4e} 0 5p
let half = v(vdd)[0] / 2
{reads}
.endc
.end
"""


def dtc_deck(corner):
    codes = " ".join(str(code) for code in DTC_CODES)
    sources = "\n".join(f"vcode{bit} code{bit}_in 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
                        f"xbcode{bit} code{bit}_in 0 0 vdig vdig code{bit} sky130_fd_sc_hd__buf_2"
                        for bit in range(8))
    return f"""* dtc delay against code
{corner.includes()}
.options method=trap
.param code=0
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 0.9n 200p 200p 4.8n 10n)
rref ref_src ref 50
{sources}
{instance("xbias", "bias")}
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
xdtc vdd 0 ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xbbpd vdd 0 ref_dly div late bbpd
vdiv div 0 0
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler

.control
set num_threads=1
foreach value {codes}
  alterparam code = $value
  reset
  tran 2p 3n 0 2p
  let half = v(vdd)[0] / 2
  let delay = -1
  meas tran delay trig v(ref) val=$&half rise=1 targ v(ref_dly) val=$&half rise=1
  echo "delay_code$value = $&delay"
  destroy all
end
.endc
.end
"""


def sampler_deck(corner):
    legs = [port for port in subckt_ports(ROOT / "spice/bias.spice", "bias") if port not in ("vdd", "vss", "bias")]
    diodes = "\n".join(f"xm{leg} {leg} {leg} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                        for leg in legs)
    codes = "\n".join(f"xbcode{bit} {'code_high' if bit == 7 else 0} 0 0 vdig vdig code{bit} sky130_fd_sc_hd__buf_2"
                       for bit in range(8))
    return f"""* sampler offset
{corner.includes()}
.options method=trap
.param shift=0
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* bias the DTC, with any other leg into a diode of its own
{instance("xbias", "bias")}
{diodes}

* Sine sources squared by a small buffer, ref starting high, ck at twice the div rate. div comes
* 20 ps later each cycle, so the second cycle, which is read, follows an early decision as in the
* bbpd bench's sweep. The sampler keeps about 2 ps of memory of its last decision.
vref ref_src 0 sin({{vdd/2}} {{vdd/2}} 100meg 0 0 90)
vck ck_src 0 sin({{vdd/2}} {{vdd/2}} {{2/10.02n}} 0 0 {{-90-360*shift/5.01n}})
vmod mod_src 0 sin({{vdd/2}} {{vdd/2}} {{1/10.02n}} 0 0 {{-135-360*shift/10.02n}})
xsref ref_src 0 0 vdig vdig ref sky130_fd_sc_hd__clkbuf_1
xsck ck_src 0 0 vdig vdig ck sky130_fd_sc_hd__clkbuf_1
xsmod mod_src 0 0 vdig vdig m2 sky130_fd_sc_hd__clkbuf_1

* ref_dly from the reference buffer and the DTC at code 128, as in the top
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
vcode_high code_high 0 {{vdd}}
{codes}
xdtc vdd 0 ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc

* div from the MMD's retiming flop and clkbuf_16, loaded by its capture flops
xretime vdd 0 ck m2 divq retime
cw_divq divq 0 1f ; 10 um
xdivbuf divq 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_16
cw_div_mmd div 0 6f ; 60 um, to the capture flops and the port
xcap0 div 0 0 0 vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xcap1 div 0 0 0 vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xcap2 div 0 0 0 vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xcap3 div 0 0 0 vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xcap4 div 0 0 0 vdd vdd ext ext_n sky130_fd_sc_hd__dfxbp_1

* detectors on the top's wires, late into a logic flop
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler
cw_div div 0 15f ; 150 um to detector, sampler, logic
xbbpd vdd 0 ref_dly div late bbpd
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xflop div late 0 0 vdig vdig sign sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* align div with ref_dly in the second cycle
tran 5p 20n 0 5p
let half = v(vdd)[0] / 2
let skew_s = -1
meas tran skew_s trig v(ref_dly) val=$&half rise=2 targ v(div) val=$&half rise=2
if skew_s = -1
  echo "error: no second div or ref_dly edge to align"
  quit 1
end
echo "sampler_aligned_skew = $&skew_s"
set aligned = "$&skew_s"
destroy all
let low = {SAMPLER_LOW:g} - $aligned
let high = {SAMPLER_HIGH:g} - $aligned

* bisect on the shift and read the second cycle, whose ref_dly fall is the third
let step = 0
while step < {SAMPLER_STEPS}
  let middle = (low + high) / 2
  alterparam shift = $&middle
  reset
  tran 5p 25n 0 5p
  let half = v(vdd)[0] / 2
  let skew_s = -1
  let fall_s = -1
  let after = -1
  meas tran skew_s trig v(ref_dly) val=$&half rise=2 targ v(div) val=$&half rise=2
  meas tran fall_s when v(ref_dly)=$&half fall=3
  let at_after = fall_s + 0.5n
  meas tran after find v(late) at=$&at_after
  echo "sampler_skew_$&step = $&skew_s"
  echo "sampler_late_$&step = $&after"
  if after > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
.endc
.end
"""


def read(text, name):
    return measure.read_figure(text, name)


def pump_fit(corner):
    text = ngspice(corner, "pump", pump_deck(corner))
    up = [read(text, f"icp_up_code{code}_a") for code in range(TRIM_CODES)]
    down = [read(text, f"icp_dn_code{code}_a") for code in range(TRIM_CODES)]
    if not all(u > 0 and d > 0 for u, d in zip(up, down)):
        raise BenchError(f"the pump does not source and sink at every code ({up}, {down})")
    if not all(b > a for a, b in zip(up, up[1:])):
        raise BenchError(f"the up current does not rise with code ({up})")
    low = complex(read(text, "filter_low_re"), read(text, "filter_low_im"))
    high = complex(read(text, "filter_high_re"), read(text, "filter_high_im"))
    r, c1, c2 = filter_values(low, high)
    pump_cap = read(text, "pump_cap_f")
    if not 0 < pump_cap < 2e-12:
        raise BenchError(f"the pump shows {pump_cap:.3g} F at vtune")
    icp = [(u + d) / 2 for u, d in zip(up, down)]
    return {"icp_a_code": icp, "up": up, "down": down, "r_ohm": r, "c1_filter_f": c1, "c2_filter_f": c2,
            "pump_cap_f": pump_cap}


def detector_fit(corner, balance=None, name="detector"):
    text = ngspice(corner, name, detector_deck(corner, balance))
    skews = np.array([read(text, f"detector_skew_{k}") for k in range(1, DETECTOR_CYCLES + 1)])
    charges = np.array([read(text, f"detector_charge_{k}") for k in range(1, DETECTOR_CYCLES + 1)])
    if np.any(np.abs(skews) > 0.5e-9):
        raise BenchError(f"detector skews {skews} lie outside the sweep")
    gain, offset = np.polyfit(skews, charges, 1)
    if not gain > 0:
        raise BenchError(f"the pump's charge does not rise with a late divider edge ({charges})")
    up_width, dn_width = read(text, "up_width"), read(text, "dn_width")
    if not (0 < up_width < 1e-9 and 0 < dn_width < 1e-9):
        raise BenchError(f"reset pulses of {up_width:.3g} s and {dn_width:.3g} s")
    reset = (up_width + dn_width) / 2

    # Charge at zero error, as a share of the pump current through the reset pulse
    return {"t_reset_s": reset, "cp_mismatch": offset / (gain * reset), "detector_gain_a": gain,
            "reset_charge_c": offset}


def dtc_fit(corner):
    text = ngspice(corner, "dtc", dtc_deck(corner))
    delays = np.array([read(text, f"delay_code{code}") for code in DTC_CODES])
    codes = np.array(DTC_CODES, float)
    step, offset = np.polyfit(codes, delays, 1)
    if not step > 0:
        raise BenchError(f"the DTC delay does not rise with code ({delays})")
    inl = float(np.max(np.abs(delays - (offset + step * codes))))
    return {"dtc_offset_s": float(delays[0]), "dtc_step_s": float(step), "dtc_inl_s": inl}


def sampler_fit(corner):
    text = ngspice(corner, "sampler", sampler_deck(corner))
    skews, decisions = [], []
    for step in range(SAMPLER_STEPS):
        skew, level = read(text, f"sampler_skew_{step}"), read(text, f"sampler_late_{step}")
        if skew == -1 or level < -0.5:
            raise BenchError(f"the sampler's step {step} was not measured")
        skews.append(skew)
        decisions.append(level > corner.vdd / 2)
    return {"sampler_offset_s": sampler_offset(skews, decisions)}


def sampler_offset(skews, decisions):
    """Skew (div minus ref_dly) between the latest early decision and the earliest late one."""
    skews, decisions = np.asarray(skews, float), np.asarray(decisions, bool)
    if len(skews) != len(decisions) or len(skews) < 2:
        raise MeasureError("the sampler needs a decision for each skew, and at least two")
    if decisions.all() or not decisions.any():
        raise MeasureError("every decision in the sweep is the same")
    early, late = skews[~decisions].max(), skews[decisions].min()
    if not early < late:
        raise MeasureError(f"an early decision at {early:.3g} s lies above a late one at {late:.3g} s")
    return float((early + late) / 2)


# Loop at each lock target

def oscillator_bands(corner):
    """Band curves at vmid and vmid +- 0.3 V, every band side by side."""
    low, high = corner.vmid - GAIN_STEP, corner.vmid + GAIN_STEP
    runs = [lambda index=index: oscillator_run(corner, index, [low, corner.vmid, high], f"band{index}")
            for index in range(BANDS)]
    bands = [Band(index, corner.vmid, points) for index, points in enumerate(side_by_side(runs))]
    for band in bands:
        if not 0 < band.capacitance(corner.vmid) < 5e-12:
            raise BenchError(f"band {band.index}: vtune shows {band.capacitance(corner.vmid):.3g} F")
    for band in bands:
        say(f"band {band.index}: {band.f_mid / 1e9:.4f} GHz at vmid, {band.kvco / 1e6:.1f} MHz/V, "
            f"{band.capacitance(corner.vmid) * 1e15:.0f} fF on vtune")
    return bands


def lock_points(corner, bands):
    """The local slope and vtune capacitance at each target's lock point, one run for each band in use.

    Each lock point gets plateaus below, above and below it again, and the two
    readings below are averaged, which takes out the oscillator's own slow drift
    from its start.
    """
    chosen = {}
    for target in TARGETS:
        index, volts = search_band(bands, target, corner)
        chosen.setdefault(index, []).append((target, volts))

    def local(index, entries):
        plateaus = [volts + side for _, volts in entries for side in (-LOCAL_STEP, LOCAL_STEP, -LOCAL_STEP)]
        return oscillator_run(corner, index, plateaus, f"local{index}")

    runs = side_by_side([lambda index=index, entries=entries: local(index, entries)
                         for index, entries in sorted(chosen.items())])
    locks = {}
    for (index, entries), points in zip(sorted(chosen.items()), runs):
        for number, (target, volts) in enumerate(entries):
            locks[target] = local_lock(index, target, points[3 * number:3 * number + 3])
            say(f"{target / 1e9:.4f} GHz: band {index}, {locks[target]['kvco_hz_per_v'] / 1e6:.1f} MHz/V and "
                f"{locks[target]['vtune_cap_f'] * 1e15:.0f} fF on vtune at {locks[target]['vtune_v']:.3f} V")
    return locks


def local_lock(index, target, points):
    """Lock voltage, slope and vtune capacitance from readings below, above and below again."""
    (low, f_first, q_first), (high, f_high, q_high), (_, f_last, q_last) = points
    f_low, q_low = (f_first + f_last) / 2, (q_first + q_last) / 2
    slope = (f_high - f_low) / (high - low)
    if not slope > 0:
        raise BenchError(f"band {index}: no positive slope between {low:.3f} and {high:.3f} V")
    capacitance = (q_high - q_low) / (high - low)
    if not 0 < capacitance < 5e-12:
        raise BenchError(f"band {index}: vtune shows {capacitance:.3g} F between {low:.3f} and {high:.3f} V")
    return {"band": index, "vtune_v": low + (target - f_low) / slope, "kvco_hz_per_v": slope,
            "vtune_cap_f": capacitance}


def gain_readings(band, corner, ratio):
    """Every (middle, side, difference) that the logic can read, each count floor or floor + 1 of its mean.

    A middle count of 2048 or more sends the logic to the lower tap, so the
    side counted can change with the middle reading.
    """
    step = corner.vdd * FORCE_SHARE
    scale = GAIN_CYCLES / (ratio * F_REF)
    readings = set()
    exact = round(band.frequency(corner.vmid) * scale, 9)
    for middle in sorted({math.floor(exact), math.ceil(exact)}):
        upper = middle < GAIN_CYCLES
        side_exact = round(band.frequency(corner.vmid + (step if upper else -step)) * scale, 9)
        for side in sorted({math.floor(side_exact), math.ceil(side_exact)}):
            readings.add((middle, side, side - middle if upper else middle - side))
    return sorted(readings)


def loop_for(fit, lock, ratio, difference):
    """The loop with the Icp code that the logic picks from a count difference."""
    code, wanted = trim_code(difference)
    c2 = fit["c2_filter_f"] + fit["pump_cap_f"] + lock["vtune_cap_f"]
    loop = Loop(icp=fit["icp_a_code"][code] * fit["detector_ratio"], kvco=lock["kvco_hz_per_v"], r=fit["r_ohm"],
                c1=fit["c1_filter_f"], c2=c2, ratio=ratio)
    return loop, code, wanted


def loop_at(fit, band, lock, target, corner):
    """The loop after bank search and Icp trim at one target, from the counts' floors."""
    ratio = target / F_REF
    _, _, difference = gain_counts(band, corner, ratio)
    loop, code, wanted = loop_for(fit, lock, ratio, difference)
    return loop, code, wanted, difference


def plant_lines(fit, bands, corner):
    """The fitted plant, one name and value a line in SI units."""
    values = {"f_ref": F_REF, "vdd": corner.vdd, "vtune_min": corner.vtune_min, "vtune_max": corner.vtune_max}
    for code, current in enumerate(fit["icp_a_code"]):
        values[f"icp_a_code{code}"] = current * fit["detector_ratio"]
    values |= {"cp_mismatch": fit["cp_mismatch"], "t_reset_s": fit["t_reset_s"], "r_ohm": fit["r_ohm"],
               "c1_f": fit["c1_filter_f"], "c2_f": fit["c2_f"]}
    for band in bands:
        values[f"band_f_vmid_hz_{band.index}"] = band.f_mid
    for band in bands:
        values[f"band_kvco_hz_per_v_{band.index}"] = band.kvco
    for band in bands:
        values[f"band_kvco2_hz_per_v2_{band.index}"] = band.kvco2
    values |= {key: fit[key] for key in ("dtc_offset_s", "dtc_step_s", "dtc_inl_s", "sampler_offset_s",
                                         "sampler_noise_s")}

    values["bal_step_s"] = fit["bal_step_s"]

    # The oscillator's slow bias settling needs a run far longer than this
    # bench's, so it stands at zero, which the plant reads as settled
    values["bias_offset_hz"] = 0.0
    values["bias_tau_s"] = 0.0
    heading = (f"# Generated by the model bench (benches/loop.py --model with model/bench.py, make model CORNER={corner.name}) "
               f"from transistor runs at corner {corner.name} (schematics, the divide-by-2 from its extracted layout)")
    return [heading] + [f"{name} {value:.9g}" for name, value in values.items()]


def read_plant(text):
    """Names and values of a plant file. A line that is not one name and one number is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"plant line {number} is not one name and one number: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"plant line {number}: {words[1]!r} is not a number") from None
        if words[0] in values:
            raise BenchError(f"plant line {number}: {words[0]} stands twice")
        values[words[0]] = value
    return values


def plant_distance(fitted, committed):
    """Largest difference in % between two plants over the fields the logic depends on, and its field.

    Currents, filter parts, slopes and the DTC step count relative to their
    committed values, a band's frequency relative to its tuning range over the
    window, and the sampler's offset relative to the DTC step.
    """
    names = ([f"icp_a_code{code}" for code in range(TRIM_CODES)] + ["r_ohm", "c1_f", "c2_f", "dtc_step_s"]
             + [f"band_kvco_hz_per_v_{index}" for index in range(BANDS)])
    scales = {name: committed.get(name) for name in names}
    window = committed.get("vtune_max", 0.0) - committed.get("vtune_min", 0.0)
    for index in range(BANDS):
        slope = committed.get(f"band_kvco_hz_per_v_{index}")
        scales[f"band_f_vmid_hz_{index}"] = None if slope is None else slope * window
    scales["sampler_offset_s"] = committed.get("dtc_step_s")
    worst, field = -1.0, None
    for name, scale in scales.items():
        if name not in fitted or name not in committed or scale is None:
            raise BenchError(f"plant field {name} is missing from one of the plants")
        if not scale != 0:
            raise BenchError(f"plant field {name} has no scale to compare against")
        share = 100 * abs(fitted[name] - committed[name]) / abs(scale)
        if share > worst:
            worst, field = share, name
    return worst, field


def real_number_loop(corner, plant):
    """Cold start of the logic around the fitted plant at 31.25, with the plant's assertions."""
    sources = [ROOT / line.strip() for line in (ROOT / "rtl/sources.f").read_text().splitlines() if line.strip()]
    sources += [ROOT / "model" / name for name in ("plant_models.sv", "plant.sv", "plant_loop.sv")]
    image = corner.folder / "plant_loop.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "plant_loop", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the real-number loop: {done.stderr.strip()[:400]}")
    say("running the real-number loop from a cold start at 31.25")
    done = subprocess.run(["vvp", "-n", str(image), f"+plant={plant}", "+ratio=31.25"],
                          cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (corner.folder / "plant_loop.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"the real-number loop stopped with exit {done.returncode}; see plant_loop.log")
    return read(text, "lock_cycles"), read(text, "failures")


def measure_blocks(corner):
    """Pump, detector, DTC, sampler and band runs side by side, then the lock points."""
    pump, detector, probe, dtc, sampler, bands = side_by_side([
        lambda: pump_fit(corner), lambda: detector_fit(corner),
        lambda: detector_fit(corner, BALANCE_CODE + BALANCE_PROBE, "detector_balance"),
        lambda: dtc_fit(corner), lambda: sampler_fit(corner), lambda: oscillator_bands(corner)])
    fit = pump | detector | dtc | sampler
    fit["bal_step_s"] = balance_step(detector, probe, BALANCE_PROBE)
    return fit, bands, lock_points(corner, bands)


def balance_step(detector, probe, steps):
    """Detector error that one balance step stands for, from the charge at zero error at two codes."""
    offsets = [run["reset_charge_c"] / run["detector_gain_a"] for run in (detector, probe)]
    return (offsets[1] - offsets[0]) / steps


def close_loops(corner):
    """Fit the blocks at the corner and close the loop at every lock target; return the fit, bands and lock points."""

    # Measure the blocks
    fit, bands, locks = measure_blocks(corner)
    nominal = fit["icp_a_code"][NOMINAL_CODE]

    # Scale every code by the charge per second of error that the detector and
    # pump deliver together, which differs from the pump's held current.
    fit["detector_ratio"] = fit["detector_gain_a"] / nominal

    icp_r = nominal * fit["r_ohm"]
    figures = {
        "icp_code0_ua": fit["icp_a_code"][0] * 1e6,
        "icp_nominal_ua": nominal * 1e6,
        "icp_code7_ua": fit["icp_a_code"][-1] * 1e6,
        "filter_r_kohm": fit["r_ohm"] / 1e3,
        "filter_c1_pf": fit["c1_filter_f"] * 1e12,
        "filter_c2_pf": fit["c2_filter_f"] * 1e12,
        "pump_cap_pf": fit["pump_cap_f"] * 1e12,
        "icp_r_v": icp_r,
        "icp_r_error_pct": 100 * (icp_r / ICP_R_DESIGN - 1),
        "cp_mismatch_pct": 100 * fit["cp_mismatch"],
        "t_reset_ps": fit["t_reset_s"] * 1e12,
        "detector_gain_ua": fit["detector_gain_a"] * 1e6,
        "detector_ratio": fit["detector_ratio"],
        "dtc_offset_ps": fit["dtc_offset_s"] * 1e12,
        "dtc_step_ps": fit["dtc_step_s"] * 1e12,
        "dtc_inl_ps": fit["dtc_inl_s"] * 1e12,
        "sampler_offset_ps": fit["sampler_offset_s"] * 1e12,
        "bal_step_ps": fit["bal_step_s"] * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Close the loop at each lock target for every count reading the logic can get
    stopped = set()
    fit["targets"] = {}
    for target in TARGETS:
        lock = locks[target]
        band = bands[lock["band"]]
        ratio = target / F_REF
        results = []
        for middle, side, difference in gain_readings(band, corner, ratio):
            loop, code, wanted = loop_for(fit, lock, ratio, difference)
            bandwidth, margin = loop.bandwidth_hz(), loop.phase_margin_deg()
            results.append((bandwidth, margin))
            if code in (0, TRIM_CODES - 1):
                stopped.add(lock["band"])
            say(f"{target / 1e9:.4f} GHz: band {lock['band']}, vtune {lock['vtune_v']:.3f} V, "
                f"Kvco {lock['kvco_hz_per_v'] / 1e6:.1f} MHz/V local, {band.kvco / 1e6:.1f} at vmid, "
                f"counts {middle} and {side}, difference {difference}, multiplier {wanted:.3f}, code {code}, "
                f"C2 {loop.c2 * 1e12:.3f} pF, crossover {loop.crossover_hz() / 1e6:.3f} MHz, "
                f"bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.2f} deg")
            print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
            print(f"phase_margin_deg = {margin:.3f}")
        say(f"{target / 1e9:.4f} GHz over {len(results)} readings: bandwidth "
            f"{min(r[0] for r in results) / 1e6:.3f} to {max(r[0] for r in results) / 1e6:.3f} MHz, "
            f"margin at least {min(r[1] for r in results):.2f} deg")
        loop, code, _, _ = loop_at(fit, band, lock, target, corner)
        fit["targets"][target] = {**lock, "icp_code": code, "loop": loop}
    print(f"trim_end_stops = {len(stopped)}")
    mid = locks[3.125e9]
    fit["c2_f"] = fit["c2_filter_f"] + fit["pump_cap_f"] + mid["vtune_cap_f"]
    fit["c1_f"] = fit["c1_filter_f"]
    fit["ratio"] = 3.125e9 / F_REF
    fit["icp_a"] = fit["targets"][3.125e9]["loop"].icp
    print(f"vtune_cap_pf = {mid['vtune_cap_f'] * 1e12:.4g}")
    print(f"c2_total_pf = {fit['c2_f'] * 1e12:.4g}")

    fit["bands"] = bands
    fit["f_ref"] = F_REF
    return fit, bands, locks


def print_fractional_spur(fit):
    """Print the worst fractional spur after LMS convergence."""
    from model.spurs import SpurError, worst_fractional_spur
    try:
        print(f"fractional_spur_dbc = {worst_fractional_spur(fit, say):.2f}")
    except SpurError as error:
        raise BenchError(f"fractional spur: {error}") from None


def check_plant(corner, fit, bands):
    """Write the fitted plant, compare it with the committed one and run the real-number loop on it."""
    plant = corner.folder / f"plant_{corner.name}.txt"
    plant.write_text("\n".join(plant_lines(fit, bands, corner)) + "\n")
    say(f"plant written to {plant}")
    committed = ROOT / "tests" / "cases" / f"plant_{corner.name}.txt"
    if committed.exists():
        distance, field = plant_distance(read_plant(plant.read_text()), read_plant(committed.read_text()))
        say(f"the fit lies {distance:.3f} % from {committed.relative_to(ROOT)}, most in {field}")
        print(f"plant_distance_pct = {distance:.4g}")
    else:
        say(f"no committed plant {committed.relative_to(ROOT)}, so plant_distance_pct is not measured")
    lock_cycles, failures = real_number_loop(corner, plant)
    print(f"rnm_lock_us = {lock_cycles * T_REF * 1e6:.2f}")
    print(f"rnm_failures = {failures:.0f}")
