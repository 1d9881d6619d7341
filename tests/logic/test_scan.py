import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kalvex import model

ROOT = Path(__file__).resolve().parents[2]
UI = 80e-12
STEP = 10e-12


def scan_bench():
    spec = importlib.util.spec_from_file_location("scan_bench", ROOT / "benches" / "scan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def raw_params(main=0.1, post=0.03, spacing=UI, phase=20 * STEP):
    wave = np.zeros(60)
    wave[20] = main
    wave[28] = post
    return {
        "ui": UI, "pre": 0, "ctle": 3, "phase": phase, "spacing": spacing,
        "pulse": {"3": {"step": STEP, "wave": wave.tolist()}},
        "cursors": {"3": [main, post]},
        "tap_lsb": [1.2e-3, 1.2e-3], "threshold_lsb": 3e-3,
        "trim_lsb": {name: 1e-3 for name in model.SLICERS},
        "offset": {name: 0.0 for name in model.SLICERS},
        "front_offset": 0.0, "cal_step": 0.0, "loop_tau": 1e-4, "cal_leak": 0.0,
        "noise_rms": 0.0, "jitter_rms": 0.0,
    }


def params(main=0.1, post=0.03):
    return model.check_params(raw_params(main, post))


def decade_misses():
    """Misses ten times larger a step, one per step's bits at the last clean code."""
    return [10, 100, 1000]


def scanned(positive, negative, **changes):
    table = {"bits": 100000, "clean_pos": positive, "clean_neg": negative, "stop_pos": positive + 3,
             "stop_neg": negative + 3, "misses_pos": decade_misses(), "misses_neg": decade_misses()}
    table.update(changes)
    return table


def test_scanned_height_adds_both_sides():
    scan = scan_bench()
    assert scan.scanned_codes(scanned(20, 17)) == pytest.approx(37, abs=0.1)
    assert scan.scanned_codes(scanned(17, 20)) == pytest.approx(37, abs=0.1)


@pytest.mark.parametrize("result", [{"stop_neg": None}, {"clean_pos": 0, "stop_pos": 3},
                                    {"clean_pos": "20"}, {"misses_neg": None}, {"misses_pos": [0, 100, 1000]},
                                    {"misses_pos": [10, 100, 65535]}, {"stop_pos": 24}])
def test_scan_result_that_is_cut_or_closed_fails(result):
    broken = {key: value for key, value in scanned(20, 17, **result).items() if value is not None}
    with pytest.raises(ValueError):
        scan_bench().scanned_codes(broken)


def test_edge_of_a_known_exponential_rate():
    # 5, 50 and 501 misses put a rate of 1e-5 at code 40.3
    assert scan_bench().edge_code(40, 43, [5, 50, 501], 100000) == pytest.approx(40.3, abs=0.05)


def test_edge_follows_the_rate_not_the_first_miss():
    scan = scan_bench()
    early = scan.edge_code(38, 41, [1, 3, 12], 100000)
    late = scan.edge_code(38, 41, [40, 300, 2000], 100000)
    assert 39.0 < early < 40.5
    assert 37.0 < late < 39.0


def test_edge_scales_with_the_bits_of_a_step():
    scan = scan_bench()
    assert scan.edge_code(30, 33, decade_misses(), 100000) == pytest.approx(30.0, abs=0.1)
    # the same counts over twice the bits are half the rate, so 1e-5 lies further out
    assert scan.edge_code(30, 33, decade_misses(), 200000) == pytest.approx(30.0 + np.log10(2), abs=0.1)


def test_scan_at_full_scale_has_no_edge():
    with pytest.raises(ValueError):
        scan_bench().edge_code(63, 63, [], 100000)


def test_model_height_with_the_post_cursor_cancelled():
    # 25 steps of 1.2 mV cancel the 30 mV post-cursor, leaving an eye of 200 mV
    assert scan_bench().model_codes(params(), (25, 0)) == pytest.approx(0.2 / 3e-3, abs=0.5)


def test_model_height_keeps_the_post_cursor_without_taps():
    assert scan_bench().model_codes(params(), (0, 0)) == pytest.approx(0.14 / 3e-3, abs=0.5)


def result(**changes):
    table = {"bits": 100000, "tap1": 25, "tap2": 0, "level": 33, "clean_pos": 33, "clean_neg": 32,
             "stop_pos": 36, "stop_neg": 35, "misses_pos": decade_misses(), "misses_neg": decade_misses()}
    table.update(changes)
    return table


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def test_report_states_both_eyes_and_their_difference():
    text = scan_bench().report(raw_params(), result())
    values = figures(text)
    # edges at the last clean codes, 65 codes of 3 mV against the model's 200 mV
    assert values["scan_height_mv"] == pytest.approx(195.0, abs=0.2)
    assert values["model_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["error_steps"] == pytest.approx(5 / 3, abs=0.3)
    assert values["scan_bits_per_step"] == 100000
    assert values["scan_misses_pos_2"] == 1000 and values["scan_misses_neg_0"] == 10
    assert "worse of the two halves" in text and "100000 bits of both halves" in text


def test_report_takes_the_worse_half_in_either_order():
    # one step of 10 ps off the pulse closes one half's eye, the odd half's late and the even half's early
    late = figures(scan_bench().report(raw_params(spacing=UI + STEP), result()))
    early = figures(scan_bench().report(raw_params(spacing=UI + STEP, phase=19 * STEP), result()))
    assert late["model_odd_height_mv"] < 1.0 and late["model_even_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert early["model_even_height_mv"] < 1.0 and early["model_odd_height_mv"] == pytest.approx(200.0, abs=1.0)
    for values in (late, early):
        assert values["model_height_mv"] < 1.0


@pytest.mark.parametrize("change", [{"bits": None}, {"tap1": "25"}, {"level": None}])
def test_report_fails_on_a_result_without_its_codes(change):
    broken = {key: value for key, value in result(**change).items() if value is not None}
    with pytest.raises(ValueError):
        scan_bench().report(raw_params(), broken)
