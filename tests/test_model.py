import copy
import itertools
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from kalvex import model, training
from kalvex.model import Receiver, load_params
from kalvex.prbs import prbs

CASES = Path(__file__).parent / "cases" / "model"
UI = 80e-12

# word positions of each half's decisions
CK0 = model.CK0_PARITY
CK180 = 1 - CK0


def raw_params(**changes):
    raw = json.loads((CASES / "single_cursor.json").read_text())
    raw.update(changes)
    return raw


def codes(**changes):
    table = {"ctle": 0, "tap1": 0, "tap2": 0, "threshold": 0, "cal": False,
             "trim": {"de": 0, "ee": 0, "do": 0, "eo": 0}}
    table.update(changes)
    return table


def receiver(seed=1, **changes):
    return Receiver(model.check_params(raw_params(**changes)), seed=seed)


# receiver


def test_load_params_reads_the_case_file():
    params = load_params(CASES / "single_cursor.json")
    assert params["cursors"][3].tolist() == [0.1]
    assert params["tap_lsb"].tolist() == [1.2e-3, 1.2e-3]


def test_single_cursor_gives_the_bits():
    bits = prbs(7, 254)
    data, error = receiver().run(bits, codes())
    assert np.array_equal(data, bits)
    assert np.array_equal(error, bits)
    assert data.dtype == np.int8 and error.dtype == np.int8


def test_error_slicer_sits_at_the_threshold():
    bits = prbs(7, 254)
    _, error = receiver().run(bits, codes(threshold=33))
    assert np.array_equal(error, bits)
    _, error = receiver().run(bits, codes(threshold=34))
    assert not error.any()
    _, error = receiver().run(bits, codes(threshold=-34))
    assert error.all()


def test_tap_of_the_measured_sign_cancels_h1():
    bits = prbs(7, 254)
    isi = receiver(cursors={"0": [0.1, 0.06]})
    # ones land on 0.1 exactly once h1 is cancelled, so the error slicer splits at 0.099 and 0.102
    data, error = isi.run(bits, codes(tap1=50, threshold=33))
    assert np.array_equal(data[1:], bits[1:])
    assert np.array_equal(error[1:], bits[1:])
    _, error = receiver(cursors={"0": [0.1, 0.06]}).run(bits, codes(tap1=50, threshold=34))
    assert not error[1:].any()
    _, error = receiver(cursors={"0": [0.1, 0.06]}).run(bits, codes(tap1=0, threshold=33))
    assert 0 < error.sum() < bits.sum()


def test_tap_of_the_wrong_sign_adds_isi():
    bits = prbs(7, 254)
    data, _ = receiver(cursors={"0": [0.1, 0.06]}, tap_lsb=[-1.2e-3, 1.2e-3]).run(bits, codes(tap1=50))
    assert np.count_nonzero(data != bits) > 10


def test_tap2_cancels_h2():
    bits = prbs(7, 254)
    data, error = receiver(cursors={"0": [0.1, 0.0, -0.03]}, tap_lsb=[1.2e-3, -1.5e-3]).run(
        bits, codes(tap2=20, threshold=33))
    assert np.array_equal(error[2:], bits[2:])


def test_negative_tap2_cancels_a_negative_h2():
    bits = prbs(7, 254)
    _, error = receiver(cursors={"0": [0.1, 0.0, -0.03]}, tap_lsb=[1.2e-3, 1.5e-3]).run(
        bits, codes(tap2=-20, threshold=33))
    assert np.array_equal(error[2:], bits[2:])
    _, error = receiver(cursors={"0": [0.1, 0.0, -0.03]}, tap_lsb=[1.2e-3, 1.5e-3]).run(
        bits, codes(tap2=20, threshold=33))
    assert not np.array_equal(error[2:], bits[2:])


def test_pre_cursor_gives_an_even_latency():
    bits = prbs(7, 254)
    late = receiver(cursors={"0": [0.02, 0.1]}, pre=1)
    assert late.latency == 2
    data, error = late.run(bits, codes())
    assert np.array_equal(data[2:], bits[:-2])
    # a 20 mV pre-cursor leaves ones between 0.08 and 0.12
    _, error = receiver(cursors={"0": [0.02, 0.1]}, pre=1).run(bits, codes(threshold=26))
    assert np.array_equal(error[2:], bits[:-2])
    _, error = receiver(cursors={"0": [0.02, 0.1]}, pre=1).run(bits, codes(threshold=28))
    assert 0 < error[2:].sum() < bits.sum()


def test_state_persists_across_calls():
    bits = prbs(7, 508)
    params = {"cursors": {"0": [0.01, 0.1, 0.04, -0.02]}, "pre": 1, "noise_rms": 1.5e-3}
    whole = np.concatenate(receiver(seed=5, **params).run(bits, codes(tap1=30)))
    pieces = receiver(seed=5, **params)
    parts = [pieces.run(bits[start:start + 8], codes(tap1=30)) for start in range(0, 508, 8)]
    split = np.concatenate([np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])])
    assert np.array_equal(whole, split)


def test_positive_trim_gives_fewer_ones():
    bits = np.zeros(40000, dtype=np.int8)
    trims = {"de": 1, "ee": 0, "do": -1, "eo": 0}
    data, error = receiver(noise_rms=1.5e-3).run(bits, codes(cal=True, trim=trims))
    # 1 mV against 1.5 mV rms of noise
    assert data[CK0::2].mean() == pytest.approx(norm.sf(1 / 1.5), abs=0.01)
    assert data[CK180::2].mean() == pytest.approx(norm.cdf(1 / 1.5), abs=0.01)
    assert error.mean() == pytest.approx(0.5, abs=0.01)


def test_signed_trim_weight_is_kept():
    bits = np.zeros(40000, dtype=np.int8)
    lsb = {"de": -1e-3, "ee": 1e-3, "do": 1e-3, "eo": 1e-3}
    data, _ = receiver(noise_rms=1.5e-3, trim_lsb=lsb).run(bits, codes(cal=True, trim={"de": 1, "ee": 0, "do": 1, "eo": 0}))
    assert data[CK0::2].mean() > 0.7
    assert data[CK180::2].mean() < 0.3


def test_slicer_offsets_are_per_slicer():
    bits = prbs(7, 254)
    offsets = {"de": 0.12, "ee": 0.0, "do": -0.12, "eo": 0.0}
    data, error = receiver(offset=offsets).run(bits, codes())
    assert not data[CK0::2].any()
    assert data[CK180::2].all()
    assert np.array_equal(error, bits)


def test_ck0_half_takes_the_odd_word_positions():
    # the demux delivers the ck180 half first in every word
    assert model.CK0_PARITY == 1
    bits = prbs(7, 16)
    offsets = {"de": 0.12, "ee": -0.12, "do": -0.12, "eo": 0.12}
    data, error = receiver(offset=offsets).run(bits, codes())
    assert data.tolist() == [1, 0] * 8
    assert error.tolist() == [0, 1] * 8


def test_cal_without_leak_gives_only_offset_and_noise():
    ones = np.ones(40000, dtype=np.int8)
    zeros = np.zeros(40000, dtype=np.int8)
    for bits in (ones, zeros):
        data, _ = receiver(noise_rms=1.5e-3, front_offset=1.5e-3).run(bits, codes(cal=True))
        assert data.mean() == pytest.approx(norm.cdf(1.0), abs=0.01)


def test_cal_leak_passes_a_share_of_the_data():
    bits = prbs(7, 254)
    data, _ = receiver(cal_leak=0.1, offset={"de": 0.009, "ee": 0, "do": 0.009, "eo": 0}).run(bits, codes(cal=True))
    assert np.array_equal(data, bits)
    data, _ = receiver(cal_leak=0.1, offset={"de": 0.011, "ee": 0, "do": 0.011, "eo": 0}).run(bits, codes(cal=True))
    assert not data.any()


def test_offset_settles_with_loop_tau():
    tau = 100 * UI
    offsets = {"de": 10e-3 * (1 - np.exp(-1)), "ee": 0.0, "do": 10e-3 * (1 - np.exp(-1)), "eo": 0.0}
    model_receiver = receiver(cursors={"0": [0.0]}, cal_step=10e-3, loop_tau=tau, offset=offsets)
    bits = np.zeros(2000, dtype=np.int8)
    data, _ = model_receiver.run(bits, codes(cal=True))
    assert np.argmax(data) in (100, 101)
    assert data[102:].all()

    # released, the step decays back from 10 mV
    data, _ = model_receiver.run(bits, codes(cal=False))
    crossing = np.log(10 / (10 * (1 - np.exp(-1)))) * 100
    assert np.argmin(data) == pytest.approx(crossing, abs=2)


def test_offset_jumps_when_cal_is_set_and_released():
    # a 10 mV jump that settles to 2 mV, against slicers set where 1/e of the way is left
    tau = 100 * UI
    bits = np.zeros(2000, dtype=np.int8)
    level = 2e-3 + 8e-3 * np.exp(-1)
    jumping = receiver(cursors={"0": [0.0]}, cal_step=2e-3, cal_jump=10e-3, loop_tau=tau,
                       offset={"de": level, "ee": 0.0, "do": level, "eo": 0.0})
    data, _ = jumping.run(bits, codes(cal=True))
    assert data[:98].all()
    assert not data[102:].any()

    # released, it jumps the other way to -8 mV and decays to zero
    level = -8e-3 * np.exp(-1)
    jumping.params["offset"] = {"de": level, "ee": 0.0, "do": level, "eo": 0.0}
    data, _ = jumping.run(bits, codes(cal=False))
    assert not data[:98].any()
    assert data[102:].all()


def test_negative_jump_and_no_jump_without_a_change():
    tau = 100 * UI
    bits = np.zeros(2000, dtype=np.int8)
    level = -4e-3 * np.exp(-1)
    jumping = receiver(cursors={"0": [0.0]}, cal_jump=-4e-3, loop_tau=tau,
                       offset={"de": level, "ee": 0.0, "do": level, "eo": 0.0})
    # cal released from power-up moves nothing
    data, _ = jumping.run(bits[:200], codes(cal=False))
    assert data.all()
    data, _ = jumping.run(bits, codes(cal=True))
    assert not data[:98].any()
    assert data[102:].all()


def test_missing_cal_jump_is_no_jump():
    assert model.check_params(raw_params())["cal_jump"] == 0.0
    bits = np.zeros(400, dtype=np.int8)
    offsets = {"de": 0.5e-3, "ee": 0.0, "do": 0.5e-3, "eo": 0.0}
    plain = receiver(seed=3, noise_rms=1e-3, cal_step=1e-3, loop_tau=50 * UI, offset=offsets)
    zero = receiver(seed=3, noise_rms=1e-3, cal_step=1e-3, loop_tau=50 * UI, offset=offsets, cal_jump=0.0)
    for cal in (True, False, True):
        assert np.array_equal(np.concatenate(plain.run(bits, codes(cal=cal))),
                              np.concatenate(zero.run(bits, codes(cal=cal))))


def test_odd_half_takes_its_own_cursors():
    bits = prbs(7, 254)
    # 100 mV on the even half and 50 mV on the odd half, split by a 75 mV error threshold
    for even, odd in ((0.1, 0.05), (0.05, 0.1)):
        data, error = receiver(cursors={"0": [even]}, cursors_odd={"0": [odd]}).run(bits, codes(threshold=25))
        assert np.array_equal(data, bits)
        assert np.array_equal(error[CK0::2], bits[CK0::2] if even > odd else np.zeros(127))
        assert np.array_equal(error[CK180::2], bits[CK180::2] if odd > even else np.zeros(127))


def test_odd_half_post_cursor_is_cancelled_by_its_tap():
    bits = prbs(7, 254)
    late = receiver(cursors={"0": [0.1, 0.0]}, cursors_odd={"0": [0.1, 0.03]})
    _, error = late.run(bits, codes(threshold=33))
    assert np.array_equal(error[CK0::2], bits[CK0::2])
    assert 0 < error[CK180::2].sum() < bits[CK180::2].sum()


def test_jitter_moves_samples_along_the_slope():
    # 1 mV/ps on the main cursor and 1 ps rms give 1 mV rms on the ones of the jittered half
    ones = np.ones(40000, dtype=np.int8)
    for slopes, slopes_odd in (([1e9], [0.0]), ([0.0], [1e9])):
        jittered = receiver(seed=4, cursors={"0": [0.099]}, jitter_rms=1e-12, slopes={"0": slopes},
                            slopes_odd={"0": slopes_odd}, threshold_lsb=2e-3)
        _, error = jittered.run(ones, codes(threshold=50))
        moving = CK0 if slopes[0] else CK180
        assert error[moving::2].mean() == pytest.approx(norm.sf(1.0), abs=0.01)
        assert not error[1 - moving::2].any()


def test_jitter_reaches_every_cursor():
    # the slope of h1 alone, against a previous bit of either sign
    bits = np.tile(np.array([1, 1, 0, 1], dtype=np.int8), 10000)
    jittered = receiver(seed=4, cursors={"0": [0.1, 0.0]}, jitter_rms=1e-12, slopes={"0": [0.0, 2e9]},
                        threshold_lsb=2e-3)
    _, error = jittered.run(bits, codes(threshold=50))
    ones = np.nonzero(bits[1:] == 1)[0] + 1
    assert error[ones].mean() == pytest.approx(0.5, abs=0.02)
    _, error = receiver(seed=4, cursors={"0": [0.1, 0.0]}, jitter_rms=1e-12, slopes={"0": [0.0, 2e9]},
                        threshold_lsb=2e-3).run(bits, codes(threshold=51))
    assert error[ones].mean() == pytest.approx(norm.sf(1.0), abs=0.02)


def test_no_jitter_without_slopes_or_rms():
    bits = prbs(7, 2540)
    reference = receiver(seed=9, noise_rms=1.5e-3).run(bits, codes(threshold=33))
    for change in ({"jitter_rms": 1e-12}, {"slopes": {"0": [1e9], "3": [1e9]}, "jitter_rms": 0.0}):
        found = receiver(seed=9, noise_rms=1.5e-3, **change).run(bits, codes(threshold=33))
        assert all(np.array_equal(first, second) for first, second in zip(reference, found))


def test_half_tables_must_match_the_cursors():
    for change in ({"cursors_odd": {"0": [0.1]}}, {"cursors_odd": {"0": [0.1, 0.0], "3": [0.1]}},
                   {"slopes": {"0": [1e9], "3": [None]}}, {"slopes_odd": [1e9]}, {"cal_jump": "10m"},
                   {"cal_jump": float("inf")}):
        with pytest.raises(model.ParameterError):
            model.check_params(raw_params(**change))
    params = model.check_params(raw_params(cursors_odd={"0": [0.05], "3": [0.06]}, cal_jump=-0.01))
    assert params["cursors_odd"][3].tolist() == [0.06]
    assert params["cal_jump"] == -0.01


def test_load_params_refuses_garbled_input(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(model.ParameterError):
        load_params(path)
    with pytest.raises(FileNotFoundError):
        load_params(tmp_path / "missing.json")
    for change in ({"loop_tau": 0.0}, {"noise_rms": "1.5m"}, {"cursors": {"9": [0.1]}},
                   {"cursors": {"0": [0.1]}, "pre": 1}, {"tap_lsb": [1e-3]},
                   {"trim_lsb": {"de": 1e-3}}, {"offset": {"de": 0, "ee": 0, "do": 0, "eo": None}},
                   {"cursors": {"0": [float("nan")]}}):
        with pytest.raises(model.ParameterError):
            model.check_params(raw_params(**change))
    raw = raw_params()
    del raw["cal_leak"]
    with pytest.raises(model.ParameterError, match="cal_leak"):
        model.check_params(raw)


def test_run_refuses_bad_bits_and_codes():
    bits = prbs(7, 254)
    with pytest.raises(ValueError):
        receiver().run(bits[:253], codes())
    with pytest.raises(ValueError):
        receiver().run(bits * 2, codes())
    for change in ({"ctle": 5}, {"tap1": 64}, {"tap1": -1}, {"tap2": 64}, {"tap2": -64}, {"threshold": 64}, {"cal": 1},
                   {"trim": {"de": 32, "ee": 0, "do": 0, "eo": 0}}, {"trim": {"de": 0}}):
        with pytest.raises(ValueError):
            receiver().run(bits, codes(**change))
    broken = codes()
    del broken["threshold"]
    with pytest.raises(ValueError):
        receiver().run(bits, broken)


# link budget

STEP = 1e-12


def triangle(peak_time=400e-12, height=0.1, width=80e-12, length=1200):
    """A pulse rising and falling linearly over one UI either side of its peak."""
    time = np.arange(length) * STEP
    return np.clip(height * (1 - np.abs(time - peak_time) / width), 0.0, None)


def budget_params(pulses, spacing=UI, noise=1.5e-3, jitter=1e-12, tap_lsb=(1.2e-3, 1.2e-3)):
    raw = raw_params(pre=2, noise_rms=noise, jitter_rms=jitter, tap_lsb=list(tap_lsb))
    raw["pulse"] = {str(code): {"step": STEP, "wave": wave.tolist()} for code, wave in pulses.items()}
    raw["cursors"] = {str(code): [0.0] * 12 for code in pulses}
    raw.update({"spacing": spacing, "sensitivity": 0.0, "coupling_corner": 15.9e3, "loop_corner": 1.0e3})
    return raw


def test_cursors_sample_the_pulse_one_ui_apart():
    wave = triangle()
    h = model.cursors(STEP, wave, 400e-12, UI, 2, 2)
    assert h == pytest.approx([0, 0, 0.1, 0, 0])
    h = model.cursors(STEP, wave, 360e-12, UI, 1, 1)
    assert h == pytest.approx([0, 0.05, 0.05])
    assert model.slopes(STEP, wave, 360e-12, UI, 0, 0) == pytest.approx([0.1 / 80e-12], rel=1e-6)
    with pytest.raises(model.ParameterError):
        model.cursors(STEP, wave, 100e-12, UI, 2, 2)
    with pytest.raises(model.ParameterError):
        model.cursors(STEP, np.full(100, np.nan), 10e-12, UI, 0, 0)


def test_residual_keeps_the_tap_sign():
    h = np.array([0.01, 0.2, 0.05, 0.02, 0.01])
    assert model.residual(h, 1, [0.05, 0.02]) == pytest.approx([0.01, 0.0, 0.0, 0.01])
    assert model.residual(h, 1, [-0.05, 0.02]) == pytest.approx([0.01, 0.1, 0.0, 0.01])
    assert model.peak_distortion_eye(h, 1, [0.05, 0.02]) == pytest.approx(2 * (0.2 - 0.02))
    assert model.peak_distortion_eye(h, 1, [-0.05, 0.02]) == pytest.approx(2 * (0.2 - 0.12))


def test_tap_codes_round_and_clip():
    h = np.array([0.0, 0.2, 0.0301, 0.1])
    assert model.tap_codes(h, 1, [1.2e-3, 1.2e-3]) == [25, 63]
    assert model.tap_codes(h, 1, [-1.2e-3, 1.2e-3]) == [0, 63]

    # tap 2 takes the sign of its cursor, tap 1 rests at zero
    h = np.array([0.0, 0.2, -0.0301, -0.0121])
    assert model.tap_codes(h, 1, [1.2e-3, 1.2e-3]) == [0, -10]
    assert model.tap_codes(h, 1, [1.2e-3, -0.1e-3]) == [0, 63]
    assert model.tap_codes(h, 1, [1.2e-3, 0.1e-3]) == [0, -63]


def test_isi_pdf_of_two_cursors():
    grid = model.voltage_grid(0.05, 0.5e-3)
    density = model.isi_pdf([[0.01, 0.004]], grid)[0]
    assert density.sum() == pytest.approx(1.0)
    for level in (-0.014, -0.006, 0.006, 0.014):
        assert density[np.argmin(np.abs(grid - level))] == pytest.approx(0.25, abs=1e-9)
    # without noise a point between bins is split so that the mean stays put
    density = model.isi_pdf([[0.00125]], grid)[0]
    assert (grid * density).sum() == pytest.approx(0.0, abs=1e-12)
    assert (grid ** 2 * density).sum() == pytest.approx(0.00125 ** 2, rel=0.1)
    with pytest.raises(model.ParameterError):
        model.isi_pdf([[0.03, 0.03]], grid)


def test_isi_pdf_with_noise_keeps_every_cursor_exact():
    # each bin holds its whole width, so the variance gains a twelfth of a bin squared and nothing per cursor
    grid = model.voltage_grid(0.05, 0.5e-3)
    cursors = [0.00125, 0.0031, -0.0007]
    density = model.isi_pdf([cursors], grid, 1.5e-3)[0]
    assert density.sum() == pytest.approx(1.0, abs=1e-12)
    assert (grid * density).sum() == pytest.approx(0.0, abs=1e-12)
    expected = sum(value ** 2 for value in cursors) + 1.5e-3 ** 2 + 0.5e-3 ** 2 / 12
    assert (grid ** 2 * density).sum() == pytest.approx(expected, rel=1e-9)


def cursor_case():
    return json.loads((CASES / "budget_ss_cursors.json").read_text())


def case_weights(case):
    return [case["tap1"] * case["tap_lsb"][0], case["tap2"] * case["tap_lsb"][1]]


def test_isi_pdf_tail_agrees_with_every_pattern():
    # the 14 largest cursors that the trained taps leave at ss, each of their 16384 patterns with its noise
    case = cursor_case()
    left = model.residual(case["cursors"], case["pre"], case_weights(case))
    largest = left[np.argsort(-np.abs(left))[:14]]
    noise = case["noise_rms"]
    step = model.grid_step(noise)
    grid = model.voltage_grid(np.abs(largest).sum() + 12 * noise + 2 * step, step)
    density = model.isi_pdf([largest], grid, noise)[0]
    patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=largest.size))) @ largest
    edges = grid + step / 2
    exact = norm.cdf((edges[:, None] - patterns[None, :]) / noise).mean(axis=1)
    tail = (exact > 1e-13) & (exact < 1e-2)
    assert tail.sum() > 10
    assert np.cumsum(density)[tail] == pytest.approx(exact[tail], rel=1e-3)


def case_eye(case, noise, jitter, step, probability):
    """Eye height of the worse half on a grid of the given step, with thresholds half a step apart as in Budget."""
    reach = max(np.abs(case["cursors"]).max(), np.abs(case["cursors_odd"]).max()) + 0.01
    thresholds = np.arange(-reach, reach, step / 2)
    errors = [model.statistical_eye(case[h], case[slope], case["pre"], case_weights(case), noise, jitter, step,
                                    thresholds) for h, slope in (("cursors", "slopes"), ("cursors_odd", "slopes_odd"))]
    return model.eye_height(thresholds, np.maximum(*errors), probability)


@pytest.mark.parametrize("simulated", [False, True])
def test_statistical_eye_has_converged_on_its_grid(simulated):
    # the budget bench's cursors at ss, with the specification's noise and with the corner's simulated noise
    case = cursor_case()
    noise = 1e-3 * max(case["noise_sim_mv"], 1e3 * case["noise_rms"]) if simulated else case["noise_rms"]
    jitter = 1e-12 * max(case["jitter_sim_ps"], 1e12 * case["jitter_rms"]) if simulated else case["jitter_rms"]
    step = model.grid_step(noise)
    for probability in (1e-5, 1e-12):
        normal = case_eye(case, noise, jitter, step, probability)
        assert normal == pytest.approx(case_eye(case, noise, jitter, step / 3, probability), abs=0.2e-3)


def two_sided(probability):
    return norm.isf(2 * probability)


def test_statistical_eye_of_noise_alone():
    thresholds = np.arange(-0.12, 0.12, 0.1e-3)
    errors = model.statistical_eye([0.1], [0.0], 0, [], 1.5e-3, 0.0, 0.5e-3, thresholds)
    for probability in (1e-5, 1e-12):
        expected = 2 * (0.1 - two_sided(probability) * 1.5e-3)
        assert model.eye_height(thresholds, errors, probability) == pytest.approx(expected, abs=0.3e-3)
    assert errors[np.argmin(np.abs(thresholds))] < 1e-300 or errors.min() < 1e-20


def test_statistical_eye_with_one_residual_cursor():
    # the inner level 0.08 sets the edge, with a quarter of the samples on it
    thresholds = np.arange(-0.12, 0.12, 0.1e-3)
    errors = model.statistical_eye([0.1, 0.02], [0.0, 0.0], 0, [], 1.5e-3, 0.0, 0.5e-3, thresholds)
    expected = 2 * (0.08 - norm.isf(4e-12) * 1.5e-3)
    assert model.eye_height(thresholds, errors, 1e-12) == pytest.approx(expected, abs=0.3e-3)
    cancelled = model.statistical_eye([0.1, 0.02], [0.0, 0.0], 0, [0.02], 1.5e-3, 0.0, 0.5e-3, thresholds)
    assert model.eye_height(thresholds, cancelled, 1e-12) == pytest.approx(2 * (0.1 - two_sided(1e-12) * 1.5e-3),
                                                                         abs=0.3e-3)


def test_jitter_acts_through_the_slope():
    # 1 mV/ps of slope and 1 ps rms of jitter add 1 mV rms to 1 mV rms of noise
    thresholds = np.arange(-0.12, 0.12, 0.1e-3)
    errors = model.statistical_eye([0.1], [1e9], 0, [], 1e-3, 1e-12, 0.25e-3, thresholds)
    expected = 2 * (0.1 - two_sided(1e-5) * np.sqrt(2) * 1e-3)
    assert model.eye_height(thresholds, errors, 1e-5) == pytest.approx(expected, abs=0.3e-3)
    flat = model.statistical_eye([0.1], [0.0], 0, [], 1e-3, 1e-12, 0.25e-3, thresholds)
    assert model.eye_height(thresholds, flat, 1e-5) > model.eye_height(thresholds, errors, 1e-5) + 2e-3


def test_eye_opening_edges_and_garbled_input():
    axis = np.linspace(-1, 1, 201)
    errors = 10.0 ** (-20 * (1 - np.abs(axis - 0.1)))
    assert model.eye_height(axis, errors, 1e-12) == pytest.approx(2 * (1 - 12 / 20), abs=1e-3)
    assert model.eye_width(axis, errors[::-1], 1e-12) == pytest.approx(0.8, abs=1e-3)
    assert model.eye_height(axis, np.full(201, 0.5), 1e-12) == 0.0
    with pytest.raises(model.ParameterError):
        model.eye_height(axis, np.full(201, 1e-30), 1e-12)
    with pytest.raises(model.ParameterError):
        model.eye_height(axis[::-1], errors, 1e-12)
    with pytest.raises(model.ParameterError):
        model.eye_height(axis, np.where(axis > 0, np.nan, errors), 1e-12)


def test_wander_of_the_ac_coupling():
    # 200 mV through a 10 us high-pass gives 0.40 mV rms
    assert model.wander_rms(0.2, UI, 10e-6) == pytest.approx(0.4e-3, rel=0.01)
    assert model.wander_rms(-0.2, UI, 2.5e-6) == pytest.approx(0.8e-3, rel=0.01)
    with pytest.raises(model.ParameterError):
        model.wander_rms(0.2, UI, 0.0)


def test_wander_loss_adds_high_passes_linearly():
    params = model.check_params(budget_params({0: triangle(height=0.2)}, jitter=0.0))
    budget = model.Budget(params, 0)
    budget.taps(400e-12)
    coupling = model.wander_loss(budget, 400e-12, 0.2, [10e-6], 1e-12)
    assert coupling == pytest.approx(2 * two_sided(1e-12) * (np.hypot(1.5e-3, 0.4e-3) - 1.5e-3), abs=0.05e-3)
    both = model.wander_loss(budget, 400e-12, 0.2, [10e-6, 10e-6], 1e-12)
    assert both == pytest.approx(2 * two_sided(1e-12) * (np.hypot(1.5e-3, 0.8e-3) - 1.5e-3), abs=0.05e-3)
    assert budget.noise_rms == 1.5e-3


def test_budget_picks_the_worse_half():
    wave = triangle()
    late = model.check_params(budget_params({0: wave}, spacing=UI + 20e-12, jitter=0.0))
    early = model.check_params(budget_params({0: wave}, spacing=UI - 20e-12, jitter=0.0))
    # 20 ps off the peak the main cursor is 75 mV and the one before it 25 mV
    expected = 2 * (0.05 - norm.isf(4e-12) * 1.5e-3)
    for params, phase in ((late, 400e-12), (early, 420e-12)):
        budget = model.Budget(params, 0)
        budget.taps(phase)
        assert budget.height(phase, 1e-12) == pytest.approx(expected, abs=0.3e-3)
        assert budget.peak_distortion(phase) == pytest.approx(0.1, abs=1e-6)


def test_parameters_choose_the_open_code_in_either_order():
    open_eye = triangle()
    closed = triangle() + 0.04 * triangle(peak_time=560e-12) / 0.1
    for pulses in ({0: closed, 1: open_eye}, {1: open_eye, 0: closed}):
        params = model.parameters(budget_params(pulses, jitter=0.0), 2, 9, search=8)
        assert params["ctle"] == 1
        assert params["phase"] == pytest.approx(400e-12, abs=2e-12)
        assert params["cursors"]["1"][2] == pytest.approx(0.1, abs=3e-3)
        assert load_params_round_trip(params)["cursors"][0][4] == pytest.approx(0.04, abs=3e-3)


def load_params_round_trip(params):
    return model.check_params(json.loads(json.dumps(params)))


def test_parameters_give_each_half_its_cursors_and_slopes():
    wave = triangle() + 0.3 * triangle(peak_time=560e-12)
    params = model.parameters(budget_params({0: wave}, spacing=UI + 10e-12), 2, 9, search=8)
    odd = params["phase"] + 10e-12
    for name, sample, instant in (("cursors", model.cursors, params["phase"]), ("cursors_odd", model.cursors, odd),
                                  ("slopes", model.slopes, params["phase"]), ("slopes_odd", model.slopes, odd)):
        assert params[name]["0"] == pytest.approx(sample(STEP, wave, instant, UI, 2, 9).tolist())
    # the halves straddle the peak, the even one rising and the odd one falling
    assert params["phase"] < 400e-12 < odd
    assert params["slopes"]["0"][2] == pytest.approx(0.1 / 80e-12, rel=1e-3)
    assert params["slopes_odd"]["0"][2] == pytest.approx(-0.1 / 80e-12, rel=1e-3)
    assert model.check_params(json.loads(json.dumps(params)))["slopes_odd"][0].size == 12


def scanned_eye(params, seed=1, bits=20000):
    """Eye height from the receiver's decisions, as the margin scan takes it: last clean code each side."""
    checked = model.check_params(params)
    pattern = np.random.default_rng(seed).integers(0, 2, bits, dtype=np.int8)
    clean = []
    for sign in (1, -1):
        code = 0
        while code < 63:
            _, error = Receiver(checked, seed=seed).run(pattern, codes(threshold=sign * (code + 1)))
            data, _ = Receiver(checked, seed=seed).run(pattern, codes())
            if np.any(data[8:] != error[8:]):
                break
            code += 1
        clean.append(code)
    return sum(clean) * checked["threshold_lsb"]


def test_receiver_scan_agrees_with_the_worse_half_in_either_order():
    # 20 ps late or early on the odd half leaves 75 mV of main and 25 mV of pre-cursor there
    for spacing, phase in ((UI + 20e-12, 400e-12), (UI - 20e-12, 420e-12)):
        params = model.parameters(budget_params({0: triangle()}, spacing=spacing, noise=0.0, jitter=0.0,
                                                tap_lsb=(1e-3, 1e-3)), 2, 9, search=8)
        params["threshold_lsb"] = 1e-3
        params["phase"] = phase
        for name, sample, instant in (("cursors", model.cursors, phase),
                                      ("cursors_odd", model.cursors, phase + spacing - UI)):
            params[name]["0"] = sample(STEP, triangle(), instant, UI, 2, 9).tolist()
        # the last clean code of each side lies up to one code inside the edge
        assert scanned_eye(params) == pytest.approx(0.099, abs=1.1e-3)
        budget = model.Budget(model.check_params(params), 0)
        assert budget.height(phase, 1e-5) == pytest.approx(0.1, abs=1e-3)
        assert sorted(budget.half_heights(phase, 1e-5)) == pytest.approx([0.1, 0.2], abs=1e-3)


def test_receiver_jitter_matches_the_statistical_eye():
    # 20 ps before the peak a one after a zero moves 2.5 mV/ps, more than its 1.5 mV rms of noise
    params = model.parameters(budget_params({0: triangle()}, noise=1.5e-3, jitter=1e-12, tap_lsb=(1e-3, 1e-3)),
                              2, 9, search=8)
    params["threshold_lsb"] = 1e-3
    phase = 380e-12
    params["phase"] = phase
    for name, sample in (("cursors", model.cursors), ("cursors_odd", model.cursors), ("slopes", model.slopes),
                         ("slopes_odd", model.slopes)):
        params[name]["0"] = sample(STEP, triangle(), phase, UI, 2, 9).tolist()
    budget = model.Budget(model.check_params(params), 0)
    # 20000 bits put the edge near 5e-5, and the last clean code of each side loses up to one code
    wide = budget.height(phase, 1e-4)
    narrow = budget.height(phase, 1e-5)
    assert narrow - 2e-3 <= scanned_eye(params, bits=20000) <= wide
    params.pop("slopes")
    params.pop("slopes_odd")
    assert scanned_eye(params, bits=20000) > wide + 3e-3


def test_margins_of_a_known_pulse():
    # main cursor 100 mV and h2 of 30 mV, which tap 2 cancels in 25 steps of 1.2 mV
    wave = triangle() + 0.3 * triangle(peak_time=560e-12)
    params = model.parameters(budget_params({0: wave}), 2, 9, search=8)
    figures = model.margins(params)
    assert (figures["tap1"], figures["tap2"]) == (0, 25)
    assert figures["h0"] == pytest.approx(0.1, abs=1e-3)
    assert figures["h2"] == pytest.approx(0.03, abs=1e-3)
    assert figures["peak_distortion_eye"] == pytest.approx(2 * (0.1 - 0.0), abs=3e-3)
    assert figures["vertical_margin"] == pytest.approx(figures["eye_1e12"] - 10e-3)
    assert figures["eye_1e12"] < figures["eye_1e5"] < figures["peak_distortion_eye"]
    assert 0.3 < figures["timing_margin"] < 0.9
    assert 0 < figures["wander"] < 1e-3

    # tap 2 wired the wrong way takes the other sign and cancels the same cursor
    wrong = model.parameters(budget_params({0: wave}, tap_lsb=(1.2e-3, -1.2e-3)), 2, 9, search=8)
    assert model.margins(wrong)["tap2"] == -25
    assert model.margins(wrong)["vertical_margin"] == pytest.approx(figures["vertical_margin"], abs=1e-4)


def test_margins_hold_trained_tap_codes():
    wave = triangle() + 0.3 * triangle(peak_time=560e-12)
    params = model.parameters(budget_params({0: wave}), 2, 9, search=8)
    figures = model.margins(params, taps=[0, 25])
    assert (figures["tap1"], figures["tap2"]) == (0, 25)
    assert figures["peak_distortion_eye"] == pytest.approx(2 * (0.1 - 0.0), abs=3e-3)
    assert figures["vertical_margin"] == pytest.approx(model.margins(params)["vertical_margin"])

    # tap 2 held short of its cursor leaves 30 - 10 * 1.2 mV
    assert model.margins(params, taps=[0, 10])["peak_distortion_eye"] == pytest.approx(2 * (0.1 - 0.018), abs=3e-3)

    # tap 1 wired the wrong way and trained to full scale adds 63 steps that the clipped estimate leaves out
    wrong = model.parameters(budget_params({0: wave}, tap_lsb=(-1.2e-3, 1.2e-3)), 2, 9, search=8)
    clipped = model.margins(wrong)
    held = model.margins(wrong, taps=[63, 25])
    assert clipped["tap1"] == 0 and held["tap1"] == 63
    assert clipped["peak_distortion_eye"] == pytest.approx(0.2, abs=3e-3)
    assert held["peak_distortion_eye"] == pytest.approx(2 * (0.1 - 63 * 1.2e-3), abs=3e-3)
    assert held["vertical_margin"] < clipped["vertical_margin"] - 100e-3


@pytest.mark.parametrize("taps", [[64, 0], [-1, 0], [1.5, 0], [True, 0], [0], [0, 1, 2], None])
def test_hold_refuses_codes_outside_the_dac(taps):
    params = model.parameters(budget_params({0: triangle()}), 2, 9, search=8)
    budget = model.Budget(model.check_params(params), 0)
    with pytest.raises((model.ParameterError, TypeError)):
        budget.hold(taps)


def test_margins_refuse_missing_figures():
    params = model.parameters(budget_params({0: triangle()}), 2, 9, search=8)
    for key in ("pulse", "loop_corner", "spacing"):
        broken = dict(params)
        del broken[key]
        with pytest.raises((model.ParameterError, KeyError)):
            model.margins(broken)


# agreement with the transistor lane


def test_model_eye_of_a_clean_pulse():
    params = budget_params({3: triangle()}, jitter=0.0)
    bits = prbs(7, 254)
    table = codes(ctle=3)
    assert model.model_eye(params, bits, table, 400e-12, 20, 200) == pytest.approx(0.2, abs=1e-9)


def test_model_eye_takes_the_worse_half_in_either_order():
    bits = prbs(7, 254)
    table = codes(ctle=3)
    late = budget_params({3: triangle()}, spacing=UI + 20e-12)
    early = budget_params({3: triangle()}, spacing=UI - 20e-12)
    assert model.model_eye(late, bits, table, 400e-12, 20, 200) == pytest.approx(0.1, abs=1e-9)
    assert model.model_eye(early, bits, table, 420e-12, 20, 200) == pytest.approx(0.1, abs=1e-9)


def test_model_eye_feeds_the_taps_back_with_their_sign():
    wave = triangle() + 0.3 * triangle(peak_time=480e-12)
    bits = prbs(7, 254)
    cancelled = budget_params({3: wave}, tap_lsb=(1.2e-3, 1.2e-3))
    assert model.model_eye(cancelled, bits, codes(ctle=3, tap1=25), 400e-12, 20, 200) == pytest.approx(0.2, abs=1e-9)
    wrong = budget_params({3: wave}, tap_lsb=(-1.2e-3, 1.2e-3))
    assert model.model_eye(wrong, bits, codes(ctle=3, tap1=25), 400e-12, 20, 200) == pytest.approx(
        2 * (0.1 - 0.06), abs=1e-9)


def test_model_error_pct():
    assert model.model_error_pct(0.11, 0.1) == pytest.approx(10.0)
    assert model.model_error_pct(0.09, 0.1) == pytest.approx(10.0)
    assert model.model_error_pct(0.2, 0.1) == pytest.approx(100.0)
    with pytest.raises(model.ParameterError):
        model.model_error_pct(0.1, 0.0)
    with pytest.raises(model.ParameterError):
        model.model_error_pct(0.1, -0.01)


# budget bench


def budget_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("budget", Path(__file__).parent.parent / "benches" / "budget.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def trained_codes(tap1, tap2, level=40):
    """Codes as kalvex.training.train gives them."""
    return {"ctle": 0, "tap1": tap1, "tap2": tap2, "level": level, "threshold": level // 2, "status": 0x16,
            "trim": {slicer: 0 for slicer in model.SLICERS}, "trace": []}


def report_params(tap_lsb=(1.2e-3, 1.2e-3)):
    wave = triangle() + 0.3 * triangle(peak_time=560e-12)
    params = model.parameters(budget_params({0: wave}, tap_lsb=tap_lsb), 2, 9, search=8)
    params.update({"cal_jump": 0.012, "loop_tau": 300e-6, "threshold_ratio": 0.9, "trim_ratio": 0.8})
    return params


def test_budget_report_scales_every_figure():
    params = report_params()
    figures = model.margins(params, taps=[3, 20])
    text = budget_bench().report(model.check_params(params), figures, trained_codes(3, 20, level=41))
    values = dict(line.split(" = ") for line in text.splitlines())
    assert float(values["vertical_margin_mv"]) == pytest.approx(1e3 * figures["vertical_margin"], abs=0.01)
    assert float(values["timing_margin_ui"]) == pytest.approx(figures["timing_margin"], abs=1e-3)
    assert float(values["wander_mv"]) == pytest.approx(1e3 * figures["wander"], abs=1e-3)
    assert (int(values["tap1_code"]), int(values["tap2_code"])) == (3, 20)
    assert (int(values["tap1_cursor_code"]), int(values["tap2_cursor_code"])) == (0, 25)
    assert int(values["tap_code_range"]) == 63 and int(values["level_code"]) == 41
    assert int(values["level_full_scale"]) == 0 and int(values["trim_eo_code"]) == 0
    assert float(values["threshold_ratio"]) == pytest.approx(0.9) and float(values["trim_ratio"]) == pytest.approx(0.8)
    assert float(values["loop_tau_us"]) == pytest.approx(300.0)
    assert float(values["clock_spacing_ps"]) == pytest.approx(80.0)


def run_budget_bench(monkeypatch, tmp_path, params, train):
    bench = budget_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.blocks, "simulate", lambda corner, folder, wirescale: params)
    monkeypatch.setattr(bench.training, "train", train)
    monkeypatch.setattr("sys.argv", ["budget.py", "--corner", "ss"])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    return stop.value.code


def printed_values(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_budget_bench_holds_the_trained_taps(monkeypatch, tmp_path, capsys):
    # tap 1 wired the wrong way trains to full scale, which the clipped estimate would leave at 0
    params = report_params(tap_lsb=(-1.2e-3, 1.2e-3))
    folders = []

    def train(given, folder):
        folders.append(Path(folder))
        assert given is params
        return trained_codes(63, 25)

    assert run_budget_bench(monkeypatch, tmp_path, params, train) == 0
    assert folders == [tmp_path / "training"]
    output = capsys.readouterr().out
    values = printed_values(output)
    assert int(values["tap1_code"]) == 63 and int(values["tap1_cursor_code"]) == 0
    held = model.margins(params, taps=[63, 25])
    assert float(values["vertical_margin_mv"]) == pytest.approx(1e3 * held["vertical_margin"], abs=0.01)
    assert float(values["vertical_margin_mv"]) < 1e3 * model.margins(params)["vertical_margin"] - 100
    assert "trained by the logic" in output
    assert (tmp_path / "params.json").is_file()
    assert int(np.load(tmp_path / "bathtub.npz")["tap1"]) == 63


def test_budget_bench_fails_when_training_fails(monkeypatch, tmp_path, capsys):
    def train(given, folder):
        raise training.TrainingError("bring-up ended in status 3")

    assert run_budget_bench(monkeypatch, tmp_path, report_params(), train) == 1
    assert "status 3" in capsys.readouterr().err


def test_budget_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    bench = budget_bench()

    def failing(corner, folder, wirescale):
        raise bench.ngspice.SimulationError("ngspice exited 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.blocks, "simulate", failing)
    monkeypatch.setattr("sys.argv", ["budget.py", "--corner", "ss"])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def geometric_tail(ratio, first=10e-3, length=4000):
    """The triangle with a tail that falls by ratio every UI from its first post-cursor."""
    time = np.arange(length) * STEP
    after = np.clip((time - 400e-12) / UI, 0.0, None)
    return triangle(length=length) + np.where(time > 400e-12 + UI / 2, first * ratio ** (after - 1), 0.0)


def test_post_window_runs_until_the_tail_falls_below_the_floor():
    wave = geometric_tail(0.7)
    # 10 mV times 0.7 per UI falls below 0.05 mV 15.85 UI after the peak, and phases reach half a UI early
    assert model.post_window(STEP, wave, UI) == 17
    for phase in (360e-12, 400e-12, 440e-12):
        h = model.cursors(STEP, wave, phase, UI, 0, 30)
        assert np.abs(h[18:]).max() < model.TAIL_FLOOR
    assert model.cursors(STEP, wave, 400e-12, UI, 0, 16)[15] > model.TAIL_FLOOR


def test_parameters_keep_the_longest_window_of_any_code():
    params = model.parameters(budget_params({0: geometric_tail(0.5), 1: geometric_tail(0.7)}, jitter=0.0), 2,
                              search=8)
    assert {len(values) for values in params["cursors"].values()} == {2 + 17 + 1}


def test_post_window_fails_on_a_slow_tail_or_a_short_pulse():
    with pytest.raises(model.ParameterError, match="beyond 64"):
        model.post_window(STEP, geometric_tail(0.96, length=12000), UI)
    with pytest.raises(model.ParameterError, match="ends before its tail"):
        model.post_window(STEP, geometric_tail(0.9, length=1500), UI)
