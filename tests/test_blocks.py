import math
from pathlib import Path

import numpy as np
import pytest

from kalvex import blocks, measure, model

VDD = 0.7


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_printed_reads_every_figure():
    log = "noise\nfront_offset = -5.646960e-06\nloop_corner = 1.903366e+03\nv(x) = 1\n"
    assert blocks.printed(log, ["front_offset", "loop_corner"]) == {"front_offset": -5.64696e-06,
                                                                    "loop_corner": 1903.366}
    with pytest.raises(measure.MeasurementError, match="cal_offset"):
        blocks.printed(log, ["front_offset", "cal_offset"])
    with pytest.raises(measure.MeasurementError):
        blocks.printed("loop_corner = nan\n", ["loop_corner"])
    with pytest.raises(measure.MeasurementError):
        blocks.printed("loop_corner = failed\n", ["loop_corner"])


def test_read_table_needs_the_whole_run(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "v(a)"], [(index * 1e-12, index) for index in range(20)])
    table = blocks.read_table(path, 19e-12)
    assert table["v(a)"][5] == 5
    with pytest.raises(measure.MeasurementError):
        blocks.read_table(path, 40e-12)
    with pytest.raises(measure.MeasurementError):
        blocks.read_table(tmp_path / "missing.txt", 19e-12)
    write_table(path, ["time", "v(a)"], [(0.0, 0.0), (1e-12, 1.0)])
    with pytest.raises(measure.MeasurementError):
        blocks.read_table(path, 1e-12)


def fake_weights(monkeypatch, tap1, tap2):
    """An operating point log for given signed tap weights, as the summer would print it."""
    values = {"tap1up": -32 * tap1, "tap1down": 32 * tap1, "tap2up": -32 * tap2, "tap2down": 32 * tap2}
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())

    monkeypatch.setattr(blocks.ngspice, "run", run)
    return decks


def test_weights_keep_their_measured_sign(monkeypatch):
    decks = fake_weights(monkeypatch, 1.2e-3, -1.25e-3)
    assert blocks.weights("", "unused")["tap_lsb"] == pytest.approx([1.2e-3, -1.25e-3])
    fake_weights(monkeypatch, -1.2e-3, 1.25e-3)
    assert blocks.weights("", "unused")["tap_lsb"] == pytest.approx([-1.2e-3, 1.25e-3])

    # tap 1 at code 32 with d1p high, tap 2 off
    line = next(line for line in decks[0].splitlines() if line.startswith("xtap1up "))
    words = line.split()
    assert words[5:9] == ["vdd", "0", "0", "vdd"]
    assert words[9:21] == ["vdd"] + ["0"] * 11


def test_weights_fail_on_a_missing_figure(monkeypatch):
    monkeypatch.setattr(blocks.ngspice, "run", lambda deck, folder: "tap1up = 1e-3\n")
    with pytest.raises(measure.MeasurementError):
        blocks.weights("", "unused")


def ends(threshold, trim):
    """Values at both full-scale codes of each DAC."""
    return {("threshold", 63): threshold[0], ("threshold", -63): threshold[1],
            ("trim", 31): trim[0], ("trim", -31): trim[1]}


def test_referred_steps_of_known_decision_points():
    # 90% of the threshold reference and 80% of the trim reference reach the input, 0.2 mV of offset
    references = ends((0.21, -0.21), (0.0682, -0.0682))
    flips = {key: (0.9 if key[0] == "threshold" else 0.8) * value + 0.2e-3 for key, value in references.items()}
    steps = blocks.referred_steps(references, flips)
    assert steps["threshold_lsb"] == pytest.approx(3.0e-3)
    assert steps["trim_lsb"] == pytest.approx(1.76e-3)
    assert steps["threshold_ratio"] == pytest.approx(0.9)
    assert steps["trim_ratio"] == pytest.approx(0.8)

    # a DAC wired the other way keeps its sign, the ratio too
    swapped = ends((flips["threshold", -63], flips["threshold", 63]), (flips["trim", 31], flips["trim", -31]))
    steps = blocks.referred_steps(references, swapped)
    assert steps["threshold_lsb"] == pytest.approx(-3.0e-3)
    assert steps["threshold_ratio"] == pytest.approx(-0.9)
    assert steps["trim_lsb"] == pytest.approx(1.76e-3)


@pytest.mark.parametrize("broken", [
    {"drop": ("trim", -31)}, {"flips": ("threshold", 63), "value": math.nan},
    {"references": ("trim", 31), "value": "0.07"}, {"references": ("trim", 31), "value": -0.0682},
])
def test_referred_steps_fail_on_missing_or_garbled_points(broken):
    references = ends((0.21, -0.21), (0.0682, -0.0682))
    flips = ends((0.19, -0.19), (0.055, -0.055))
    if "drop" in broken:
        del flips[broken["drop"]]
    else:
        table = references if "references" in broken else flips
        table[broken.get("references", broken.get("flips"))] = broken["value"]
    with pytest.raises(measure.MeasurementError):
        blocks.referred_steps(references, flips)


class FakeBench:
    """The slicer bench's interface around an ideal slicer whose decision point is a share of each DAC's reference."""

    NEAR = 0.1e-3

    def __init__(self):
        self.codes = {"trim": 0, "threshold": 0}
        self.sent = []
        bench = self

        class Session:
            def __init__(self, deck, folder):
                self.folder = folder

            def send(self, lines):
                bench.sent.append(lines)
                return f"difference = {bench.reference():.9e}\n"

            def __enter__(self):
                return self

            def __exit__(self, *exception):
                return False

        class Slicer:
            evaluations = 7

            def __init__(self, session, vdd):
                pass

            def codes(self, trim_code=None, threshold_code=None):
                bench.codes = {"trim": trim_code, "threshold": threshold_code}

        self.Session = Session
        self.Slicer = Slicer
        self.values = blocks.slicer_bench().values

    def reference(self):
        return 3.3e-3 * self.codes["threshold"] + 2.2e-3 * self.codes["trim"]

    def source(self, text, folder):
        return 0.55, 100.0

    def deck(self, *args, data=True):
        assert not data
        return "deck"

    def flip(self, slicer, guess=0.0, around=None):
        return 0.3e-3 + 0.9 * 3.3e-3 * self.codes["threshold"] + 0.8 * 2.2e-3 * self.codes["trim"]


def test_decision_points_set_each_dac_alone(monkeypatch, tmp_path):
    fake = FakeBench()
    monkeypatch.setattr(blocks, "slicer_bench", lambda: fake)
    points = blocks.decision_points("", tmp_path, 0.7)
    assert points["references"] == pytest.approx(ends((0.2079, -0.2079), (0.0682, -0.0682)))
    steps = blocks.referred_steps(points["references"], points["flips"])
    assert steps["threshold_lsb"] == pytest.approx(0.9 * 3.3e-3)
    assert steps["trim_lsb"] == pytest.approx(0.8 * 2.2e-3)
    assert (points["common"], points["resistance"], points["decisions"]) == (0.55, 100.0, 7)


def test_slicer_bench_is_the_bench_module():
    bench = blocks.slicer_bench()
    assert bench.TOLERANCE == 40e-6
    assert callable(bench.flip) and callable(bench.deck) and callable(bench.source)


def test_settling_of_a_jump_and_decay():
    time = np.linspace(0, 1e-3, 5001)
    offset = 0.1e-3 + 12e-3 * np.exp(-time / 200e-6)
    result = blocks.settling(time, offset, 0.1e-3)
    assert result["loop_tau"] == pytest.approx(200e-6, rel=0.01)
    assert result["jump"] == pytest.approx(12.1e-3, rel=0.01)


def test_settling_of_a_rise():
    time = np.linspace(0, 1e-3, 5001)
    offset = 5e-3 * (1 - np.exp(-time / 100e-6))
    result = blocks.settling(time, offset, 5e-3)
    assert result["loop_tau"] == pytest.approx(100e-6, rel=0.01)


def test_settling_fails_when_nothing_moves_or_settles():
    time = np.linspace(0, 1e-3, 5001)
    with pytest.raises(measure.MeasurementError):
        blocks.settling(time, np.full(time.size, 1e-3), 1e-3)
    with pytest.raises(measure.MeasurementError):
        blocks.settling(time, 12e-3 * np.exp(-time / 10e-3), 0.0)
    with pytest.raises(measure.MeasurementError):
        blocks.settling(time[:5], time[:5], 0.0)
    with pytest.raises(measure.MeasurementError):
        blocks.settling(time, np.where(time > 5e-4, np.nan, 0.0), 0.0)


def decisions(levels, offset, floor):
    """Latch splits of an ideal slicer: full swing beyond the floor, small within it."""
    return np.array([np.sign(level - offset) * (VDD if abs(level - offset) > floor else 0.1)
                     for level in levels])


def test_slicer_offset_and_sensitivity():
    levels = np.array([0.01, -0.01, 0.02, -0.02, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.5, -0.5]) * 1e-3
    figures = blocks.slicer_figures(levels, decisions(levels, 0.03e-3, 0.15e-3), VDD)
    assert figures["offset"] == pytest.approx(0.035e-3)
    assert figures["sensitivity"] == pytest.approx(0.2e-3 - 0.035e-3)
    figures = blocks.slicer_figures(levels[::-1], decisions(levels[::-1], -0.03e-3, 0.0), VDD)
    assert figures["offset"] == pytest.approx(-0.035e-3)
    assert figures["sensitivity"] == pytest.approx(0.015e-3)


def test_slicer_figures_fail_on_one_sign_or_garbled_input():
    levels = np.array([0.01, -0.01, 0.02, -0.02, 0.05, -0.05]) * 1e-3
    with pytest.raises(measure.MeasurementError):
        blocks.slicer_figures(levels, np.full(6, VDD), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.slicer_figures(levels, np.array([VDD, -VDD, -VDD, VDD, VDD, -VDD]), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.slicer_figures(levels, decisions(levels, 0.0, 1.0), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.slicer_figures(levels[:3], decisions(levels, 0.0, 0.0), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.slicer_figures(np.where(levels > 0, np.nan, levels), decisions(levels, 0.0, 0.0), VDD)


def test_clock_spacing_from_ck0_to_ck180():
    ck0 = 1e-9 + np.arange(10) * 160e-12
    assert blocks.spacing(ck0, ck0 + 81e-12) == pytest.approx(81e-12)
    # ck180 starting ahead of ck0 is paired with the edge after each ck0
    assert blocks.spacing(ck0, ck0 - 79e-12) == pytest.approx(81e-12)
    with pytest.raises(measure.MeasurementError):
        blocks.spacing(ck0[:2], ck0[:2] + 80e-12)


def test_mismatch_draw_is_fixed_and_scaled():
    shifts = blocks.mismatch()
    assert shifts == blocks.mismatch()
    assert set(shifts) == {"n1", "n2", "n28", "n29"}
    draw = np.random.default_rng(blocks.MISMATCH_SEED).normal(0.0, 1.0, 4)
    assert list(shifts.values()) == pytest.approx(draw * 15e-3 / math.sqrt(160))


def test_pulse_responses_are_read_per_code(monkeypatch, tmp_path):
    written = [4, 5]

    def run(deck, folder):
        code = int(Path(folder).name.removeprefix("code"))
        levels = {4: ("0.7", "0", "0"), 5: ("0.7", "0", "0.7")}[code]
        for name, level in zip(("vcode2 c2", "vcode1 c1", "vcode0 c0"), levels):
            assert f"{name} 0 {level}" in deck
        Path(folder).mkdir(parents=True, exist_ok=True)
        time = np.arange(0, blocks.PULSE_STOP + 1e-12, 4e-12)
        if code in written:
            wave = np.where(np.abs(time - 1.1e-9) < 40e-12, 0.1 * code, 0.0) + 0.003
            write_table(Path(folder) / f"pulse{code}.txt", ["time", "v(yp)", "v(yn)"],
                        zip(time, 0.5 + wave / 2, 0.5 - wave / 2))
        return ""

    monkeypatch.setattr(blocks.ngspice, "run", run)
    responses = blocks.pulse_responses("", tmp_path, 0.7, [4, 5])
    time, wave = responses[5]
    assert time[0] == pytest.approx(-blocks.PULSE_START)
    assert wave.max() == pytest.approx(0.5)
    assert wave[time < 0].mean() == pytest.approx(0.0, abs=1e-12)
    (tmp_path / "code4" / "pulse4.txt").unlink()
    written.remove(4)
    with pytest.raises(measure.MeasurementError):
        blocks.pulse_responses("", tmp_path, 0.7, [4, 5])


def test_uniform_resampling():
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    step, values = blocks.uniform(time, np.array([0.0, 1.0, 3.0, 4.0]))
    assert step == 1e-12
    assert values == pytest.approx([0.0, 1.0, 2.0, 3.0])


def test_leak_share_keeps_spread_and_sign():
    normal = np.array([0.0, 0.1, 0.03, -0.01])
    assert blocks.leak_share(normal, 0.02 * normal) == pytest.approx(0.02)
    assert blocks.leak_share(normal, -0.02 * normal) == pytest.approx(-0.02)
    # a leak of another shape keeps its root sum of squares
    assert blocks.leak_share([0.0, 0.1, 0.0, 0.0], [0.0, 0.003, 0.0, -0.004]) == pytest.approx(0.05)
    assert blocks.leak_share([0.0, 0.1, 0.0, 0.0], [0.0, -0.003, 0.0, 0.004]) == pytest.approx(-0.05)


def test_leak_share_fails_on_garbled_cursors():
    for normal, leaked in (([0.1, 0.02], [0.001]), ([0.0, 0.0], [0.001, 0.0]), ([0.1, np.nan], [0.001, 0.0]),
                           ([0.1], [0.001])):
        with pytest.raises(measure.MeasurementError):
            blocks.leak_share(normal, leaked)


def test_cal_leak_sets_cal_at_the_chosen_code(monkeypatch, tmp_path):
    step = 1e-12
    time = np.arange(3000) * step
    wave = 0.1 * np.clip(1 - np.abs(time - 400e-12) / 80e-12, 0.0, None)
    calls = []

    def responses(text, folder, vdd, codes, cal=False):
        calls.append((list(codes), cal))
        return {code: (time, 0.004 * wave) for code in codes}

    monkeypatch.setattr(blocks, "pulse_responses", responses)
    params = {"ctle": 5, "pre": 1, "phase": 400e-12, "ui": 80e-12, "cursors": {"5": [0.0, 0.1, 0.0]}}
    assert blocks.cal_leak("", tmp_path, 0.7, params) == pytest.approx(0.004, rel=1e-3)
    assert calls == [([5], True)]


def test_pulse_deck_sets_cal_on_the_afe(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        raise blocks.ngspice.SimulationError("stop")

    monkeypatch.setattr(blocks.ngspice, "run", run)
    for cal in (False, True):
        with pytest.raises(blocks.ngspice.SimulationError):
            blocks.pulse_responses("", tmp_path, 0.7, [3], cal=cal)
    afe = [next(line for line in deck.splitlines() if line.startswith("xafe ")).split() for deck in decks]
    assert afe[0][8] == "0" and afe[1][8] == "vdd"
