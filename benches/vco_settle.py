"""Oscillator settling figures from the vco_settle and vco_review decks"""

import os
import sys
from pathlib import Path

import measure

NS = 1e-9

# vco_settle deck's timing
SETTLE_END = 100 * NS
DRIFT_START = 200 * NS
SHARED_STEP = 400 * NS
VTUNE_STEP = 500 * NS
HOLD = 100 * NS
DRIFT_WINDOW = 10 * NS
STEP_WINDOW = 10 * NS
SHARE_WINDOW = 2 * NS
SHARE_TIME = 5 * NS

# vco_review deck's timing
REVIEW_STEP = 250 * NS
REVIEW_READ = 430 * NS


def say(text):
    print(f"vco_settle: {text}", flush=True)


def tank_edges(columns):
    return measure.crossings(columns["time"], columns["vdiff"], 0.0, "rise", hysteresis=0.05)


def settle_figures(folder):
    """Drift, shared-step move and fast share of one vco_settle run."""
    columns = measure.read_wrdata(folder / "settle.dat", ["vdiff", "v(xbias.pb)"])
    edges = tank_edges(columns)
    say(f"{len(edges)} tank cycles up to {columns['time'][-1] / NS:.1f} ns")

    # largest move over any 100 ns with vtune held
    centres, values = measure.window_frequencies(edges, DRIFT_START, SHARED_STEP, DRIFT_WINDOW)
    for centre, value in zip(centres, values):
        say(f"held: {value / 1e9:.6f} GHz about {centre / NS:.0f} ns")
    drift = measure.largest_span_move(centres, values, HOLD) / 1e6

    # shared line step, scaled to 1 mV of the line
    time, line = columns["time"], columns["v(xbias.pb)"]
    before = measure.window_means(time, line, [SHARED_STEP], STEP_WINDOW)[0]
    after = measure.window_means(time, line, [SHARED_STEP + HOLD], STEP_WINDOW)[0]
    line_mv = (after - before) * 1e3
    if abs(line_mv) < 0.1:
        raise measure.MeasureError(f"the shared line moved {line_mv:.4f} mV, too little to scale")
    move = measure.step_move(edges, SHARED_STEP, HOLD, STEP_WINDOW) / 1e6
    say(f"shared line moved {line_mv:.3f} mV, frequency {move:.4f} MHz in 100 ns")

    # vtune step
    share = measure.step_share(edges, VTUNE_STEP, SHARE_TIME, HOLD, SHARE_WINDOW)
    one_ns = measure.step_share(edges, VTUNE_STEP, 1 * NS, HOLD, SHARE_WINDOW)
    total = (measure.frequency(edges, VTUNE_STEP + HOLD - STEP_WINDOW, VTUNE_STEP + HOLD)
             - measure.frequency(edges, VTUNE_STEP - STEP_WINDOW, VTUNE_STEP)) / 1e6
    say(f"vtune step moved {total:.3f} MHz, {one_ns:.3f} of it within 1 ns")
    return {"drift_mhz": drift, "bias_step_mhz": abs(move) / abs(line_mv), "fast_share": share,
            "share_1ns": one_ns, "step_move_mhz": total}


def review_figures(folder):
    """Start-up drift and the held step's shares, from a held run and a stepped run."""
    held = measure.read_wrdata(folder / "review_held.dat", ["vdiff"])
    stepped = measure.read_wrdata(folder / "review_step.dat", ["vdiff"])
    held_edges, step_edges = tank_edges(held), tank_edges(stepped)

    # start-up drift from 100 ns to 2 us
    centres, values = measure.window_frequencies(held_edges, 100 * NS, 2000 * NS, 20 * NS)
    for centre, value in zip(centres[::5], values[::5]):
        say(f"held: {value / 1e9:.5f} GHz about {centre / NS:.0f} ns")
    first = measure.frequency(held_edges, 95 * NS, 105 * NS)
    last = measure.frequency(held_edges, 1990 * NS, 2000 * NS)
    tau = measure.settling_time(centres, values, 0.632) - centres[0]
    worst = measure.largest_span_move(centres[centres >= 200 * NS], values[centres >= 200 * NS], 100 * NS) / 1e6

    # step against the held run over the same windows
    def gap(offset, width):
        begin = REVIEW_STEP + offset - width / 2
        return (measure.frequency(step_edges, begin, begin + width)
                - measure.frequency(held_edges, begin, begin + width))

    base = gap(-5 * NS, 10 * NS)
    final = gap(REVIEW_READ, 10 * NS) - base
    shares = {offset: (gap(offset * NS, 2 * NS) - base) / final for offset in (1, 5)}
    offsets = [offset * NS for offset in range(5, 431, 5)]
    rest = [gap(offset, 10 * NS) - base for offset in offsets]
    rest_tau = measure.settling_time(offsets, rest, 0.632) - offsets[0]
    say(f"step: {shares[1] * final / 1e6:.3f} MHz within 1 ns, {final / 1e6:.3f} MHz 430 ns later")
    return {"startup_mhz": (last - first) / 1e6, "startup_tau_ns": tau / NS, "drift_mhz": worst,
            "share_1ns": shares[1], "fast_share": shares[5], "rest_tau_ns": rest_tau / NS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = review_figures(folder) if sys.argv[1:] == ["review"] else settle_figures(folder)
    except measure.MeasureError as error:
        print(f"vco_settle: error: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
