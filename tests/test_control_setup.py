"""Control setup bench tests"""

import random
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import control_setup  # noqa: E402
from control_setup import BenchError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.runner import failed_lines  # noqa: E402

NS = 1e-9

# A delay that leaves code 100's 100 ps for code 104's 104 ps along a straight
# line from 1 ns after the edge to 2 ns before it, sampled at its knots
ARRIVALS = [3 * NS, 2 * NS, 1 * NS, 0.0, -1 * NS, -2 * NS]
DELAYS = [104.0, 104.0, 100 + 4 * 2 / 3, 100 + 4 / 3, 100.0, 100.0]
SETTLED = {100: 100.0, 104: 104.0}


def test_crossing_of_a_straight_error_is_exact():
    print("finding where a straight error meets the limit")
    samples = [(offset * NS, 1.0 - 0.25 * offset) for offset in (0, 1, 2, 3.5, 4)]
    assert control_setup.limit_crossing(samples, 0.25) == pytest.approx(3 * NS)
    assert control_setup.limit_crossing(samples, 0.5) == pytest.approx(2 * NS)


def test_crossing_ignores_the_error_sign_and_sample_order():
    print("checking a negative error and shuffled samples")
    samples = [(offset * NS, -(1.0 - 0.25 * offset)) for offset in (0, 1, 2, 3.5, 4)]
    random.Random(7).shuffle(samples)
    assert control_setup.limit_crossing(samples, 0.25) == pytest.approx(3 * NS)


def test_crossing_takes_the_first_failure_from_the_safe_end():
    print("checking an error that passes, fails and passes again")
    samples = [(4 * NS, 0.0), (3 * NS, 0.5), (2 * NS, 0.0), (1 * NS, 0.5)]
    assert 3 * NS < control_setup.limit_crossing(samples, 0.25) < 4 * NS


def test_setup_and_hold_of_a_known_transition():
    print("reading setup against the new code and hold against the old one")
    samples = list(zip(ARRIVALS, DELAYS))
    found = control_setup.crossings(samples, SETTLED, 100, 104, 1.0, hold=True)
    assert found["setup"] == pytest.approx(1.25 * NS)
    assert found["hold"] == pytest.approx(0.25 * NS)
    assert control_setup.crossings(samples, SETTLED, 100, 104, 1.0, hold=False).keys() == {"setup"}


def test_setup_and_hold_do_not_depend_on_sample_order():
    print("reading the known transition from shuffled samples")
    samples = list(zip(ARRIVALS, DELAYS))
    random.Random(3).shuffle(samples)
    found = control_setup.crossings(samples, SETTLED, 100, 104, 1.0, hold=True)
    assert found["setup"] == pytest.approx(1.25 * NS)
    assert found["hold"] == pytest.approx(0.25 * NS)


def test_setup_counts_from_the_earliest_change():
    print("checking that a memory of the old code does not count as setup")
    shifted = [(arrival, delay + 0.5 if arrival > 1.5 * NS else delay) for arrival, delay in zip(ARRIVALS, DELAYS)]
    found = control_setup.crossings(shifted, SETTLED, 100, 104, 1.0, hold=True)
    assert found["setup"] == pytest.approx((1 + (4 / 3 + 0.5 - 1) / (4 / 3 + 0.5)) * NS)
    assert control_setup.early_value(shifted, 1.0) == pytest.approx(104.5)


def test_sweep_that_starts_before_the_plateau_fails():
    print("checking a value still moving at the earliest changes")
    moving = [(3 * NS, 104.0), (2.5 * NS, 103.8), (2 * NS, 103.0), (0.0, 100.0)]
    with pytest.raises(BenchError):
        control_setup.early_value(moving, 1.0)
    assert control_setup.early_value(moving, 10.0) == pytest.approx(104.0)
    with pytest.raises(BenchError):
        control_setup.early_value([(3 * NS, 104.0), (1 * NS, 104.0)], 1.0)


def test_swapped_codes_fail():
    print("checking a transition read the wrong way round")
    with pytest.raises(BenchError):
        control_setup.crossings(list(zip(ARRIVALS, DELAYS)), SETTLED, 104, 100, 1.0, hold=True)


def test_sweep_that_misses_the_limit_fails():
    print("checking sweeps that fail everywhere or nowhere")
    with pytest.raises(BenchError):
        control_setup.limit_crossing([(2 * NS, 0.3), (1 * NS, 0.5)], 0.25)
    with pytest.raises(BenchError):
        control_setup.limit_crossing([(2 * NS, 0.1), (1 * NS, 0.2)], 0.25)
    with pytest.raises(BenchError):
        control_setup.limit_crossing([], 0.25)


def test_bad_sample_or_limit_fails():
    print("checking a sample that is not a number and a limit of zero")
    with pytest.raises(BenchError):
        control_setup.limit_crossing([(2 * NS, 0.1), (1 * NS, float("nan"))], 0.25)
    with pytest.raises(BenchError):
        control_setup.limit_crossing([(2 * NS, 0.0), (1 * NS, 0.5)], 0.0)


def test_fine_arrivals_lie_inside_their_bracket():
    print("splitting a bracket into the fine pass")
    fine = control_setup.fine_arrivals(1 * NS, 1.25 * NS)
    assert len(fine) == control_setup.FINE_PARTS - 1
    assert all(1 * NS < arrival < 1.25 * NS for arrival in fine)
    assert fine == sorted(fine)


def test_worst_takes_the_largest_in_either_order():
    print("picking the worst transition")
    assert control_setup.worst({"127_to_128": 900.0, "0_to_255": 1200.0}) == ("0_to_255", 1200.0)
    assert control_setup.worst({"0_to_255": 1200.0, "127_to_128": 900.0}) == ("0_to_255", 1200.0)
    assert control_setup.worst({"127_to_128": 1200.0, "0_to_255": 900.0}) == ("127_to_128", 1200.0)
    with pytest.raises(BenchError):
        control_setup.worst({})


def test_samples_are_read_and_counted():
    print("reading a sweep's log")
    log = "Doing analysis\nsample 1.85204E-09 1087.41\nxbbpd.sample_p   3.6e-06\nsample -1.4797E-10 1111.63\n"
    assert control_setup.samples_of(log, 2) == [(1.85204e-9, 1087.41), (-1.4797e-10, 1111.63)]
    with pytest.raises(BenchError):
        control_setup.samples_of(log, 3)
    with pytest.raises(BenchError):
        control_setup.samples_of(log + "sample 1e-9 l087.4\n", 3)


def test_settled_values_need_every_code_once():
    print("reading the settled runs' log")
    log = "settled 127 1096.7\nsettled 128 1100.8\n"
    assert control_setup.settled_of(log, [127, 128]) == {127: 1096.7, 128: 1100.8}
    with pytest.raises(BenchError):
        control_setup.settled_of(log, [0, 127, 128])
    with pytest.raises(BenchError):
        control_setup.settled_of(log + "settled 128 1100.9\n", [127, 128])
    with pytest.raises(BenchError):
        control_setup.settled_of("settled 127 ll.0\nsettled 128 1100.8\n", [127, 128])


def test_codes_set_each_bit_from_old_to_new():
    print("checking the bit levels of 127 to 128")
    lines = control_setup.set_codes(127, 128, 8).splitlines()
    assert "alterparam old0 = 1" in lines and "alterparam new0 = 0" in lines
    assert "alterparam old7 = 0" in lines and "alterparam new7 = 1" in lines


def test_arrival_follows_each_switching_bit_by_its_edge():
    print("checking which port edges set the arrival")
    text = control_setup.arrival_lines("code", 127, 128, 8)
    assert "v(code7_port)=$&half rise=1" in text
    assert "v(code0_port)=$&half fall=1" in text
    assert "v(code6_port)=$&half fall=1" in text
    unchanged = control_setup.arrival_lines("bal", 31, 63, 6)
    assert "bal0_port" not in unchanged and "v(bal5_port)=$&half rise=1" in unchanged


def port_arrival(tmp_path, first, second):
    """Run the arrival lines in ngspice on two bits rising at first and second, 8 ns edge."""
    deck = f"""* arrival of two bits
vdd vdd 0 1.8
vcode0 code0_port 0 pwl(0 0 {first} 0 {first + 10e-12} 1.8)
vcode1 code1_port 0 pwl(0 0 {second} 0 {second + 10e-12} 1.8)
.control
set num_threads=1
tran 1p 7n
let half = v(vdd)[0] / 2
let t_edge = 8e-9
{control_setup.arrival_lines("code", 0, 3, 2)}
echo "arrival $&arrival"
.endc
.end
"""
    (tmp_path / "arrival.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "arrival.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    arrivals = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("arrival ")]
    return float(arrivals[0]), failed_lines(done.stdout)


def test_arrival_counts_from_the_latest_bit_in_either_order(tmp_path):
    print("running the arrival lines in ngspice with the later bit first and second")
    for first, second in ((2 * NS, 5 * NS), (5 * NS, 2 * NS)):
        arrival, failed = port_arrival(tmp_path, first, second)
        assert not failed
        assert arrival == pytest.approx(2.995 * NS, abs=2e-12)


def test_arrival_of_a_bit_that_never_switches_fails(tmp_path):
    print("running the arrival lines with one bit still low at the end")
    _, failed = port_arrival(tmp_path, 2 * NS, 9 * NS)
    assert failed == ["error: no rise at code1's port"]


def test_sweep_launches_each_arrival_before_the_edge():
    print("checking the launch time of an arrival")
    text = control_setup.sweep_lines("code", 0, 255, 8, [2 * NS, -1 * NS], "measure")
    assert "alterparam tsw = 8.500000e-09" in text
    assert "alterparam tsw = 1.150000e-08" in text
    assert text.count('echo "sample $&arrival $&value"') == 2


def test_runs_need_signoff(monkeypatch):
    print("checking the corner without signoff's environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        control_setup.Corner()
