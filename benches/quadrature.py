"""Quadrature error from the quadrature deck"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import measure

NS = 1e-9
HYSTERESIS = 0.05


def say(text):
    print(f"quadrature: {text}", flush=True)


def spacings(i_edges, q_edges, ib_edges, qb_edges):
    """Phase in degrees from each I rise to the next Q, Ib and Qb rises, one row a full cycle.

    Each angle is taken against that cycle's own period, from its I rise to the next.
    """
    rows = []
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        q = q_edges[q_edges > start]
        if not len(q):
            break
        ib = ib_edges[ib_edges > q[0]]
        if not len(ib):
            break
        qb = qb_edges[qb_edges > ib[0]]
        if not len(qb):
            break
        period = stop - start
        rows.append([360 * (q[0] - start) / period, 360 * (ib[0] - q[0]) / period,
                     360 * (qb[0] - ib[0]) / period])
    return np.array(rows).reshape(-1, 3)


def quadrature(columns, settle, fin, least_cycles):
    """Mean deviation of the I-to-Q, Q-to-Ib and Ib-to-Qb spacings from 90 degrees, and the output rate."""
    time, vi, vq = columns["time"], columns["vi"], columns["vq"]
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError(f"the run ends at {time[-1] / NS:.2f} ns, before the {settle / NS:.2f} ns settling time")
    time, vi, vq = time[late], vi[late], vq[late]

    # Collect the four rising phases
    i_edges = measure.crossings(time, vi, 0.0, "rise", HYSTERESIS)
    ib_edges = measure.crossings(time, vi, 0.0, "fall", HYSTERESIS)
    q_edges = measure.crossings(time, vq, 0.0, "rise", HYSTERESIS)
    qb_edges = measure.crossings(time, vq, 0.0, "fall", HYSTERESIS)

    # Check division by two before reading any phase
    if len(i_edges) < 2:
        raise measure.MeasureError(f"{len(i_edges)} I rises after {settle / NS:.2f} ns, no output period")
    fout = (len(i_edges) - 1) / (i_edges[-1] - i_edges[0])
    if abs(2 * fout / fin - 1) > 0.002:
        raise measure.MeasureError(f"output at {fout / 1e9:.5f} GHz, not half of {fin / 1e9:.5f} GHz")

    angles = spacings(i_edges, q_edges, ib_edges, qb_edges)
    if len(angles) < least_cycles:
        raise measure.MeasureError(f"{len(angles)} full cycles after {settle / NS:.2f} ns, {least_cycles} needed")
    for index, row in enumerate(angles):
        say(f"cycle {index + 1}: " + ", ".join(f"{value:.3f}" for value in row) + " deg")
    errors = angles.mean(axis=0) - 90
    return {"i_to_q_deg": errors[0], "q_to_ib_deg": errors[1], "ib_to_qb_deg": errors[2],
            "error_deg": np.abs(errors).max(), "fout_ghz": fout / 1e9, "cycles": len(angles)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=2.5, help="ns before the first edge read")
    parser.add_argument("--fin", type=float, default=3.15, help="drive frequency in GHz")
    parser.add_argument("--cycles", type=int, default=4, help="least full output cycles")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "quadrature.dat"
    try:
        columns = measure.read_wrdata(path, ["vi", "vq"])
        figures = quadrature(columns, args.settle * NS, args.fin * 1e9, args.cycles)
    except (OSError, measure.MeasureError) as error:
        print(f"quadrature: error: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
