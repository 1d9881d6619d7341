import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from kalvex import model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "scan"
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
    """Misses ten times larger a step, from ten times the probability at the first missed code."""
    return [10, 100, 1000]


# 1e-4 and 1e-3 lie 3.719 and 3.090 sigma out and 1e-5 lies 4.265 out, 0.868 codes below the first missed code
DECADE_EDGE = 0.132


def scanned(positive, negative, **changes):
    table = {"bits": 100000, "clean_pos": positive, "clean_neg": negative, "stop_pos": positive + 3,
             "stop_neg": negative + 3, "misses_pos": decade_misses(), "misses_neg": decade_misses()}
    table.update(changes)
    return table


def test_scanned_height_adds_both_sides():
    scan = scan_bench()
    assert scan.scanned_codes(scanned(20, 17)) == pytest.approx(37 + 2 * DECADE_EDGE, abs=0.002)
    assert scan.scanned_codes(scanned(17, 20)) == pytest.approx(37 + 2 * DECADE_EDGE, abs=0.002)


@pytest.mark.parametrize("result", [{"stop_neg": None}, {"clean_pos": 0, "stop_pos": 3},
                                    {"clean_pos": "20"}, {"misses_neg": None}, {"misses_pos": [0, 100, 1000]},
                                    {"misses_pos": [10, 100, 65535]}, {"stop_pos": 24}])
def test_scan_result_that_is_cut_or_closed_fails(result):
    broken = {key: value for key, value in scanned(20, 17, **result).items() if value is not None}
    with pytest.raises(ValueError):
        scan_bench().scanned_codes(broken)


def test_edge_of_a_noise_limited_rate():
    # a normal tail of one sigma a code, 1e-5 at code 40.3, gives 18.2 and 516 misses at codes 41 and 42
    assert scan_bench().edge_code(40, 43, [18, 516, 5000], 100000) == pytest.approx(40.3, abs=0.02)


def test_edge_follows_the_rate_not_the_first_miss():
    scan = scan_bench()
    # one miss in 1e5 bits is the probability itself, so the edge lies on the first missed code
    assert scan.edge_code(38, 41, [1, 3, 12], 100000) == pytest.approx(39.0, abs=1e-9)
    assert 37.0 < scan.edge_code(38, 41, [40, 300, 2000], 100000) < 38.0


def test_edge_scales_with_the_bits_of_a_step():
    scan = scan_bench()
    assert scan.edge_code(30, 33, decade_misses(), 100000) == pytest.approx(30 + DECADE_EDGE, abs=0.002)
    # the same counts over twice the bits lie 3.891 and 3.291 sigma out, so 1e-5 lies further out
    assert scan.edge_code(30, 33, decade_misses(), 200000) == pytest.approx(30.377, abs=0.002)


def test_bits_counted_in_whole_words():
    scan = scan_bench()
    assert scan.counted_bits(100000) == 100000
    assert scan.counted_bits(100001) == 100016
    assert scan.counted_bits(100) == 256


@pytest.mark.parametrize("counts, words", [([50, 50, 400], "do not rise"), ([50, 20, 400], "do not rise"),
                                           ([5, 0, 400], "fall to zero"), ([50, 65535, 65535], "saturated"),
                                           ([50, 400, 65535], "saturated"), ([0, 20, 400], "no miss")])
def test_edge_of_counts_that_do_not_rise_fails(counts, words):
    with pytest.raises(ValueError, match=words) as error:
        scan_bench().edge_code(30, 33, counts, 100000)
    assert str(counts) in str(error.value)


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
    # edges just past the last clean codes, 65.26 codes of 3 mV against the model's 200 mV
    assert values["scan_height_mv"] == pytest.approx(3 * (65 + 2 * DECADE_EDGE), abs=0.01)
    assert values["model_height_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["error_steps"] == pytest.approx(200 / 3 - 65 - 2 * DECADE_EDGE, abs=0.35)
    assert values["scan_bits_per_step"] == 100000
    assert values["scan_misses_pos_2"] == 1000 and values["scan_misses_neg_0"] == 10
    assert "worse of the two halves" in text and "100000 bits of both halves" in text
    assert "inverse normal" in text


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


# edges drawn from the model's own receiver


def receiver_case(**changes):
    raw = json.loads((CASES / "receiver.json").read_text())
    raw.update(changes)
    return model.check_params(raw), tuple(raw["taps"])


def pooled_rate(params, taps, codes, sign):
    """Misses a bit at each code, both halves pooled as the logic counts them."""
    budget = scan_bench().trained(params, taps)
    even, odd = budget.half_errors(params["phase"], sign * np.asarray(codes) * params["threshold_lsb"])
    return (even + odd) / 2


def model_edge(params, taps, sign, probability=1e-5):
    """Code at which the model's pooled rate first rises through the probability, outward from code 1."""
    codes = np.arange(1, 40, 0.01)
    rate = pooled_rate(params, taps, codes, sign)
    above = int(np.argmax(rate > probability))
    assert above > 0 and rate[above] > probability
    low, high = ndtri(rate[above - 1]), ndtri(rate[above])
    return codes[above - 1] + 0.01 * (ndtri(probability) - low) / (high - low)


def drawn_errors(params, taps, trials, seed, bits=100000):
    """Fitted edge less the model's own edge, over seeded Poisson scans of both signs, and the scans refused."""
    scan = scan_bench()
    generator = np.random.default_rng(seed)
    codes = np.arange(1, scan.CODES + 1)
    errors, refused = [], 0
    for sign in (1, -1):
        expected = bits * pooled_rate(params, taps, codes, sign)
        edge = model_edge(params, taps, sign)
        for _ in range(trials):
            counts = generator.poisson(expected)
            first = int(np.argmax(counts > 0))
            assert 0 < first < scan.CODES - 3 and counts[first] > 0
            try:
                errors.append(scan.edge_code(first, first + 3, list(counts[first:first + 3]), bits) - edge)
            except ValueError:
                refused += 1
    return np.array(errors), refused


# the threshold steps move the edge across one whole code, at the slow corner's noise and twice it
@pytest.mark.parametrize("noise_rms", [1.5e-3, 3e-3])
@pytest.mark.parametrize("lsb", [3.0e-3, 3.04e-3, 3.08e-3, 3.12e-3, 3.16e-3])
def test_fit_lands_on_the_model_edge(noise_rms, lsb):
    params, taps = receiver_case(noise_rms=noise_rms, threshold_lsb=lsb)
    trials = 1000
    errors, refused = drawn_errors(params, taps, trials, seed=7)

    # the row allows 2 steps on two edges added: 0.35 codes rms a side keeps that past four sigma,
    # and a bias of 0.2 codes a side is half the least bias of the one-exponential fit
    assert abs(errors.mean()) < 0.2
    assert np.sqrt(np.mean(errors ** 2)) < 0.35

    # a lone miss two codes early followed by a clean code is refused, a few in a hundred at most
    assert refused < 0.03 * 2 * trials


def recorded_counts(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by hand")
    values = {}
    for line in lines[1:]:
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(value) if "." in value else int(value)
    result = {"bits": values["scan_bits_per_step"]}
    for sign in ("pos", "neg"):
        clean = values[f"scan_clean_{sign}"]
        result[f"clean_{sign}"] = clean
        result[f"stop_{sign}"] = clean + 3
        result[f"misses_{sign}"] = [values[f"scan_misses_{sign}_{past}"] for past in range(3)]
    return result, values["threshold_lsb_mv"]


def test_fit_of_the_recorded_slow_corner_scan():
    scan = scan_bench()
    result, lsb_mv = recorded_counts(CASES / "ss_counts.txt")

    # the model's receiver over 1e6 bits a code puts both edges at 17.07 (review finding G1)
    for sign in ("pos", "neg"):
        edge = scan.edge_code(result[f"clean_{sign}"], result[f"stop_{sign}"], result[f"misses_{sign}"],
                              result["bits"])
        assert edge == pytest.approx(17.07, abs=0.3)

    # against the model's 104.50 mV on a converged grid
    assert scan.scanned_codes(result) * lsb_mv == pytest.approx(104.50, abs=0.5)
