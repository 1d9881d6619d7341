import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from kalvex import measure, ngspice
from kalvex import slicer as search

BENCHES = Path(__file__).parent.parent / "benches"
sys.path.insert(0, str(BENCHES))


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slicer = load("slicer")
threshold = load("threshold")

NETLIST = """* two cells
.subckt other a b
R1 a b 1k
.ends
.subckt pair inp inn out vss
Nleft out inp tail vss nmos_lvt l=20n nfin=8 asej='8 * 1.458e-15'
+ m=1
Mright out inn tail vss nmos_lvt l=20n nfin=2 m=2
R1 tail vss '1k * rscale' m=1
.ends
"""


def latch(offset, bias=0.2e-3, gain=14.0, width=0.05e-3):
    """Early split linear in the input, late split a saturating decision a little apart."""
    calls = []

    def evaluate(value):
        calls.append(value)
        return gain * (value - offset), 0.68 * math.tanh((value - offset - bias) / width)

    return evaluate, calls


def test_values_reads_figures():
    text = "early               =  2.197973e-03\nngspice 4 -> print late\nlate = -6.1e-01\n"
    assert search.values(text, ("early", "late")) == {"early": 2.197973e-03, "late": -0.61}


@pytest.mark.parametrize("text", ["early = 1e-3\n", "early = 1e-3\nlate = abc\n", "early = 1e-3\nlate = nan\n"])
def test_values_refuses_missing_or_garbled(text):
    with pytest.raises(measure.MeasurementError):
        search.values(text, ("early", "late"))


def test_devices_and_fins_from_the_netlist():
    lines = slicer.statements(NETLIST, "pair")
    assert slicer.devices(lines) == [("Nleft", 8.0), ("Mright", 4.0)]
    with pytest.raises(measure.MeasurementError):
        slicer.statements(NETLIST, "missing")
    with pytest.raises(measure.MeasurementError):
        slicer.devices(slicer.statements(NETLIST.replace("nfin=8 ", ""), "pair"))


def test_shifts_follow_the_fin_count():
    one = slicer.shifts([1.0] * 4000, 7)
    sixteen = slicer.shifts([16.0] * 4000, 7)
    assert np.std(one) == pytest.approx(15e-3, rel=0.05)
    assert np.std(sixteen) == pytest.approx(15e-3 / 4, rel=0.05)
    assert np.array_equal(slicer.shifts([8.0, 2.0], 3), slicer.shifts([8.0, 2.0], 3))
    assert not np.array_equal(slicer.shifts([8.0, 2.0], 3), slicer.shifts([8.0, 2.0], 4))


def test_mismatched_copy_carries_one_shift_a_device():
    lines = slicer.statements(NETLIST, "pair")
    text = slicer.mismatched(lines, "pair_sample", [1e-3, -2e-3])
    assert text.startswith(".subckt pair_sample inp inn out vss")
    assert "nfin=8 asej='8 * 1.458e-15' m=1 delvtrand=1.000000e-03" in text
    assert "delvtrand=-2.000000e-03" in text
    assert "R1 tail vss '1k * rscale' m=1\n" in text
    assert text.strip().endswith(".ends pair_sample")
    with pytest.raises(measure.MeasurementError):
        slicer.mismatched(lines, "pair_sample", [1e-3])


@pytest.mark.parametrize("offset", [-24e-3, -0.3e-3, 0.0, 7.5e-3, 61e-3])
def test_flip_finds_the_late_decision(offset):
    evaluate, calls = latch(offset)
    assert search.flip(evaluate) == pytest.approx(offset + 0.2e-3, abs=20e-6)
    assert len(calls) < 20


def test_flip_near_a_known_point():
    evaluate, calls = latch(-12e-3, bias=0.03e-3)
    assert search.flip(evaluate, guess=-11.98e-3, around=0.1e-3) == pytest.approx(-11.97e-3, abs=20e-6)
    near = len(calls)
    evaluate, calls = latch(-12e-3, bias=0.03e-3)
    search.flip(evaluate, guess=-11.98e-3)
    assert near < len(calls)

    # a wrong hint costs runs but not the answer
    evaluate, _ = latch(-12e-3, bias=0.03e-3)
    assert search.flip(evaluate, guess=-8e-3, around=0.1e-3) == pytest.approx(-11.97e-3, abs=20e-6)


def test_flip_refuses_a_falling_decision():
    rising, _ = latch(3e-3)
    with pytest.raises(measure.MeasurementError):
        search.flip(lambda value: tuple(-part for part in rising(value)))


def test_flip_refuses_out_of_range_and_nan():
    evaluate, _ = latch(0.4)
    with pytest.raises(measure.MeasurementError):
        search.flip(evaluate)
    with pytest.raises(measure.MeasurementError):
        search.flip(lambda value: (float("nan"), 0.1))


def test_trim_search_brackets_the_flip():
    step = 2e-3

    def decides_one(offset):
        # a positive code raises the decision point
        return lambda code: offset + code * step < 0

    assert slicer.trim_search(decides_one(-25.1e-3)) == (12, 13)
    assert slicer.trim_search(decides_one(25.1e-3)) == (-13, -12)
    assert slicer.trim_search(decides_one(0.5e-3)) == (-1, 0)
    assert slicer.trim_search(decides_one(-70e-3)) == (31, None)
    assert slicer.trim_search(decides_one(70e-3)) == (None, -31)


def test_nearest_and_worst_in_either_order():
    flips = {4: 0.6e-3, 5: 2.0e-3}
    assert slicer.nearest(flips, 3.0e-3) == 5
    assert slicer.nearest(dict(reversed(list(flips.items()))), 3.0e-3) == 5
    assert slicer.nearest(flips, 0.0) == 4
    assert slicer.nearest({2: 0.0, 1: 1e-3}, 1e-3) == 1
    assert slicer.worst([1e-3, -4e-3, 2e-3]) == -4e-3
    assert slicer.worst([-4e-3, 2e-3, 1e-3]) == -4e-3
    with pytest.raises(measure.MeasurementError):
        slicer.nearest({}, 0.0)


def test_summary_known_answer_in_either_order():
    samples = [
        {"before": (-31e-3, -27e-3), "after": (-2.5e-3, 1.0e-3), "out_of_range": False},
        {"before": (10e-3, 14e-3), "after": (-0.5e-3, 3.3e-3), "out_of_range": False},
        {"before": (3e-3, 5e-3), "after": (-1e-3, 1e-3), "out_of_range": True},
    ]
    for order in (samples, samples[::-1]):
        figures = slicer.summary(order)
        assert figures["samples"] == 3
        assert figures["offset_before_trim_mv"] == pytest.approx(29.0)
        assert figures["offset_sigma_mv"] == pytest.approx(np.std([-29.0, 12.0, 4.0], ddof=1))
        assert figures["residual_offset_mv"] == pytest.approx(3.3)
        assert figures["out_of_range"] == 1
        assert figures["hysteresis_mv"] == pytest.approx(4.0)
    with pytest.raises(measure.MeasurementError):
        slicer.summary([])
    with pytest.raises(measure.MeasurementError):
        slicer.summary([{"before": (float("nan"), 0.0), "after": (0.0, 0.0), "out_of_range": False}])


def test_neighbour_steps_from_the_chosen_code():
    flips = {4: 7.1e-3, 5: 9.3e-3, 6: 12.6e-3}
    assert slicer.neighbour_steps(flips, 5) == pytest.approx([2.2e-3, 3.3e-3])
    assert slicer.neighbour_steps({-31: -60e-3, -30: -58e-3}, -31) == pytest.approx([2e-3])
    assert slicer.neighbour_steps({0: 0.1e-3}, 0) == []


def test_largest_step_over_the_run():
    samples = [{"neighbours": [2.0e-3, 2.4e-3]}, {"neighbours": []}, {"neighbours": [3.3e-3, 1.1e-3]}]
    for order in (samples, samples[::-1]):
        largest, ratio = slicer.largest_step(order, 2.2e-3)
        assert largest == pytest.approx(3.3e-3)
        assert ratio == pytest.approx(1.5)
    with pytest.raises(measure.MeasurementError):
        slicer.largest_step([{"neighbours": []}], 2.2e-3)
    with pytest.raises(measure.MeasurementError):
        slicer.largest_step(samples, -2.2e-3)
    with pytest.raises(measure.MeasurementError):
        slicer.largest_step(samples, float("nan"))


def test_seed_range():
    assert slicer.seed_range("21-40") == tuple(range(21, 41))
    assert slicer.seed_range("7") == (7,)
    with pytest.raises(Exception):
        slicer.seed_range("40-21")


def test_threshold_referred_through_the_pair_ratio():
    differences = {code: 3.1e-3 * code for code in range(-63, 64)}
    flips = {code: 0.9 * differences[code] - 0.2e-3 for code in threshold.FLIP_CODES}
    thresholds = threshold.referred(differences, flips)
    figures = threshold.steps(thresholds)
    assert figures[1][0] == pytest.approx(2.79e-3)
    assert figures[-1][0] == pytest.approx(2.79e-3)
    assert figures[1][1] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        threshold.referred(differences, {0: 0.0, 16: 1e-3})
    with pytest.raises(measure.MeasurementError):
        threshold.referred(differences, {code: -value for code, value in flips.items()})


def test_threshold_dnl_of_each_sign():
    ladder = {code: 3e-3 * code for code in range(-63, 64)}
    ladder[20] += 0.75e-3
    ladder[-40] -= 1.5e-3
    figures = threshold.steps(ladder)
    assert figures[1][0] == pytest.approx(3e-3)
    assert figures[1][1] == pytest.approx(0.25)
    assert figures[-1][1] == pytest.approx(0.5)
    del ladder[-7]
    with pytest.raises(measure.MeasurementError):
        threshold.steps(ladder)


def test_farthest_step_in_either_order():
    assert threshold.farthest([2.9e-3, 3.25e-3], 3e-3) == 3.25e-3
    assert threshold.farthest([3.25e-3, 2.9e-3], 3e-3) == 3.25e-3
    assert threshold.farthest([2.6e-3, 3.2e-3], 3e-3) == 2.6e-3


def test_session_answers_and_fails(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    with search.Session(deck, tmp_path / "good", timeout=60) as session:
        text = session.send(["op", "print v(b)"])
        assert "v(b) = 7.500000e-01" in text
        with pytest.raises(ngspice.SimulationError):
            session.send(["alter rmissing 1k"])
