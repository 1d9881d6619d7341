import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("lane", Path(__file__).parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_transmitter_rests_at_zero_through_the_operating_point():
    points = lane.transmitter([1, 0, 1], start=2e-9)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert value[0] == 0.0
    assert np.all(value[time <= 2e-9] == 0.0)


def test_transmitter_levels_and_edges():
    points = lane.transmitter([1, 1, 0], start=1e-9)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert np.interp(1e-9 + 1.5 * lane.UI, time, value) == pytest.approx(lane.AMPLITUDE)
    assert np.interp(1e-9 + 2.9 * lane.UI, time, value) == pytest.approx(-lane.AMPLITUDE)
    # 20 to 80% of the swing in 25 ps
    swing = np.linspace(-lane.AMPLITUDE, lane.AMPLITUDE, 2)
    edge = np.interp([0.2, 0.8], [0, 1], [0, lane.RAMP])
    assert edge[1] - edge[0] == pytest.approx(25e-12)
    assert swing[1] - swing[0] == pytest.approx(0.45)


def test_code_bits_msb_first():
    assert lane.code_bits(5, 3) == ["vdd", "0", "vdd"]
    assert lane.code_bits(32, 6) == ["vdd", "0", "0", "0", "0", "0"]
    with pytest.raises(ValueError):
        lane.code_bits(64, 6)


def test_signed_trim_sign_bit():
    assert lane.signed_trim(3) == ["0", "0", "0", "0", "vdd", "vdd"]
    assert lane.signed_trim(-3) == ["vdd", "0", "0", "0", "vdd", "vdd"]
    with pytest.raises(ValueError):
        lane.signed_trim(32)


def test_choose_prefers_the_open_eye():
    index = np.arange(-10, 40)
    time = index * lane.UI
    closed = np.where(index == 0, 0.08, 0.0) + np.where(index > 5, 0.03, 0.0)
    open_eye = np.where(index == 0, 0.08, 0.0) + np.where(index == 1, 0.03, 0.0)
    best = lane.choose({0: (time, closed), 1: (time, open_eye)}, 1.2e-3, 1.2e-3, 3e-3)
    assert best["ctle"] == 1
    assert best["tap1"] == 25
    assert best["tap2"] == 0
    assert best["threshold"] == 13
    best = lane.choose({1: (time, open_eye), 0: (time, closed)}, 1.2e-3, 1.2e-3, 3e-3)
    assert best["ctle"] == 1
