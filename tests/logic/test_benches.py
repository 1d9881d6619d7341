import importlib.util
import subprocess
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


def pack(ctle, tap1, tap2, trims, threshold, negative, cal, tap2_negative=0):
    value = ctle | tap1 << 3 | tap2 << 9
    for index, trim in enumerate(trims):
        value |= trim << (15 + 6 * index)
    return value | threshold << 39 | negative << 45 | cal << 46 | tap2_negative << 47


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


def test_decode_gives_tap2_its_sign():
    assert lane_cases.decode(pack(0, 5, 17, [0, 0, 0, 0], 0, 0, 0, 1))["tap2"] == -17
    assert lane_cases.decode(pack(0, 5, 17, [0, 0, 0, 0], 0, 0, 0, 0))["tap2"] == 17


def test_taps_register_places_tap2_sign_above_the_level():
    value = 40 | 9 << 6 | 30 << 12 | 1 << 18
    assert lane_cases.tap_fields(value) == (40, -9, 30)
    assert lane_cases.tap_fields(value & ~(1 << 18)) == (40, 9, 30)


def test_source_flips_only_the_chosen_bits():
    source = lane_cases.Source(1)
    source.use([0, 1, 1, 0])
    source.flips = {1, 6}
    assert source.take(4).tolist() == [0, 0, 1, 0]
    assert source.take(4).tolist() == [0, 1, 0, 0]


# reset bench


RESET_LOG = ("unknown_outputs = 0\nwrong_reset_values = 2\nckword_start_errors = 1\n"
             "release_order_errors = 4\nreset test finished\n")


def test_reset_figures_are_read():
    assert bench("reset").figures(RESET_LOG) == {"unknown_outputs": 0, "wrong_reset_values": 2,
                                                 "ckword_start_errors": 1, "release_order_errors": 4}


def test_reset_diagnostics_are_not_figures():
    log = "reset_tb: ctle off its reset value at 4960 ps\n" + RESET_LOG
    assert bench("reset").figures(log)["wrong_reset_values"] == 2


@pytest.mark.parametrize("name", ["unknown_outputs", "wrong_reset_values", "ckword_start_errors",
                                  "release_order_errors"])
def test_reset_log_without_a_figure_fails(name):
    log = "".join(line + "\n" for line in RESET_LOG.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(ValueError, match=name):
        bench("reset").figures(log)


@pytest.mark.parametrize("log", [RESET_LOG.replace("reset test finished\n", ""),
                                 RESET_LOG + "unknown_outputs = 1\n",
                                 RESET_LOG.replace("unknown_outputs = 0", "unknown_outputs = x"),
                                 RESET_LOG.replace("ckword_start_errors = 1", "ckword_start_errors = -1"),
                                 RESET_LOG.replace("release_order_errors = 4", "release_order_errors = 4.5"),
                                 RESET_LOG.replace("wrong_reset_values = 2", "wrong_reset_values ="),
                                 "reset test finished\n"])
def test_reset_log_that_is_cut_or_garbled_fails(log):
    with pytest.raises(ValueError):
        bench("reset").figures(log)


def test_reset_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    reset = bench("reset")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reset.shutil, "which", lambda tool: tool)

    def simulate(command, **options):
        output = RESET_LOG if command[0] == "vvp" else ""
        return subprocess.CompletedProcess(command, 0, stdout=output, stderr="")

    monkeypatch.setattr(reset.subprocess, "run", simulate)
    reset.main()
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0", "wrong_reset_values = 2",
                                                    "ckword_start_errors = 1", "release_order_errors = 4"]


def test_reset_bench_fails_when_a_figure_is_missing(monkeypatch, tmp_path, capsys):
    reset = bench("reset")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reset.shutil, "which", lambda tool: tool)
    log = RESET_LOG.replace("release_order_errors = 4\n", "")

    def simulate(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=log if command[0] == "vvp" else "", stderr="")

    monkeypatch.setattr(reset.subprocess, "run", simulate)
    with pytest.raises(SystemExit) as stop:
        reset.main()
    assert "release_order_errors" in str(stop.value)
    assert capsys.readouterr().out == ""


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


def test_logic_bench_counts_the_missing_cases(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = logic.case_names()
    monkeypatch.setattr(logic, "run", lambda folder: (len(names) - 2, 0))
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: True for name in names[2:]})
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert names[0] in str(stop.value) and names[1] in str(stop.value)
    assert capsys.readouterr().out.splitlines() == ["cases_missing = 2"]


def test_logic_bench_prints_no_missing_case(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = logic.case_names()
    monkeypatch.setattr(logic, "run", lambda folder: (len(names), 0))
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: True for name in names})
    logic.main()
    assert "cases_missing = 0" in capsys.readouterr().out.splitlines()


def test_logic_bench_counts_missing_cases_after_a_crash(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = logic.case_names()

    def crash(folder):
        raise RuntimeError("Simulation terminated abnormally")

    monkeypatch.setattr(logic, "run", crash)
    monkeypatch.setattr(logic, "outcomes", lambda folder: {name: True for name in names[:3]})
    with pytest.raises(SystemExit):
        logic.main()
    assert capsys.readouterr().out.splitlines() == [f"cases_missing = {len(names) - 3}"]


def test_logic_bench_prints_no_count_without_results(monkeypatch, tmp_path, capsys):
    logic = bench("logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def crash(folder):
        raise RuntimeError("Simulation terminated abnormally")

    monkeypatch.setattr(logic, "run", crash)
    with pytest.raises(SystemExit):
        logic.main()
    assert "cases_missing" not in capsys.readouterr().out
