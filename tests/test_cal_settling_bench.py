import importlib.util
import math
from pathlib import Path

import pytest

from kalvex import training

spec = importlib.util.spec_from_file_location("cal_settling", Path(__file__).parent.parent / "benches" / "cal_settling.py")
cal_settling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal_settling)


def test_reads_the_logic_reset_wait():
    assert cal_settling.logic_cal_wait() == training.CAL_WAIT_RESET


def package(tmp_path, monkeypatch, text):
    path = tmp_path / "kalvex_pkg.sv"
    path.write_text(text)
    monkeypatch.setattr(cal_settling, "PACKAGE", path)


def test_fails_when_the_logic_and_training_differ(tmp_path, monkeypatch):
    package(tmp_path, monkeypatch, "  localparam int unsigned CAL_WAIT_RESET      = 1000;\n")
    with pytest.raises(ValueError, match="1000 in the logic"):
        cal_settling.logic_cal_wait()


def test_fails_without_exactly_one_value(tmp_path, monkeypatch):
    package(tmp_path, monkeypatch, "  localparam int unsigned BIAS_WAIT_RESET = 7813;\n")
    with pytest.raises(ValueError, match="0 values"):
        cal_settling.logic_cal_wait()


def test_prints_the_wait_over_the_settling(tmp_path, monkeypatch, capsys):
    loop = {"front_offset": 1e-5, "cal_offset": 2e-4, "loop_corner": 1e3, "state": {}, "mismatch": {}}
    monkeypatch.setattr(cal_settling.blocks, "library", lambda corner: "")
    monkeypatch.setattr(cal_settling.blocks, "offset_loop", lambda text, folder, vdd: loop)
    monkeypatch.setattr(cal_settling.blocks, "cal_settling",
                        lambda text, folder, vdd, held: {"jump": 6e-3, "loop_tau": 180e-6})
    cal_settling.run("tt", tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cal_wait_us"]) == pytest.approx(1800.0)
    assert float(figures["cal_wait_over_loop_tau"]) == pytest.approx(10.0)
    assert float(figures["settling_over_small_signal"]) == pytest.approx(180e-6 * 2e3 * math.pi, abs=1e-3)
