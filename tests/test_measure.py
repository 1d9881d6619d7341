import numpy as np
import pytest

from kalvex import measure
from kalvex.prbs import prbs


def test_prbs7_is_maximal_length():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_known_start():
    # x^7 + x^6 + 1 from all ones: the register shifts in zeros first
    assert prbs(7, 12).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]


def test_prbs31_balance():
    bits = prbs(31, 4096)
    assert abs(int(bits.sum()) - 2048) < 128


def test_prbs_refuses_zero_seed():
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_compare_finds_latency_and_counts_errors():
    sent = prbs(7, 300)
    received = np.concatenate([np.zeros(5, dtype=np.int8), sent])
    result = measure.compare(received, sent, settle=20, compared=254, search=16)
    assert result == {"latency": 5, "errors": 0, "bits": 254}
    received[5 + 30] ^= 1
    received[5 + 200] ^= 1
    received[5 + 201] = measure.UNDECIDED
    assert measure.compare(received, sent, 20, 254, 16)["errors"] == 3


def test_compare_never_accepts_an_inverted_stream():
    sent = prbs(7, 300)
    result = measure.compare(1 - sent, sent, 20, 254, 16)
    assert result["errors"] > 100


def test_compare_counts_the_bits_it_compared():
    sent = prbs(7, 300)
    assert measure.compare(sent[:100], sent, 20, 254, 16)["bits"] == 80
    result = measure.compare(np.concatenate([[0, 0], sent[:150]]), sent, 20, 254, 16)
    assert result["bits"] == 130
    assert result["latency"] == 2
    assert result["errors"] == 0


def test_compare_fails_on_short_or_garbled_input():
    sent = prbs(7, 300)
    with pytest.raises(measure.MeasurementError):
        measure.compare(sent[:20], sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.compare(sent * 2, sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.compare([], sent, 20, 254, 16)


def test_levels_marks_the_middle_undecided():
    bits = measure.levels([0.0, 0.7, 0.35, 0.6, 0.1], vdd=0.7)
    assert bits.tolist() == [0, 1, measure.UNDECIDED, 1, 0]
    with pytest.raises(measure.MeasurementError):
        measure.levels([0.0, np.nan], vdd=0.7)


def test_inner_eye_known_answer():
    bits = np.array([1, 0, 1, 1, 0, 0])
    samples = np.array([0.10, -0.10, 0.08, 0.12, -0.05, -0.09])
    assert measure.inner_eye(samples, bits) == pytest.approx(0.13)
    assert measure.inner_eye(2 * samples, bits) == pytest.approx(0.26)
    assert measure.inner_eye(samples, 1 - bits) < 0


def test_inner_eye_fails_on_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.inner_eye([0.1, 0.2], [1, 1])
    with pytest.raises(measure.MeasurementError):
        measure.inner_eye([0.1], [1, 0])


def test_worst_in_both_orders():
    assert measure.worst([0.07, 0.05]) == 0.05
    assert measure.worst([0.05, 0.07]) == 0.05
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 0.9e-9, 18001)
    wave = np.sin(2 * np.pi * 2e9 * time)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([5e-10], abs=1e-13)
    assert falling == pytest.approx([2.5e-10, 7.5e-10], abs=1e-13)


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, 0.0])
    assert measure.sample(time, wave, [0.5, 1.5]).tolist() == [1.0, 1.0]
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, wave, [2.5])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, np.array([0.0, np.nan, 0.0]), [0.5])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time[::-1], wave, [0.5])


def test_energy_per_bit_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, 20e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 12.5e9, 1e-9, 9e-9)
    assert energy == pytest.approx(1.12e-12)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, -current, 0.7, 12.5e9, 1e-9, 9e-9)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, current, 0.7, 12.5e9, 1e-9, 11e-9)


UI = 80e-12


def made_up_samples(sent, latency, first, even_level, odd_level):
    """Slicer samples of a sent stream, halves alternating, each half with its own level."""
    count = sent.size + latency
    instants = (np.arange(count) + 0.5) * UI
    names = np.array(["even", "odd"] if first == "even" else ["odd", "even"])
    halves = names[np.arange(count) % 2]
    values = np.zeros(count)
    for index in range(latency, count):
        level = even_level if halves[index] == "even" else odd_level
        values[index] = level if sent[index - latency] else -level
    return instants, values, halves


@pytest.mark.parametrize("first", ["even", "odd"])
def test_half_eyes_known_answer_in_both_half_orders(first):
    sent = prbs(7, 300)
    instants, values, halves = made_up_samples(sent, 3, first, 0.10, 0.10)
    result = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)
    assert result["offset"] == 3
    assert result["errors"] == 0
    assert result["eyes"] == {"even": pytest.approx(0.20), "odd": pytest.approx(0.20)}
    assert result["start"] == pytest.approx(23.5 * UI)
    assert result["stop"] == pytest.approx(277.5 * UI)


@pytest.mark.parametrize("first", ["even", "odd"])
def test_half_eyes_takes_the_worse_half_in_both_orders(first):
    sent = prbs(7, 300)
    instants, values, halves = made_up_samples(sent, 1, first, 0.05, 0.09)
    result = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)
    assert result["worst"] == pytest.approx(0.10)
    assert result["eyes"]["odd"] == pytest.approx(0.18)
    instants, values, halves = made_up_samples(sent, 1, first, 0.09, 0.05)
    result = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)
    assert result["worst"] == pytest.approx(0.10)
    assert result["eyes"]["even"] == pytest.approx(0.18)


def test_half_eyes_pairs_each_sample_with_its_own_bit():
    sent = prbs(7, 300)
    instants, values, halves = made_up_samples(sent, 2, "even", 0.10, 0.10)
    values[2 + 100] = 0.02 if sent[100] else -0.02
    result = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)
    assert result["worst"] == pytest.approx(0.12)
    values[2 + 100] *= -1
    result = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)
    assert result["errors"] == 1
    assert result["worst"] == pytest.approx(0.08)


def test_half_eyes_fails_on_garbled_or_missing_samples():
    sent = prbs(7, 300)
    instants, values, halves = made_up_samples(sent, 2, "even", 0.10, 0.10)
    doubled = halves.copy()
    doubled[50] = doubled[49]
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes(instants, values, doubled, sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes(instants, values, np.full(halves.size, "even"), sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes(instants[:200], values[:200], halves[:200], sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes(instants, values[:-1], halves, sent, 20, 254, 16)
    broken = values.copy()
    broken[60] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes(instants, broken, halves, sent, 20, 254, 16)
    with pytest.raises(measure.MeasurementError):
        measure.half_eyes([], [], [], sent, 20, 254, 16)



def test_half_eyes_returns_the_compared_samples_with_their_bits():
    sent = prbs(7, 300)
    instants, values, halves = made_up_samples(sent, 3, "odd", 0.10, 0.10)
    samples = measure.half_eyes(instants, values, halves, sent, 20, 254, 16)["samples"]
    assert samples["index"].tolist() == list(range(20, 274))
    assert np.array_equal(samples["values"] > 0, sent[samples["index"]] == 1)
    assert np.array_equal(samples["halves"], halves[23:277])
    assert samples["instants"][0] == pytest.approx(23.5 * UI)


CURSORS = np.array([0.012, 0.158, 0.018, -0.007])


def sampled_stream(sent, cursors, pre, index):
    """Samples of a sent stream through known cursors, h(-pre) first."""
    signs = 2.0 * sent - 1.0
    return np.convolve(signs, cursors)[index + pre]


def test_fitted_cursors_give_back_known_cursors():
    sent = prbs(7, 300)
    index = np.arange(20, 274)
    samples = sampled_stream(sent, CURSORS, 1, index) + 0.004
    fit = measure.fitted_cursors(samples, index, sent, 1, 2)
    assert fit["cursors"] == pytest.approx(CURSORS, abs=1e-12)
    assert fit["offsets"] == {0.0: pytest.approx(0.004)}
    assert fit["residual"] == pytest.approx(0.0, abs=1e-12)


def test_fitted_cursors_take_an_offset_for_each_group():
    sent = prbs(7, 300)
    index = np.arange(20, 274)
    halves = np.where(index % 2, "odd", "even")
    samples = sampled_stream(sent, CURSORS, 1, index) + np.where(halves == "odd", -0.003, 0.005)
    fit = measure.fitted_cursors(samples, index, sent, 1, 2, halves)
    assert fit["cursors"] == pytest.approx(CURSORS, abs=1e-12)
    assert fit["offsets"] == {"even": pytest.approx(0.005), "odd": pytest.approx(-0.003)}
    odd = halves == "odd"
    alone = measure.fitted_cursors(samples[odd], index[odd], sent, 1, 2)
    assert alone["cursors"] == pytest.approx(CURSORS, abs=1e-12)


def test_fitted_cursors_leave_an_unfitted_cursor_in_the_residual():
    sent = prbs(7, 1000)
    index = np.arange(20, 954)
    samples = sampled_stream(sent, np.append(CURSORS, 0.003), 1, index)
    fit = measure.fitted_cursors(samples, index, sent, 1, 2)
    assert fit["cursors"] == pytest.approx(CURSORS, abs=3e-4)
    assert fit["residual"] == pytest.approx(0.003, rel=0.05)


def test_fitted_cursors_fail_on_short_garbled_or_constant_bits():
    sent = prbs(7, 300)
    index = np.arange(20, 274)
    samples = sampled_stream(sent, CURSORS, 1, index)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_cursors(samples, index, sent[:274], 1, 2)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_cursors(samples, index - 19, sent, 1, 2)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_cursors(samples[:-1], index, sent, 1, 2)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_cursors(np.where(index == 40, np.nan, samples), index, sent, 1, 2)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_cursors(samples, index, np.ones(300, dtype=np.int8), 1, 2)


def pulse_train(sent, peak, width, amplitude=0.15, step=0.5e-12):
    """Waveform of a sent stream through a Gaussian pulse that peaks `peak` after its bit starts."""
    time = np.arange(0.0, (sent.size + 4) * UI, step)
    wave = np.zeros(time.size)
    for bit, value in enumerate(2.0 * sent - 1.0):
        wave += value * amplitude * np.exp(-((time - bit * UI - peak) / width) ** 2)
    return time, wave


def test_eye_scan_peaks_at_a_known_offset():
    sent = prbs(7, 160)
    index = np.arange(20, 148)
    halves = np.where(index % 2, "odd", "even")
    time, wave = pulse_train(sent, 30e-12, 45e-12)
    instants = index * UI + 23e-12
    offsets = np.arange(-40, 41) * 1e-12
    eyes = measure.eye_scan(time, {"even": wave, "odd": wave}, instants, halves, sent[index], offsets)
    assert offsets[np.argmax(eyes)] == pytest.approx(7e-12)
    assert eyes[offsets.size // 2] == pytest.approx(measure.inner_eye(np.interp(instants, time, wave), sent[index]))


def test_eye_scan_follows_the_worse_half():
    sent = prbs(7, 160)
    index = np.arange(20, 148)
    halves = np.where(index % 2, "odd", "even")
    time, even = pulse_train(sent, 30e-12, 45e-12)
    _, odd = pulse_train(sent, 34e-12, 45e-12, amplitude=0.12)
    offsets = np.arange(-40, 41) * 1e-12
    eyes = measure.eye_scan(time, {"even": even, "odd": odd}, index * UI + 30e-12, halves, sent[index], offsets)
    assert offsets[np.argmax(eyes)] == pytest.approx(4e-12)
    assert eyes.max() < measure.eye_scan(time, {"even": even, "odd": even}, index * UI + 30e-12, halves,
                                         sent[index], offsets).max()


def test_eye_scan_fails_on_missing_halves_or_instants_outside_the_wave():
    sent = prbs(7, 160)
    index = np.arange(20, 148)
    halves = np.where(index % 2, "odd", "even")
    time, wave = pulse_train(sent, 30e-12, 45e-12)
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(time, {"even": wave}, index * UI, halves, sent[index], [0.0])
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(time, {"even": wave, "odd": wave}, index * UI, halves[:-1], sent[index], [0.0])
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(time, {"even": wave, "odd": wave}, index * UI, halves, sent[index], [-30 * UI])

def test_misplaced_errors_on_aligned_and_shifted_error_streams():
    data = prbs(7, 300)
    errors = data.copy()
    assert measure.misplaced_errors(data, errors, 20, 254) == (int(data[20:274].sum()), 0)
    shifted = np.roll(errors, 1)
    ones, misplaced = measure.misplaced_errors(data, shifted, 20, 254)
    assert ones == int(shifted[20:274].sum())
    expected = int(np.count_nonzero((shifted[20:274] == 1) & (data[20:274] == 0)))
    assert misplaced == expected
    assert 50 < misplaced < ones
    # the window starts where it is told, not at the first bit
    assert measure.misplaced_errors(data, shifted, 0, 10)[1] != measure.misplaced_errors(data, shifted, 20, 10)[1]


def test_misplaced_errors_counts_undecided_and_fails_on_missing_input():
    data = np.array([1, 1, 0, 0, 1])
    errors = np.array([1, measure.UNDECIDED, 0, 0, 0])
    assert measure.misplaced_errors(data, errors, 0, 5) == (1, 1)
    with pytest.raises(measure.MeasurementError):
        measure.misplaced_errors(data, errors[:3], 0, 5)
    with pytest.raises(measure.MeasurementError):
        measure.misplaced_errors(data, np.array([1, 2, 0, 0, 0]), 0, 5)
    with pytest.raises(measure.MeasurementError):
        measure.misplaced_errors(data, [], 0, 5)


def test_run_values_reads_each_row_at_each_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\neye_height,ss,176.18,mV\neye_height,tt,229.6,mV\nerrors,ss,0,errors\n")
    table = measure.run_values(path, columns=("row", "where", "value", "unit"))
    assert table == {("eye_height", "ss"): 176.18, ("eye_height", "tt"): 229.6, ("errors", "ss"): 0.0}


def test_run_values_fails_on_a_missing_file_column_or_number(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.run_values(path)
    path.write_text("row,where,value\neye_height,ss,176.18\n")
    with pytest.raises(measure.MeasurementError, match="unit"):
        measure.run_values(path, columns=("row", "where", "value", "unit"))
    for bad in ("nan", "inf", "wide", ""):
        path.write_text(f"row,where,value\neye_height,ss,{bad}\n")
        with pytest.raises(measure.MeasurementError, match="eye_height at ss"):
            measure.run_values(path)
