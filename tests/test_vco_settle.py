"""Oscillator settling figures from a synthetic run"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import vco_settle  # noqa: E402

NS = 1e-9


def write_run(folder, drift_per_100ns=0.05e6, shared_move=0.01e6, line_mv=-2.0, fast=0.9, tau=3 * NS):
    """A settle.dat whose tank follows a known drift, shared-line step and vtune step."""
    step = 2e-12
    time = np.arange(0, 600 * NS, step)

    # frequency: steady drift, a held move after 400 ns, a 4 MHz doublet after 500 ns
    after = np.clip(time - 500 * NS, 0, None)
    doublet = np.where(time > 500 * NS, 4e6 * (1 - (1 - fast) * np.exp(-after / tau)), 0.0)
    frequency = 3.1e9 + drift_per_100ns * time / (100 * NS) + np.where(time > 400 * NS, shared_move, 0.0) + doublet
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    line = 0.64 + np.where(time > 400 * NS, line_mv * 1e-3, 0.0)
    with open(folder / "settle.dat", "w") as handle:
        handle.write("time vdiff v(xbias.pb)\n")
        for row in zip(time, np.sin(phase), line):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_figures_of_a_known_run(tmp_path):
    write_run(tmp_path)
    figures = vco_settle.settle_figures(tmp_path)
    print(figures)
    assert figures["drift_mhz"] == pytest.approx(0.05, abs=0.005)
    assert figures["bias_step_mhz"] == pytest.approx(0.005, abs=0.001)
    assert figures["step_move_mhz"] == pytest.approx(4.05, abs=0.01)


def test_share_of_a_fast_doublet(tmp_path):
    write_run(tmp_path, drift_per_100ns=0.0)
    share = vco_settle.settle_figures(tmp_path)["fast_share"]
    assert share == pytest.approx(1 - 0.1 * np.exp(-5 / 3), abs=0.005)


def test_a_falling_drift_reads_as_large_as_a_rising_one(tmp_path):
    write_run(tmp_path, drift_per_100ns=-0.15e6)
    assert vco_settle.settle_figures(tmp_path)["drift_mhz"] == pytest.approx(0.15, abs=0.01)


def test_a_slow_doublet_gives_a_low_share(tmp_path):
    write_run(tmp_path, drift_per_100ns=0.0, fast=0.8, tau=20 * NS)
    share = vco_settle.settle_figures(tmp_path)["fast_share"]
    final = 1 - 0.2 * np.exp(-95 / 20)
    assert share == pytest.approx((1 - 0.2 * np.exp(-5 / 20)) / final, abs=0.005)
    assert share < 0.9


def test_a_still_shared_line_cannot_be_scaled(tmp_path):
    write_run(tmp_path, line_mv=0.0)
    with pytest.raises(measure.MeasureError):
        vco_settle.settle_figures(tmp_path)


def test_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["vco_settle.py"])
    with pytest.raises(OSError):
        vco_settle.main()


def test_a_garbled_run_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "settle.dat").write_text("time vdiff v(xbias.pb)\n0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["vco_settle.py"])
    assert vco_settle.main() == 1
    assert "error" in capsys.readouterr().out
