"""ngspice binary raw reader"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, read_raw  # noqa: E402

NAMES = [("time", "time"), ("v(xtop.bias)", "voltage"), ("i(l.xtop.xcoil.l1)", "current")]


def write_raw(path, rows, names=NAMES, flags="real", points=None, cut=0):
    lines = ["Title: * raw case", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    data = np.asarray(rows, "<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_reads_each_vector_by_name(tmp_path):
    rows = [[0.0, 0.78, 1e-3], [1e-11, 0.781, -2e-3], [2e-11, 0.779, 4e-3]]
    vectors = read_raw(write_raw(tmp_path / "a.raw", rows))
    assert vectors["v(xtop.bias)"][1] == pytest.approx(0.781)
    assert vectors["i(l.xtop.xcoil.l1)"][2] == pytest.approx(4e-3)
    assert vectors["time"][-1] == pytest.approx(2e-11)


def test_columns_are_not_swapped(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 3.0, 4.0]]
    vectors = read_raw(write_raw(tmp_path / "b.raw", rows))
    assert list(vectors["v(xtop.bias)"]) == [1.0, 3.0]
    assert list(vectors["i(l.xtop.xcoil.l1)"]) == [2.0, 4.0]


def test_truncated_data_fails(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 3.0, 4.0]]
    with pytest.raises(MeasureError):
        read_raw(write_raw(tmp_path / "c.raw", rows, cut=8))


def test_complex_or_ascii_files_fail(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 3.0, 4.0]]
    with pytest.raises(MeasureError):
        read_raw(write_raw(tmp_path / "d.raw", rows, flags="complex"))
    (tmp_path / "e.raw").write_text("Title: x\nValues:\n 0 0.0\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "e.raw")


def test_time_running_backwards_fails(tmp_path):
    rows = [[1e-12, 1.0, 2.0], [0.0, 3.0, 4.0]]
    with pytest.raises(MeasureError):
        read_raw(write_raw(tmp_path / "f.raw", rows))


def test_reads_a_file_that_ngspice_wrote(tmp_path):
    deck = Path(__file__).resolve().parent / "cases" / "lc_restart.sp"
    shutil.copy(deck, tmp_path)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "lc_restart.raw")
    assert vectors["i(l.xc.l1)"][1] == pytest.approx(2.02e-3, rel=0.01)
    assert vectors["v(p)"][0] == pytest.approx(1.0, abs=1e-3)
