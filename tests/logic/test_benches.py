import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane_cases  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# codes as the harness packs them


def pack(ctle, tap1, tap2, trims, threshold, negative, cal):
    value = ctle | tap1 << 3 | tap2 << 9
    for index, trim in enumerate(trims):
        value |= trim << (15 + 6 * index)
    return value | threshold << 39 | negative << 45 | cal << 46


def test_decode_places_every_field():
    packed = pack(5, 38, 22, [0b100011, 0b000111, 0b011111, 0b111111], 27, 1, 1)
    codes = lane_cases.decode(packed)
    assert codes["ctle"] == 5
    assert (codes["tap1"], codes["tap2"]) == (38, 22)
    assert codes["trim"] == {"de": -3, "ee": 7, "do": 31, "eo": -31}
    assert codes["threshold"] == -27
    assert codes["cal"] is True


def test_decode_keeps_a_positive_threshold_and_cal_low():
    codes = lane_cases.decode(pack(0, 0, 63, [0, 0, 0, 0], 4, 0, 0))
    assert codes["tap2"] == 63 and codes["threshold"] == 4 and codes["cal"] is False


def test_source_flips_only_the_chosen_bits():
    source = lane_cases.Source(1)
    source.use([0, 1, 1, 0])
    source.flips = {1, 6}
    assert source.take(4).tolist() == [0, 0, 1, 0]
    assert source.take(4).tolist() == [0, 1, 0, 0]


# reset bench


def test_reset_count_is_read():
    reset = bench("reset")
    assert reset.unknown_outputs("unknown_outputs = 3\nreset test finished\n") == 3


@pytest.mark.parametrize("log", ["unknown_outputs = 0\n", "reset test finished\n",
                                 "unknown_outputs = 0\nunknown_outputs = 1\nreset test finished\n",
                                 "unknown_outputs = x\nreset test finished\n"])
def test_reset_log_that_is_cut_or_garbled_fails(log):
    with pytest.raises(ValueError):
        bench("reset").unknown_outputs(log)


def test_reset_bench_fails_without_icarus(monkeypatch, tmp_path):
    reset = bench("reset")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(SystemExit) as stop:
        reset.main()
    assert "iverilog" in str(stop.value)


# logic bench


def test_every_case_is_found():
    names = bench("logic").case_names()
    assert len(names) >= 8
    assert {"offset_out_of_range", "taps_converge", "scan_stop_rule"} <= set(names)


def test_logic_bench_fails_when_the_run_crashes(monkeypatch, tmp_path):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def crash(folder):
        raise RuntimeError("Simulation terminated abnormally")

    monkeypatch.setattr(logic, "run", crash)
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert "did not finish" in str(stop.value)


def test_logic_bench_fails_when_cases_are_missing(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda folder: (3, 0))
    with pytest.raises(SystemExit):
        logic.main()
    assert "cases =" not in capsys.readouterr().out


def test_logic_bench_prints_failures(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    count = len(logic.case_names())
    names = logic.case_names()
    failed = [name for name in names if name not in logic.LISTED_MISSES][:2]
    monkeypatch.setattr(logic, "run", lambda folder: (count, 2))
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: name not in failed for name in names})
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == [f"cases = {count}", "failures = 2", "listed_misses_failed = 0"]
    assert [line for line in lines if line.endswith(" failed")] == [f"logic: case {name} failed" for name in failed]


def test_logic_bench_counts_a_listed_miss_apart(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = logic.case_names()
    listed = next(iter(logic.LISTED_MISSES))
    monkeypatch.setattr(logic, "run", lambda folder: (len(names), 1))
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: name != listed for name in names})
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 0", "listed_misses_failed = 1"]
    assert any(line.startswith(f"logic: listed miss {listed} failed") for line in lines)


def test_logic_bench_fails_when_counts_disagree(monkeypatch, tmp_path):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = logic.case_names()
    monkeypatch.setattr(logic, "run", lambda folder: (len(names), 3))
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: True for name in names})
    with pytest.raises(SystemExit):
        logic.main()
