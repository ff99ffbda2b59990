"""Model bench"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

from model.cycles import CycleError  # noqa: E402
from model.equations import Loop, LoopError  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
TARGETS = [3.000e9, 3.0375e9, 3.075e9, 3.1125e9, 3.125e9, 3.150e9]
WINDOW_MARGIN = 0.4
BANDS = 8

# Gain measurement and Icp trim, as the logic runs them
GAIN_STEP = 0.3
FORCE_SHARE = 1 / 6
COUNT_CYCLES = 1024
TRIM_CODES = 8
NOMINAL_CODE = 3
BALANCE_CODE = 11

# The logic counts 1024 cycles at vmid and then at the ladder tap on the lock
# point's side (vmid +- vdd / 6), and sets the trim multiplier to TRIM_TARGET
# eighths of a count over that half-window difference, which holds Icp Kvco / N
# at the lock point. TRIM_TARGET is the reset value of the logic's own register.
# Code c gives 0.4 + 0.2 c of the nominal reference, because the slow corner's
# lock points near the top of the window need 1.5 times it while tt sits at code 3.
TRIM_TARGET = 133

# Icp x R that the filter was sized for, from the pump at the nominal code and
# balance code and the filter resistor at tt
ICP_R_DESIGN = 1.251

# Oscillator runs: a short kick starts the tank at full swing, then each vtune
# plateau settles before its frequency and charge are read. The first plateau
# is longer because the tail's bias filter settles over about 16 ns and moves
# the frequency by a few MHz at slow while it does.
KICK_A = 5e-3
START = 5e-9
PLATEAU = 4e-9
RAMP = 0.2e-9
READ = 1.5e-9
STEP = 6e-12
LOCAL_STEP = 0.04

# Wire from the pump to the filter and oscillator, as in the analog top
CW_VTUNE = 10e-15

# Sampler run: bisection on the source skew of div against ref_dly. The larger
# load on div delays it by about 19 ps at tt, which the measured skew at the
# sampler's inputs includes.
SAMPLER_LOW = -60e-12
SAMPLER_HIGH = 30e-12
SAMPLER_STEPS = 9

DTC_CODES = [0, 128, 255]

# Detector run: the divider edge moves from 100 ps early to 100 ps late
DETECTOR_CYCLES = 3
DETECTOR_SKEW_STEP = 100e-12
DETECTOR_FIRST_SKEW = -100e-12
DETECTOR_ALIGNED = 2


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff") from None
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        self.vmid = self.vdd / 2
        self.vtune_min = WINDOW_MARGIN
        self.vtune_max = self.vdd - WINDOW_MARGIN

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"'


def ngspice(corner, name, deck):
    """Run one deck in the corner's folder and return its log."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True)
    say(f"ran {name} in {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU")
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = failed_lines(text)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def failed_lines(text):
    """Lines of an ngspice log that void its run.

    The varactor model's cosh() overflows in the first Newton steps of an
    oscillator's operating point, which ngspice then finds by gmin or source
    stepping. That message is accepted only where a transient went on to finish.
    """
    finished = "No. of Data Rows" in text
    return [line for line in text.splitlines()
            if (line.lower().startswith(("error", "fatal")) and not (finished and "out of range for cosh" in line))
            or "simulation(s) aborted" in line or "Timestep too small" in line]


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


def oscillator_deck(corner, band, plateaus):
    points = [f"0 {plateaus[0]:.5f}"]
    for index, (volts, end) in enumerate(zip(plateaus, plateau_times(len(plateaus)))):
        points.append(f"{end:.4e} {volts:.5f}")
        if index + 1 < len(plateaus):
            points.append(f"{end + RAMP:.4e} {plateaus[index + 1]:.5f}")
    stop = plateau_times(len(plateaus))[-1]
    return f"""* oscillator band {band}
{corner.includes()}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vvt vtune 0 pwl({" ".join(points)})
{code_bits("bank", band, 3)}

* oscillator, tank and divide-by-2 with the divider's converter and its dummy
xbias vdd 0 bias bias
xvco vdd 0 tank_p tank_n vtune bank0 bank1 bank2 bias vco
xcoil tank_p tank_n coil
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n bias div2
xconv_mmd vdd 0 i_p i_n ck_mmd bias cml2cmos
xconv_dummy vdd 0 q_p q_n dummy_out bias cml2cmos
cw_vtune vtune 0 {CW_VTUNE:g} ; 100 um pump to filter and oscillator
cw_tank_p tank_p 0 5f ; 50 um to the divide-by-2
cw_tank_n tank_n 0 5f
cw_i_p i_p 0 20f ; 200 um bus along four lanes
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f
cw_ck_mmd ck_mmd 0 3f ; 30 um
cw_dummy dummy_out 0 2f

* Kick the tank for 140 ps so the oscillation starts at full swing at once.
ikick tank_n tank_p pulse(0 {KICK_A:g} 0 20p 20p 100p 1)
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17
.ic v(i_p)={{vdd-0.1}} v(i_n)={{vdd-0.3}}

.control
set num_threads=1
tran {STEP:g} {stop:.4e} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata band{band}.txt v(tank_p) v(tank_n) i(vvt)
.endc
.end
"""


def oscillator_run(corner, band, plateaus, tag):
    """Frequency and charge drawn from vtune at the end of each plateau."""
    ngspice(corner, f"oscillator_{tag}", oscillator_deck(corner, band, plateaus))
    waves = measure.read_wrdata(corner.folder / f"band{band}.txt", ["v(tank_p)", "v(tank_n)", "i(vvt)"])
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
        frequency = measure.frequency(inside)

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


def count(frequency, ratio):
    """Divider edges in COUNT_CYCLES reference cycles."""
    return math.floor(frequency * COUNT_CYCLES / (ratio * F_REF))


def gain_counts(band, corner, ratio):
    """Counts at vmid and at the forced tap on the lock point's side, and their difference.

    A count below COUNT_CYCLES at vmid puts the lock point above vmid, so the
    upper tap is counted, else the lower one.
    """
    step = corner.vdd * FORCE_SHARE
    middle = count(band.frequency(corner.vmid), ratio)
    if middle < COUNT_CYCLES:
        side = count(band.frequency(corner.vmid + step), ratio)
        return middle, side, side - middle
    side = count(band.frequency(corner.vmid - step), ratio)
    return middle, side, middle - side


def trim_code(difference, target=TRIM_TARGET):
    """Icp code that the logic picks from the half-window count difference, and the multiplier it wanted.

    Code c is taken while (3 + 2c) x 8 x difference <= 10 x target, which
    rounds target / 8 / difference to the nearest step of 0.4 + 0.2 c, ties
    upward, and stops at codes 0 and 7.
    """
    if difference <= 0:
        raise BenchError(f"count difference {difference} does not rise with vtune, so the logic flags calibration failure")
    code = 0
    for step in range(1, TRIM_CODES):
        if (3 + 2 * step) * 8 * difference <= 10 * target:
            code = step
    return code, target / 8 / difference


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
xbias vdd 0 bias bias
vtm vtune 0 dc {vmid:.4f} ac 1
xpump vdd 0 up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 force0 force1 bias cp
{buffered("up", 0)}
{buffered("upb", "{vdd}")}
{buffered("dn", 0)}
{buffered("dnb", "{vdd}")}
{code_bits("icp", NOMINAL_CODE, 3)}
{code_bits("bal", BALANCE_CODE, 4)}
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


def detector_deck(corner):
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
xbias vdd 0 bias bias
vtp vtune 0 {corner.vmid:.4f}
xpump vdd 0 up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 force0 force1 bias cp
{code_bits("icp", NOMINAL_CODE, 3)}
{code_bits("bal", BALANCE_CODE, 4)}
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
xbias vdd 0 bias bias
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
    return f"""* sampler offset
{corner.includes()}
.options method=trap
.param skew=0
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* one edge of each clock through kit clock buffers, div later by skew at the sources
vref ref_src 0 pulse(0 {{vdd}} 1n 100p 100p 1n 10n)
vdiv div_src 0 pulse(0 {{vdd}} {{1n+skew}} 100p 100p 1.5n 10n)
rref ref_src ref_in 50
rdiv div_src div_in 50
xbref ref_in 0 0 vdig vdig ref_dly sky130_fd_sc_hd__clkbuf_4
xbdiv div_in 0 0 vdig vdig div sky130_fd_sc_hd__clkbuf_4
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler
cw_div div 0 15f ; 150 um to detector, sampler, logic

xbbpd vdd 0 ref_dly div late bbpd
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xlate late 0 0 vdig vdig late_bit sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let low = {SAMPLER_LOW:g}
let high = {SAMPLER_HIGH:g}
let step = 0
while step < {SAMPLER_STEPS}
  let middle = (low + high) / 2
  alterparam skew = $&middle
  reset
  tran 2p 3n 0 2p
  let half = v(vdd)[0] / 2
  let skew_s = -1
  let fall_s = -1
  let after = -1
  meas tran skew_s trig v(ref_dly) val=$&half rise=1 targ v(div) val=$&half rise=1
  meas tran fall_s when v(ref_dly)=$&half fall=1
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


def detector_fit(corner, icp):
    text = ngspice(corner, "detector", detector_deck(corner))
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

def oscillator_fit(corner):
    """Band curves at vmid and vmid +- 0.3 V, then the local slope at each target's lock point."""
    low, high = corner.vmid - GAIN_STEP, corner.vmid + GAIN_STEP
    bands = [Band(index, corner.vmid, oscillator_run(corner, index, [low, corner.vmid, high], f"band{index}"))
             for index in range(BANDS)]
    for band in bands:
        if not 0 < band.capacitance(corner.vmid) < 5e-12:
            raise BenchError(f"band {band.index}: vtune shows {band.capacitance(corner.vmid):.3g} F")
    for band in bands:
        say(f"band {band.index}: {band.f_mid / 1e9:.4f} GHz at vmid, {band.kvco / 1e6:.1f} MHz/V, "
            f"{band.capacitance(corner.vmid) * 1e15:.0f} fF on vtune")

    chosen = {}
    for target in TARGETS:
        index, volts = search_band(bands, target, corner)
        chosen.setdefault(index, []).append((target, volts))
    locks = {}
    for index, entries in sorted(chosen.items()):
        plateaus = []
        for _, volts in entries:
            plateaus += [volts - LOCAL_STEP, volts + LOCAL_STEP]
        points = oscillator_run(corner, index, plateaus, f"local{index}")
        for number, (target, volts) in enumerate(entries):
            (v0, f0, _), (v1, f1, _) = points[2 * number], points[2 * number + 1]
            slope = (f1 - f0) / (v1 - v0)
            if not slope > 0:
                raise BenchError(f"band {index}: no positive slope at {volts:.3f} V")
            lock = v0 + (target - f0) / slope
            locks[target] = {"band": index, "vtune_v": lock, "kvco_hz_per_v": slope,
                             "vtune_cap_f": bands[index].capacitance(lock)}
    return bands, locks


def loop_at(fit, band, lock, target, corner):
    """The loop after bank search and Icp trim at one target."""
    ratio = target / F_REF
    _, _, difference = gain_counts(band, corner, ratio)
    code, wanted = trim_code(difference)
    c2 = fit["c2_filter_f"] + fit["pump_cap_f"] + lock["vtune_cap_f"]
    loop = Loop(icp=fit["icp_a_code"][code] * fit["detector_ratio"], kvco=lock["kvco_hz_per_v"], r=fit["r_ohm"],
                c1=fit["c1_filter_f"], c2=c2, ratio=ratio)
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
    values |= {key: fit[key] for key in ("dtc_offset_s", "dtc_step_s", "dtc_inl_s", "sampler_offset_s")}

    # The sampler's noise needs .noise, which this bench does not run yet
    values["sampler_noise_s"] = 0.0
    heading = f"# Plant fitted at corner {corner.name} by the model bench (model/bench.py) from schematic runs"
    return [heading] + [f"{name} {value:.9g}" for name, value in values.items()]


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


def main():
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Measure the blocks
    fit = pump_fit(corner)
    nominal = fit["icp_a_code"][NOMINAL_CODE]
    fit |= detector_fit(corner, nominal)

    # Scale every code by the charge per second of error that the detector and
    # pump deliver together, which differs from the pump's held current.
    fit["detector_ratio"] = fit["detector_gain_a"] / nominal
    fit |= dtc_fit(corner)
    fit |= sampler_fit(corner)
    bands, locks = oscillator_fit(corner)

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
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Close the loop at each lock target
    stopped = set()
    fit["targets"] = {}
    for target in TARGETS:
        lock = locks[target]
        band = bands[lock["band"]]
        loop, code, wanted, difference = loop_at(fit, band, lock, target, corner)
        bandwidth, margin = loop.bandwidth_hz(), loop.phase_margin_deg()
        if code in (0, TRIM_CODES - 1):
            stopped.add(lock["band"])
        say(f"{target / 1e9:.4f} GHz: band {lock['band']}, vtune {lock['vtune_v']:.3f} V, "
            f"Kvco {lock['kvco_hz_per_v'] / 1e6:.1f} MHz/V local, {band.kvco / 1e6:.1f} at vmid, "
            f"count difference {difference}, multiplier {wanted:.3f}, code {code}, "
            f"C2 {loop.c2 * 1e12:.3f} pF, crossover {loop.crossover_hz() / 1e6:.3f} MHz")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"phase_margin_deg = {margin:.3f}")
        fit["targets"][target] = {**lock, "icp_code": code, "loop": loop}
    print(f"trim_end_stops = {len(stopped)}")
    mid = locks[3.125e9]
    fit["c2_f"] = fit["c2_filter_f"] + fit["pump_cap_f"] + mid["vtune_cap_f"]
    fit["c1_f"] = fit["c1_filter_f"]
    fit["ratio"] = 3.125e9 / F_REF
    fit["icp_a"] = fit["targets"][3.125e9]["loop"].icp
    print(f"vtune_cap_pf = {mid['vtune_cap_f'] * 1e12:.4g}")
    print(f"c2_total_pf = {fit['c2_f'] * 1e12:.4g}")

    # Write the plant for the real-number loop
    plant = corner.folder / "plant.txt"
    plant.write_text("\n".join(plant_lines(fit, bands, corner)) + "\n")
    say(f"plant written to {plant}")
    lock_cycles, failures = real_number_loop(corner, plant)
    print(f"rnm_lock_us = {lock_cycles * T_REF * 1e6:.2f}")
    print(f"rnm_failures = {failures:.0f}")

    fit["bands"] = bands
    fit["f_ref"] = F_REF
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")
    return fit


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, LoopError, CycleError) as error:
        raise SystemExit(f"model: {error}") from None
