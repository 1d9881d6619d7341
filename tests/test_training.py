import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from kalvex import model, training

CASES = Path(__file__).resolve().parent / "cases" / "training"
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import logic_runner  # noqa: E402


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def exact(params):
    h = params["cursors"][str(params["ctle"])]
    pre = params["pre"]
    return (h[pre + 1] / params["tap_lsb"][0], h[pre + 2] / params["tap_lsb"][1], h[pre] / params["threshold_lsb"])


# one Verilator build, shared by every run below
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("training")


@pytest.fixture(scope="module")
def trained(folder):
    return training.train(case("slow_corner"), folder)


def test_taps_and_level_land_on_their_cursors(trained):
    tap1, tap2, level = exact(case("slow_corner"))
    assert abs(trained["tap1"] - tap1) <= 2
    assert abs(trained["tap2"] - tap2) <= 2
    assert abs(trained["level"] - level) <= 2
    assert trained["ctle"] == 3
    assert trained["threshold"] == trained["level"] // 2
    assert trained["status"] == 0x16


def test_trims_cancel_each_slicer_offset(trained):
    params = case("slow_corner")
    settled = params["front_offset"] + params["cal_step"]
    for slicer in model.SLICERS:
        trim = (settled - params["offset"][slicer]) / params["trim_lsb"][slicer]
        assert abs(trained["trim"][slicer] - trim) <= 1, slicer


def test_trace_runs_from_the_start_of_adaptation_to_the_final_codes(trained):
    trace = trained["trace"]
    words = [point["word"] for point in trace]
    assert words[0] == 0 and all(later > earlier for earlier, later in zip(words, words[1:]))
    assert max(later - earlier for earlier, later in zip(words, words[1:])) < 2 * training.TRACE_WORDS
    assert trace[0]["tap1"] < 10 and trace[0]["tap2"] < 10
    assert {key: trace[-1][key] for key in ("tap1", "tap2", "level")} == \
        {key: trained[key] for key in ("tap1", "tap2", "level")}


def test_calibration_out_of_range_raises(folder, trained):
    with pytest.raises(training.TrainingError, match="status 10"):
        training.train(case("offset_out_of_range"), folder)


@pytest.mark.parametrize("key", ["ctle", "cursors", "tap_lsb", "loop_tau"])
def test_missing_key_fails_before_the_run(tmp_path, key):
    params = case("slow_corner")
    del params[key]
    with pytest.raises(model.ParameterError):
        training.train(params, tmp_path)
    assert not (tmp_path / "logic").exists()


def test_ctle_code_without_cursors_fails(tmp_path):
    params = case("slow_corner")
    params["ctle"] = 5
    with pytest.raises(model.ParameterError, match="code 5"):
        training.train(params, tmp_path)


def test_cal_wait_is_the_reset_value_on_the_scaled_loop():
    assert training.cal_wait() == math.ceil(training.CAL_WAIT_RESET / training.LOOP_SCALE)


def test_cal_wait_reset_is_the_logic_value():
    package = (Path(__file__).resolve().parent.parent / "rtl" / "kalvex_pkg.sv").read_text()
    found = re.findall(r"CAL_WAIT_RESET\s*=\s*(\d+)\s*;", package)
    assert found == [str(training.CAL_WAIT_RESET)]
    width = int(re.search(r"WAIT_WIDTH\s*=\s*(\d+)\s*;", package).group(1))
    assert training.CAL_WAIT_RESET < 2 ** width - 1


# the run's summary, as train_cases writes it


def summary(**changes):
    trims = {"de": -3, "ee": 7, "do": -1, "eo": 4}
    value = {
        "ctle": 3, "tap1": 38, "tap2": 22, "level": 63, "trim": trims, "status": 0x116, "cal_flags": 0,
        "ports": {"ctle": 3, "tap1": 38, "tap2": 22, "trim": dict(trims), "threshold": 63, "cal": False},
        "words": 40000,
        "trace": [{"word": 0, "tap1": 0, "tap2": 0, "level": 17}, {"word": 130, "tap1": 5, "tap2": 2, "level": 30}],
    }
    value.update(changes)
    return value


def test_summary_gives_codes_with_the_threshold_at_half_the_level():
    codes = training.codes(summary())
    assert (codes["tap1"], codes["tap2"], codes["level"], codes["threshold"]) == (38, 22, 63, 31)
    assert codes["trim"] == {"de": -3, "ee": 7, "do": -1, "eo": 4}
    assert codes["status"] & training.LEVEL_FULL_SCALE


@pytest.mark.parametrize("status", [0x0A, 0x09, 0x0B, 0x05])
def test_summary_not_ready_raises(status):
    with pytest.raises(training.TrainingError, match=f"status {status & 15}"):
        training.codes(summary(status=status))


@pytest.mark.parametrize("key", ["tap1", "tap2", "level", "trim", "status", "ports", "trace"])
def test_summary_missing_a_figure_raises(key):
    broken = summary()
    del broken[key]
    with pytest.raises(training.TrainingError):
        training.codes(broken)


def test_summary_keeps_a_negative_tap2():
    changed = summary(tap2=-9)
    changed["ports"]["tap2"] = -9
    changed["trace"][-1]["tap2"] = -4
    codes = training.codes(changed)
    assert codes["tap2"] == -9 and codes["trace"][-1]["tap2"] == -4


@pytest.mark.parametrize("changes", [{"tap1": "38"}, {"tap1": -1}, {"tap2": -64}, {"level": 64}, {"trim": {"de": -3, "ee": 7, "do": -1}},
                                     {"trace": [{"word": 0, "tap1": 0, "tap2": 0, "level": 17}]}])
def test_summary_garbled_raises(changes):
    with pytest.raises(training.TrainingError):
        training.codes(summary(**changes))


def test_ports_that_differ_from_the_registers_raise():
    broken = summary()
    broken["ports"]["tap2"] = 21
    with pytest.raises(training.TrainingError, match="port tap2"):
        training.codes(broken)


def test_run_that_crashes_raises(monkeypatch, tmp_path):
    def crash(folder, module):
        raise RuntimeError("Simulation terminated abnormally")

    monkeypatch.setattr(logic_runner, "run", crash)
    with pytest.raises(training.TrainingError, match="did not finish"):
        training.train(case("slow_corner"), tmp_path)


def test_run_that_writes_no_summary_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_runner, "run", lambda folder, module: (1, 0))
    with pytest.raises(training.TrainingError, match="failed"):
        training.train(case("slow_corner"), tmp_path)
    assert training.SETTINGS not in os.environ


def test_training_waits_the_reset_value_at_every_rate(monkeypatch, tmp_path):
    waits = {}

    def crash(folder, module):
        settings = json.loads(Path(os.environ[training.SETTINGS]).read_text())
        waits[ui] = settings["cal_wait"]
        raise RuntimeError("stop")

    monkeypatch.setattr(logic_runner, "run", crash)
    for ui in (80e-12, 62.5e-12):
        params = case("slow_corner")
        params["ui"] = ui
        with pytest.raises(training.TrainingError):
            training.train(params, tmp_path / f"{ui:.3e}")
    assert waits[80e-12] == waits[62.5e-12] == training.cal_wait()
