import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kalvex import blocks, measure, model

VDD = 0.7
BENCHES = Path(__file__).parent.parent / "benches"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
        self.values = blocks.search.values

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
    monkeypatch.setattr(blocks, "search", fake)
    points = blocks.decision_points("", tmp_path, 0.7)
    assert points["references"] == pytest.approx(ends((0.2079, -0.2079), (0.0682, -0.0682)))
    steps = blocks.referred_steps(points["references"], points["flips"])
    assert steps["threshold_lsb"] == pytest.approx(0.9 * 3.3e-3)
    assert steps["trim_lsb"] == pytest.approx(0.8 * 2.2e-3)
    assert (points["common"], points["resistance"], points["decisions"]) == (0.55, 100.0, 7)


def test_slicer_bench_shares_the_kalvex_slicer_module():
    bench = load_bench("slicer")
    assert bench.flip is blocks.search.flip and bench.deck is blocks.search.deck
    assert bench.Session is blocks.search.Session and blocks.search.TOLERANCE == 40e-6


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


LOOP = {"state": {"xp": 0.535, "xn": 0.535, "bp": 0.47, "bn": 0.48}, "loop_corner": 2e3, "cal_offset": 0.3e-3}


def fake_settling(monkeypatch, tau):
    """Settling runs of an offset that decays with tau, each as long as its deck asks; the stop times run."""
    stops = []

    def run(deck, folder):
        stop = float(re.search(r"^tran 1e-11 (\S+) ", deck, re.MULTILINE).group(1))
        stops.append(stop)
        time = np.linspace(0, stop, 1601)
        offset = LOOP["cal_offset"] + 16e-3 * np.exp(-time / tau)
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_table(Path(folder) / "settling.txt", ["time", "v(yp)", "v(yn)"], zip(time, offset, 0 * time))
        return ""

    monkeypatch.setattr(blocks.ngspice, "run", run)
    return stops


def test_cal_settling_doubles_a_run_that_ends_before_the_offset_settles(tmp_path, monkeypatch):
    stops = fake_settling(monkeypatch, 700e-6)
    result = blocks.cal_settling("", tmp_path, VDD, LOOP)
    assert result["loop_tau"] == pytest.approx(700e-6, rel=0.01)
    first = 8 / (2 * math.pi * LOOP["loop_corner"])
    assert stops == pytest.approx([first, 2 * first], rel=1e-4)


def test_cal_settling_runs_once_when_the_loop_settles_in_time(tmp_path, monkeypatch):
    stops = fake_settling(monkeypatch, 80e-6)
    assert blocks.cal_settling("", tmp_path, VDD, LOOP)["loop_tau"] == pytest.approx(80e-6, rel=0.01)
    assert len(stops) == 1


def test_cal_settling_fails_after_its_extensions(tmp_path, monkeypatch):
    stops = fake_settling(monkeypatch, 100e-3)
    with pytest.raises(measure.MeasurementError, match="did not settle within the run of 5093 us, after 3 extensions"):
        blocks.cal_settling("", tmp_path, VDD, LOOP)
    assert len(stops) == 1 + blocks.SETTLING_EXTENSIONS


def decisions(levels, offset, floor):
    """Latch splits of an ideal slicer: full swing beyond the floor, small within it."""
    return np.array([np.sign(level - offset) * (VDD if abs(level - offset) > floor else 0.1)
                     for level in levels])


def test_figures_of_a_gap_between_zeros_and_ones():
    levels = np.array([0.01, -0.01, 0.02, -0.02, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.5, -0.5]) * 1e-3
    figures = blocks.search.figures(levels, decisions(levels, 0.03e-3, 0.15e-3), VDD)
    assert figures["offset"] == pytest.approx(0.035e-3)
    assert figures["sensitivity"] == pytest.approx(0.2e-3 - 0.035e-3)
    assert figures["unresolved"] == pytest.approx(0.1e-3 + 0.035e-3)
    with pytest.raises(measure.MeasurementError):
        blocks.search.figures(levels, np.full(12, VDD), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.search.figures(levels[:3], decisions(levels[:3], 0.0, 0.0), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.search.figures(np.where(levels > 0, np.nan, levels), decisions(levels, 0.0, 0.0), VDD)


def test_figures_fail_when_every_input_resolves():
    levels = np.array([0.01, -0.01, 0.02, -0.02, 0.05, -0.05]) * 1e-3
    with pytest.raises(blocks.search.AllResolved):
        blocks.search.figures(levels, decisions(levels, 0.03e-3, 0.0), VDD)
    with pytest.raises(measure.MeasurementError):
        blocks.search.figures(levels, decisions(levels, 0.0, 1.0), VDD)


def test_figures_take_the_offset_from_an_overlap_of_ones_and_zeros():
    # a one below a zero, as the latch's history gives near the offset
    inputs = np.array([-1.0, 1.0, -0.5, 0.5, -0.02, 0.03, 0.01, -0.01]) * 1e-3
    latch = np.array([-VDD, VDD, -VDD, VDD, 0.9 * VDD, -0.9 * VDD, -0.9 * VDD, 0.9 * VDD])
    figures = blocks.search.figures(inputs, latch, VDD)
    assert figures["offset"] == pytest.approx(0.005e-3)
    assert figures["unresolved"] == pytest.approx(0.025e-3)
    assert figures["sensitivity"] == pytest.approx(0.495e-3)


def stub_decide(offset, floor, runs, hold=0.0):
    """An ideal slicer, full swing beyond the floor, that keeps its last decision for inputs within hold."""
    state = {"last": -VDD}

    def decide(levels, name):
        runs.append((name, list(levels)))
        latch = []
        for level in levels:
            if abs(level - offset) > hold:
                state["last"] = math.copysign(VDD if abs(level - offset) > floor else 0.1, level - offset)
            latch.append(state["last"])
        return np.array(levels), np.array(latch)

    return decide


def test_every_tried_input_follows_a_lead_of_the_other_sign():
    levels = blocks.search.led([1e-3, 2e-3], -0.1e-3)
    assert levels == pytest.approx([-5.1e-3, 0.9e-3, 4.9e-3, -1.1e-3, -5.1e-3, 1.9e-3, 4.9e-3, -2.1e-3])


def test_search_closes_in_until_an_input_is_unresolved():
    runs = []
    figures = blocks.search.offset_and_sensitivity(stub_decide(-0.075e-3, 2e-6, runs), VDD)
    assert [name for name, _ in runs] == ["grid", "closer1", "closer2", "closer3"]
    assert figures["offset"] == pytest.approx(-0.075e-3, abs=2e-6)
    assert 2e-6 - 1e-9 < figures["sensitivity"] < 4e-6
    assert figures["unresolved"] < 2e-6


def test_search_counts_a_held_decision_as_unresolved():
    # inputs within 0.3 mV of the offset leave the latch as the lead left it, at full swing
    runs = []
    figures = blocks.search.offset_and_sensitivity(stub_decide(-0.1e-3, 0.0, runs, hold=0.3e-3), VDD)
    assert figures["offset"] == pytest.approx(-0.1e-3, abs=0.2e-3)
    assert 0.3e-3 < figures["sensitivity"] < 0.7e-3
    assert figures["unresolved"] < figures["sensitivity"]


def test_search_fails_when_every_level_resolves():
    runs = []
    with pytest.raises(blocks.search.AllResolved):
        blocks.search.offset_and_sensitivity(stub_decide(-0.075e-3, 0.0, runs), VDD)
    assert len(runs) == 1 + blocks.search.CLOSER_RUNS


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

    def responses(text, folder, vdd, codes, cal=False, ui=None):
        calls.append((list(codes), cal, ui))
        return {code: (time, 0.004 * wave) for code in codes}

    monkeypatch.setattr(blocks, "pulse_responses", responses)
    params = {"ctle": 5, "pre": 1, "phase": 400e-12, "ui": 62.5e-12, "cursors": {"5": [0.021875, 0.1, 0.021875]}}
    assert blocks.cal_leak("", tmp_path, 0.7, params) == pytest.approx(0.004, rel=1e-3)
    assert calls == [([5], True, 62.5e-12)]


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


# bit rate


def test_bit_time_of_a_rate():
    assert blocks.bit_time(16e9) == pytest.approx(62.5e-12, rel=1e-12)
    assert blocks.bit_time(blocks.RATE) == blocks.UI
    assert blocks.bit_time(10e9) == pytest.approx(100e-12, rel=1e-12)


@pytest.mark.parametrize("rate", [0, -16e9, math.nan, math.inf, "16e9", None, True])
def test_bit_time_refuses_a_rate_that_is_not_a_positive_number(rate):
    with pytest.raises(ValueError):
        blocks.bit_time(rate)


def recorded_decks(monkeypatch):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        raise blocks.ngspice.SimulationError("stop")

    monkeypatch.setattr(blocks.ngspice, "run", run)
    return decks


def pwl_points(deck, name):
    text = deck.split(f"{name} ", 1)[1].split("PWL(", 1)[1].split(")", 1)[0]
    values = [float(word) for word in text.replace("\n+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def pulse_arguments(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return line.split("pulse(", 1)[1].rstrip(")").split()


def test_pulse_lasts_one_ui_at_either_rate(monkeypatch, tmp_path):
    decks = recorded_decks(monkeypatch)
    for ui in (80e-12, 62.5e-12):
        with pytest.raises(blocks.ngspice.SimulationError):
            blocks.pulse_responses("", tmp_path, 0.7, [3], ui=ui)
    for deck, ui in zip(decks, (80e-12, 62.5e-12)):
        time, value = pwl_points(deck, "vtxp")
        high = time[np.isclose(value, blocks.AMPLITUDE)]
        assert high[0] == pytest.approx(blocks.PULSE_START + blocks.RAMP, abs=1e-16)
        assert high[-1] - high[0] + blocks.RAMP == pytest.approx(ui, abs=1e-16)
        assert time[-1] == pytest.approx(blocks.PULSE_START + ui + blocks.RAMP, abs=1e-16)


def test_slicer_clock_and_inputs_follow_the_rate(monkeypatch, tmp_path):
    decks = recorded_decks(monkeypatch)
    for ui in (80e-12, 62.5e-12):
        with pytest.raises(blocks.ngspice.SimulationError):
            blocks.slicer("", tmp_path, 0.7, ui)
    nominal, fast = (pulse_arguments(deck, "vclock") for deck in decks)
    assert nominal[3:] == ["15p", "15p", "65p", "1.6000e-10"]
    assert fast[3:] == ["15p", "15p", "47.5p", "1.2500e-10"]
    time, value = pwl_points(decks[1], "vinp")
    # the input changes once a clock period, 10 ps long, half a period before each clock edge
    assert np.diff(time[1::2]) == pytest.approx(np.full(time[1::2].size - 1, 125e-12), abs=1e-16)
    assert time[1] == pytest.approx(200e-12 - 62.5e-12 + 10e-12, abs=1e-16)


def fake_slicer_run(monkeypatch, ui, offset=0.0, floor=1e-6):
    """A slicer whose latch holds its decision only from 10 ps before to 1 ps after a UI less 5 ps."""
    def run(deck, folder):
        time, plus = pwl_points(deck, "vinp")
        levels = 2 * plus[2::2]
        edges = 200e-12 + np.arange(len(levels)) * 2 * ui
        stop = edges[-1] + 2 * ui
        time = np.arange(0.0, stop + 0.5e-12, 0.5e-12)
        index = np.clip(np.searchsorted(edges, time + 2 * ui / 2, side="right") - 1, 0, len(levels) - 1)
        inputs = np.array(levels)[index]
        after = time - edges[index]
        held = (after > ui - blocks.DECISION_MARGIN - 10e-12) & (after < ui - blocks.DECISION_MARGIN + 1e-12)
        split = np.where(np.abs(inputs - offset) > floor, VDD, 0.1)
        latch = np.where(held, np.sign(inputs - offset) * split, 0.0)
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_table(Path(folder) / "slicer.txt", ["time", "v(inp)", "v(inn)", "v(xslicer.outp)", "v(xslicer.outn)"],
                    zip(time, inputs / 2, -inputs / 2, latch / 2, -latch / 2))
        return ""

    monkeypatch.setattr(blocks.ngspice, "run", run)


def test_slicer_reads_its_decision_a_ui_less_5_ps_after_the_edge(monkeypatch, tmp_path):
    for ui in (80e-12, 62.5e-12):
        fake_slicer_run(monkeypatch, ui, offset=0.03e-3)
        figures = blocks.slicer("", tmp_path / f"{ui:.3e}", VDD, ui)
        assert figures["offset"] == pytest.approx(0.03e-3, abs=1e-6)
        assert 1e-6 < figures["sensitivity"] < 2e-6


def test_slicer_read_at_the_nominal_time_fails_at_16_gbps(monkeypatch, tmp_path):
    # the 16 Gb/s latch has reset again 75 ps after the edge
    fake_slicer_run(monkeypatch, 62.5e-12)
    with pytest.raises(measure.MeasurementError):
        blocks.slicer("", tmp_path, VDD, 80e-12)


def test_clock_spacing_deck_runs_the_clock_at_half_the_rate(monkeypatch, tmp_path):
    decks = recorded_decks(monkeypatch)
    for ui in (80e-12, 62.5e-12, 50e-12):
        with pytest.raises(blocks.ngspice.SimulationError):
            blocks.clock_spacing("", tmp_path, 0.7, ui)
    expected = (["60p", "160p"], ["42.5p", "125p"], ["30p", "100p"])
    for deck, (width, period) in zip(decks, expected):
        for name in ("vckp", "vckn"):
            assert pulse_arguments(deck, name)[3:] == ["20p", "20p", width, period]


def test_clock_deck_drives_an_imperfect_clock():
    deck = blocks.clock_deck("", 80e-12)
    plus = pulse_arguments(deck, "vckp")
    minus = pulse_arguments(deck, "vckn")
    assert plus[:3] == ["0.2", "0.5", "0"]
    # ckinn starts high, 3 ps late, with two thirds of the swing about the same middle
    assert minus[:3] == ["0.45", "0.25", "3p"]
    assert " uic" not in deck and ".ic" not in deck


def stubbed_blocks(monkeypatch):
    """Every block simulation replaced by a stub that records the UI that it was given."""
    given = {}

    def record(name, value):
        def stub(text, folder, vdd, ui=None):
            given[name] = ui
            return value
        return stub

    time = np.arange(0, 3e-9, 1e-12)
    monkeypatch.setattr(blocks, "library", lambda corner, wirescale=1.0: "")
    monkeypatch.setattr(blocks, "cells", lambda corner, wirescale=1.0: "")
    monkeypatch.setattr(blocks, "weights", lambda text, folder: {"tap_lsb": [1e-3, 0.5e-3]})
    monkeypatch.setattr(blocks, "decision_points", lambda text, folder, vdd: {"references": {}, "flips": {}})
    monkeypatch.setattr(blocks, "referred_steps", lambda references, flips: {
        "threshold_lsb": 3e-3, "trim_lsb": 2e-3, "threshold_ratio": 0.5, "trim_ratio": 0.5})
    monkeypatch.setattr(blocks, "pulse_responses", lambda text, folder, vdd, codes, cal=False, ui=None: (
        given.setdefault("pulse", ui), {code: (time, np.zeros_like(time)) for code in codes})[1])
    monkeypatch.setattr(blocks, "coupling_corner", lambda text, folder: 1e5)
    monkeypatch.setattr(blocks, "offset_loop", lambda text, folder, vdd: {
        "front_offset": 0.0, "cal_offset": 1e-3, "loop_corner": 2e3, "mismatch": {}})
    monkeypatch.setattr(blocks, "cal_settling", lambda text, folder, vdd, loop: {"jump": 0.0, "loop_tau": 1e-4})
    monkeypatch.setattr(blocks, "slicer", record("slicer", {"offset": 0.0, "sensitivity": 1e-4}))
    monkeypatch.setattr(blocks, "clock_spacing", record("clock", 62.5e-12))

    def parameters(raw, pre, post=None):
        given["params"] = raw["ui"]
        raise measure.MeasurementError("stop")

    monkeypatch.setattr(blocks.model, "parameters", parameters)
    return given


def test_simulate_runs_every_block_at_the_rate(monkeypatch, tmp_path):
    given = stubbed_blocks(monkeypatch)
    with pytest.raises(measure.MeasurementError, match="stop"):
        blocks.simulate("tt", tmp_path, rate=16e9)
    assert given == pytest.approx({"pulse": 62.5e-12, "slicer": 62.5e-12, "clock": 62.5e-12, "params": 62.5e-12},
                                  rel=1e-12)
    given.clear()
    with pytest.raises(measure.MeasurementError, match="stop"):
        blocks.simulate("tt", tmp_path)
    assert given == {"pulse": blocks.UI, "slicer": blocks.UI, "clock": blocks.UI, "params": blocks.UI}


@pytest.mark.parametrize("rate", [0, -12.5e9, math.nan, "fast"])
def test_simulate_refuses_a_bad_rate_before_any_run(monkeypatch, tmp_path, rate):
    given = stubbed_blocks(monkeypatch)
    monkeypatch.setattr(blocks.ngspice, "run", lambda deck, folder: pytest.fail("a deck was run"))
    with pytest.raises(ValueError, match="bit rate"):
        blocks.simulate("tt", tmp_path, rate=rate)
    assert given == {}
