import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from kalvex import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from scan_cases import visited  # noqa: E402

UI = 80e-12
STEP = 10e-12
LSB = 3e-3


def plot_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def low_pass(corner_hz, dc_db=8.0, peak_db=0.0):
    frequency = np.logspace(8, 11, 61)
    gain = dc_db - 10 * np.log10(1 + (frequency / corner_hz) ** 2)
    gain += peak_db * np.exp(-np.log(frequency / 5e9) ** 2 / 0.1)
    return frequency, gain


# gain stage corners


def test_corner_of_a_first_order_response():
    plot = plot_module("plot_gainstage")
    for corner_hz in (10e9, 25e9):
        found, edge = plot.corner(*low_pass(corner_hz))
        assert found == pytest.approx(corner_hz, rel=0.02)
        assert edge == pytest.approx(8.0 - 3 - 10 * math.log10(1 + (1e8 / corner_hz) ** 2), abs=1e-3)


def test_corner_is_the_last_fall_past_a_dip():
    # a dip below the edge at 5 GHz must not be taken for the corner at 20 GHz
    found, _ = plot_module("plot_gainstage").corner(*low_pass(20e9, peak_db=-4.0))
    assert found == pytest.approx(20e9, rel=0.05)


@pytest.mark.parametrize("change", ["never_falls", "decreasing", "not_finite", "short", "above_reference"])
def test_corner_of_a_garbled_response_fails(change):
    frequency, gain = low_pass(10e9)
    if change == "never_falls":
        gain = np.full_like(gain, 8.0)
    elif change == "decreasing":
        frequency = frequency[::-1]
    elif change == "not_finite":
        gain[10] = np.nan
    elif change == "short":
        frequency, gain = frequency[:2], gain[:2]
    else:
        frequency = frequency * 10
    with pytest.raises(ValueError):
        plot_module("plot_gainstage").corner(frequency, gain)


def test_response_file_is_read_and_a_garbled_one_fails(tmp_path):
    plot = plot_module("plot_gainstage")
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e8  8.0 \n 1.0e9  7.5 \n 1.0e10  5.0 \n")
    frequency, gain = plot.read_response(good)
    assert list(frequency) == [1e8, 1e9, 1e10] and list(gain) == [8.0, 7.5, 5.0]
    for text in (" 1.0e8  8.0  0.0 \n 1.0e9  7.5  0.0 \n 1.0e10  5.0  0.0 \n", " 1.0e8  8.0 \n", "1e8 eight\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            plot.read_response(bad)
    with pytest.raises(OSError):
        plot.read_response(tmp_path / "missing.txt")


def test_gainstage_plot_of_a_missing_run_exits(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_gainstage.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        plot_module("plot_gainstage").main()
    assert stop.value.code != 0


# margin scan against the model


def scan_result(**changes):
    table = {"bits": 100000, "tap1": 25, "tap2": 0, "level": 33, "clean_pos": 20, "clean_neg": 17,
             "stop_pos": 23, "stop_neg": 20, "misses_pos": [10, 100, 1000], "misses_neg": [10, 100, 1000],
             "misses_by_code_pos": [0] * 20 + [10, 100, 1000], "bits_by_code_pos": [100096] * 23,
             "misses_by_code_neg": [0] * 17 + [10, 100, 1000], "bits_by_code_neg": [200192] * 20}
    table.update(changes)
    return table


def test_scan_rates_per_code_and_sign():
    rates = plot_module("plot_scan").scan_rates(scan_result())
    assert list(rates["pos"]["codes"]) == list(range(1, 24))
    assert list(rates["neg"]["codes"]) == list(range(-1, -21, -1))
    assert rates["pos"]["rate"][21] == pytest.approx(100 / 100096)
    assert rates["neg"]["rate"][19] == pytest.approx(1000 / 200192)
    assert rates["pos"]["rate"][:20].max() == 0


@pytest.mark.parametrize("change", [{"misses_by_code_pos": None}, {"bits_by_code_neg": [200192] * 19},
                                    {"misses_by_code_neg": [0] * 17 + [10, 100, -1]},
                                    {"bits_by_code_pos": [100096] * 22 + [0]},
                                    {"misses_by_code_pos": [0] * 20 + [10, 100, "1000"]}, {"stop_neg": None}])
def test_scan_rates_of_a_cut_or_garbled_result_fail(change):
    broken = {key: value for key, value in scan_result(**change).items() if value is not None}
    with pytest.raises(ValueError):
        plot_module("plot_scan").scan_rates(broken)


def v_shaped(lower_slope, upper_slope, centre=2.0):
    """Decades of error probability rising away from the centre at one slope a side."""
    thresholds = np.linspace(-20, 20, 401)
    slope = np.where(thresholds < centre, lower_slope, upper_slope)
    return thresholds, 10.0 ** (-10 + slope * np.abs(thresholds - centre))


def test_eye_edges_of_a_known_eye_in_both_orders():
    plot = plot_module("plot_scan")
    assert plot.eye_edges(*v_shaped(1.0, 2.0), 1e-5) == pytest.approx((-3.0, 4.5), abs=1e-6)
    assert plot.eye_edges(*v_shaped(2.0, 1.0), 1e-5) == pytest.approx((-0.5, 7.0), abs=1e-6)


@pytest.mark.parametrize("change", ["closed", "reaches_end", "not_finite", "unequal", "decreasing"])
def test_eye_edges_of_a_closed_or_garbled_eye_fail(change):
    thresholds, errors = v_shaped(1.0, 1.0)
    if change == "closed":
        errors = errors * 1e6
    elif change == "reaches_end":
        errors = np.full_like(errors, 1e-9)
    elif change == "not_finite":
        errors[200] = np.inf
    elif change == "unequal":
        errors = errors[:-1]
    else:
        thresholds = thresholds[::-1]
    with pytest.raises(ValueError):
        plot_module("plot_scan").eye_edges(thresholds, errors, 1e-5)


def raw_params(noise_rms=0.0):
    wave = np.zeros(60)
    wave[20] = 0.1
    wave[28] = 0.03
    return {
        "ui": UI, "pre": 0, "ctle": 3, "phase": 20 * STEP, "spacing": UI,
        "pulse": {"3": {"step": STEP, "wave": wave.tolist()}},
        "cursors": {"3": [0.1, 0.03]},
        "tap_lsb": [1.2e-3, 1.2e-3], "threshold_lsb": LSB,
        "trim_lsb": {name: 1e-3 for name in model.SLICERS},
        "offset": {name: 0.0 for name in model.SLICERS},
        "front_offset": 0.0, "cal_step": 0.0, "loop_tau": 1e-4, "cal_leak": 0.0,
        "noise_rms": noise_rms, "jitter_rms": 0.0,
    }


def test_model_edges_with_and_without_the_tap():
    plot = plot_module("plot_scan")
    params = model.check_params(raw_params())
    # 25 steps of 1.2 mV cancel the 30 mV post-cursor, so the eye spans 100 mV each side
    assert plot.model_edges(params, (25, 0)) == pytest.approx((-0.1 / LSB, 0.1 / LSB), abs=0.3)
    assert plot.model_edges(params, (0, 0)) == pytest.approx((-0.07 / LSB, 0.07 / LSB), abs=0.3)


def test_pooled_errors_of_a_known_eye():
    params = model.check_params(raw_params(noise_rms=3e-3))
    codes = np.array([-32.0, -30.0, -28.0, 28.0, 30.0, 32.0])
    found = plot_module("plot_scan").pooled_errors(params, (25, 0), codes)
    # half the bits are ones, and only those below a positive threshold miss it
    expected = 0.5 * ndtr(-(0.1 - np.abs(codes) * LSB) / 3e-3)
    assert found == pytest.approx(expected, rel=0.1, abs=0)


def test_fitted_edges_keep_their_sign_in_both_orders():
    plot = plot_module("plot_scan")
    # decade counts put each edge 0.132 codes past its last clean code
    assert plot.fitted_edges(scan_result()) == pytest.approx((-17.132, 20.132), abs=0.002)
    swapped = scan_result(clean_pos=17, stop_pos=20, clean_neg=20, stop_neg=23)
    assert plot.fitted_edges(swapped) == pytest.approx((-20.132, 17.132), abs=0.002)


def test_scan_plot_of_a_missing_run_exits(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_scan.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        plot_module("plot_scan").main()
    assert stop.value.code != 0


# misses at every code that the scan visited


def runs(level=40, first_pos=2, first_neg=1):
    before = [[level, 64, 0]]
    positive = [[code, 100096, 0 if code <= first_pos else 10 ** (code - first_pos)] for code in range(1, 6)]
    negative = [[-code, 100080, 0 if code <= first_neg else 7 * code] for code in range(1, 5)]
    return before + positive + negative + [[level, 32, 0]]


def summary(**changes):
    table = {"bits": 100000, "clean_pos": 2, "clean_neg": 1, "stop_pos": 5, "stop_neg": 4,
             "misses_pos": [10, 100, 1000], "misses_neg": [14, 21, 28]}
    table.update(changes)
    return table


def test_visits_give_misses_and_bits_by_code():
    found = visited(runs(), summary())
    assert found["misses_by_code_pos"] == [0, 0, 10, 100, 1000]
    assert found["misses_by_code_neg"] == [0, 14, 21, 28]
    assert found["bits_by_code_pos"] == [100096] * 5 and found["bits_by_code_neg"] == [100080] * 4


def test_visits_at_a_level_of_one_join_the_first_step():
    table = runs(level=1)
    table[1][1] += table[0][1]
    found = visited(table[1:], summary())
    assert found["bits_by_code_pos"][0] == 100160
    assert found["misses_by_code_pos"] == [0, 0, 10, 100, 1000]


@pytest.mark.parametrize("change", ["skipped_code", "wrong_stop", "tally_high", "tally_low", "short_step"])
def test_visits_that_disagree_with_the_scan_fail(change):
    table, result = runs(), summary()
    if change == "skipped_code":
        del table[3]
    elif change == "wrong_stop":
        result["stop_neg"] = 5
    elif change == "tally_high":
        result["misses_pos"] = [10, 101, 1000]
    elif change == "tally_low":
        result["misses_pos"] = [10, 100, 1000 - 129]
    else:
        table[4][1] = 99984
    with pytest.raises(AssertionError):
        visited(table, result)
