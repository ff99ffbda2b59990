"""Quadrature error read from synthetic I and Q waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import quadrature  # noqa: E402

NS = 1e-9
FIN = 3.15e9
FOUT = FIN / 2
STOP = 8 * NS


def wave(time, rises, falls, ramp=20e-12):
    """A +-0.4 V trapezoid crossing zero exactly at the given rising and falling times."""
    points = []
    for edge in rises:
        points += [(edge - ramp / 2, -0.4), (edge + ramp / 2, 0.4)]
    for edge in falls:
        points += [(edge - ramp / 2, 0.4), (edge + ramp / 2, -0.4)]
    points.sort()
    x, y = zip(*points)
    return np.interp(time, x, y)


def columns(q_deg=90.0, ib_deg=180.0, qb_deg=270.0, fout=FOUT, stop=STOP, early=None):
    """I rises at 0 degrees, the others at the given phases; early maps a time to phases used before it."""
    period = 1 / fout
    time = np.arange(0, stop, 1e-12)
    starts = np.arange(0.3 * period, stop + period, period)
    phases = {"q": q_deg, "ib": ib_deg, "qb": qb_deg}

    def at(name, start):
        if early and start < early[0]:
            return start + early[1][name] / 360 * period
        return start + phases[name] / 360 * period

    vi = wave(time, starts, [at("ib", start) for start in starts])
    vq = wave(time, [at("q", start) for start in starts], [at("qb", start) for start in starts])
    return {"time": time, "vi": vi, "vq": vq}


def read(data, settle=1 * NS, cycles=3):
    return quadrature.quadrature(data, settle, FIN, cycles)


def test_known_skew():
    figures = read(columns(q_deg=92.0, qb_deg=272.0))
    assert figures["i_to_q_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["q_to_ib_deg"] == pytest.approx(-2.0, abs=0.01)
    assert figures["ib_to_qb_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["fout_ghz"] == pytest.approx(1.575, rel=1e-4)


def test_ideal_phases():
    assert read(columns())["error_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("phases, worst, errors", [
    ((91.0, 180.0, 272.5), 2.5, (1.0, -1.0, 2.5)),
    ((87.5, 181.0, 270.0), 3.5, (-2.5, 3.5, -1.0)),
    ((90.0, 180.0, 267.0), 3.0, (0.0, 0.0, -3.0)),
    ((86.0, 180.0, 271.0), 4.0, (-4.0, 4.0, 1.0)),
])
def test_worst_spacing(phases, worst, errors):
    figures = read(columns(*phases))
    assert figures["error_deg"] == pytest.approx(worst, abs=0.01)
    got = (figures["i_to_q_deg"], figures["q_to_ib_deg"], figures["ib_to_qb_deg"])
    assert got == pytest.approx(errors, abs=0.01)


def test_swapped_i_pair():
    # Inverting I puts Q three quarters of a cycle after the new I rise
    data = columns()
    data["vi"] = -data["vi"]
    assert read(data)["error_deg"] == pytest.approx(180.0, abs=0.1)


def test_q_leading():
    assert read(columns(q_deg=-90.0, qb_deg=90.0))["error_deg"] == pytest.approx(180.0, abs=0.1)


def test_settling_cycles_ignored():
    early = (1 * NS, {"q": 100.0, "ib": 170.0, "qb": 280.0})
    assert read(columns(early=early), settle=1.2 * NS)["error_deg"] == pytest.approx(0.0, abs=0.01)
    assert read(columns(early=early), settle=0.0)["error_deg"] > 1.0


def test_wrong_ratio():
    with pytest.raises(measure.MeasureError, match="not half"):
        read(columns(fout=FOUT * 1.01))


def test_too_few_cycles():
    with pytest.raises(measure.MeasureError, match="full cycles"):
        read(columns(stop=2.5 * NS), settle=1 * NS, cycles=3)


def test_run_shorter_than_settling():
    with pytest.raises(measure.MeasureError, match="before"):
        read(columns(stop=0.5 * NS), settle=1 * NS)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    data = columns(q_deg=91.0, qb_deg=271.0)
    with open(tmp_path / "quadrature.dat", "w") as handle:
        handle.write(" time vi vq\n")
        for row in zip(data["time"], data["vi"], data["vq"]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main(["--settle", "1"]) == 0
    text = capsys.readouterr().out
    assert measure.read_figure(text, "error_deg") == pytest.approx(1.0, abs=0.01)


def test_main_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main([]) == 1
    assert "error_deg =" not in capsys.readouterr().out


def test_main_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "quadrature.dat").write_text(" time vi vq\n 0 0.1 0.2\n 1e-12 0.1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main([]) == 1
    assert "error_deg =" not in capsys.readouterr().out


def test_main_missing_column(tmp_path, monkeypatch):
    (tmp_path / "quadrature.dat").write_text(" time vi\n 0 0.1\n 1e-12 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main([]) == 1
