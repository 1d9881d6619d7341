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


def square(time, period, start, high, vdd=0.7, edge=10e-12):
    """Clock of a given period and high time, first rising at start, with linear edges."""
    phase = np.mod(time - start, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return np.where(time >= start, wave, 0.0) * vdd


def clock_table(ck180_delay=80e-12, ck0_high=80e-12):
    time = np.arange(0, 6e-9, 0.5e-12)
    return {
        "time": time,
        "v(xlane.ck0)": square(time, 160e-12, 20e-12, ck0_high),
        "v(xlane.ck180)": square(time, 160e-12, 20e-12 + ck180_delay, 80e-12),
        "v(rstb)": np.where(time > 0.4e-9, 0.7, 0.0),
        "v(ckdiv)": square(time, 640e-12, 0.4e-9 + 3 * 160e-12 - 30e-12, 320e-12),
    }


def test_reset_order_counts_the_ck0_edges_before_ckdiv():
    table = clock_table()
    delay, edges = lane.reset_order(table, 0.7)
    # rstb crosses mid-supply at 0.4 ns, ck0 rises at 0.505, 0.665 and 0.825 ns
    assert edges == 3
    assert delay == pytest.approx(3 * 160e-12 - 30e-12 + 5e-12, abs=1e-12)


def test_reset_order_fails_without_a_release_or_a_ckdiv_edge():
    table = clock_table()
    table["v(rstb)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.measure.MeasurementError):
        lane.reset_order(table, 0.7)
    table = clock_table()
    table["v(ckdiv)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.measure.MeasurementError):
        lane.reset_order(table, 0.7)


def test_clock_spacing_and_duty_known_answer():
    spacing, duty = lane.clock_spacing(clock_table(ck180_delay=76e-12, ck0_high=90e-12), 0.7)
    assert spacing == pytest.approx(np.full(spacing.size, 76e-12), abs=0.2e-12)
    assert duty == pytest.approx(np.full(duty.size, 90 / 160), abs=0.002)
    # ck180 late by more than half a period is measured to its next edge, not the one before
    spacing, _ = lane.clock_spacing(clock_table(ck180_delay=84e-12), 0.7)
    assert spacing.mean() == pytest.approx(84e-12, abs=0.2e-12)
