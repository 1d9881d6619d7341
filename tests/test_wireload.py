import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

from kalvex import wireload

spec = importlib.util.spec_from_file_location("wireload_bench", Path(__file__).parent.parent / "benches" / "wireload.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CODES = {"ctle_code": 6, "tap1_code": 16, "tap2_code": 0, "level_code": 45, "trim_de_code": 0,
         "trim_ee_code": 0, "trim_do_code": 0, "trim_eo_code": 0}

LANE = {"errors": 0, "bits": 254, "eye_height_mv": 177.84, "model_eye_mv": 192.38, "model_error_pct": 8.18,
        "energy_pj_per_bit": 0.6557, "misplaced_error_bits": 0, "error_slicer_ones": 128, "threshold_code": 22,
        **CODES, "cpu_seconds": 638.8}
BUDGET = {"vertical_margin_mv": 120.5, "timing_margin_ui": 0.61, "wander_mv": 0.289, **CODES, "cpu_seconds": 90.2}
LANE_ROWS = {"prbs7_corners": "errors", "prbs7_bits": "bits", "eye_height": "eye_height_mv",
             "model_agreement": "model_error_pct", "energy": "energy_pj_per_bit",
             "error_alignment": "misplaced_error_bits", "error_alignment_teeth": "error_slicer_ones"}
BUDGET_ROWS = {"vertical_margin": "vertical_margin_mv", "timing_margin": "timing_margin_ui", "wander": "wander_mv"}


def deck_log(values):
    # ngspice's meas lines, then the same figure again from print, as the decks give them
    lines = ["Doing analysis at TEMP = 95.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        lines.append(f"{name:<20}=  {value:.6e}")
        lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines) + "\n"


def write_bench(run, place, bench, log_name, text, wirescale, deck=True):
    folder = run / "spec" / bench / place.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True)
    (folder / log_name).write_text(text)
    if deck:
        inner = folder / "inner"
        inner.mkdir()
        (inner / "run.sp").write_text(f"test deck\n.param wirescale=1\n.param vdd=0.665 wirescale={wirescale}\n.end\n")
    return folder


def write_values(run, place, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{place},{value},,schematic" for row, value in rows.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def figures_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def dfe_figures(loop_ui):
    return {"tap1_loop_ps": loop_ui * 80, "tap1_loop_ui": loop_ui, "tap1_loop_slack_ps": 78 - 80 * loop_ui}


def nominal_run(root, lane=LANE, budget=BUDGET, loop_ui=0.8161, bandwidth=23.77):
    run = root / "nominal"
    write_bench(run, "ss", "lane", "command.log", "0 errors in 254 compared bits\n" + figures_text(lane), 1.0)
    write_bench(run, "ss", "budget", "command.log", figures_text(budget), 1.0)
    write_bench(run, "ss", "dfe", "run.log", deck_log(dfe_figures(loop_ui)), 1)
    write_bench(run, "ss", "gainstage", "run.log", deck_log({"gain_db": 8.2153, "bandwidth_ghz": bandwidth}), 1)
    rows = {row: lane[name] for row, name in LANE_ROWS.items()}
    rows.update({row: budget[name] for row, name in BUDGET_ROWS.items()})
    rows.update({"tap1_loop": loop_ui, "tap1_loop_slack": 78 - 80 * loop_ui, "bandwidth": bandwidth, "gain": 8.2153})
    write_values(run, "ss", rows)
    return run


def doubled_run(root, lane=LANE, budget=BUDGET, loop_ui=0.9, bandwidth=19.56):
    run = root / "doubled"
    place = "ss wirescale=2.0"
    merged = bench.merge({"lane": {name: str(value) for name, value in lane.items()},
                          "budget": {name: str(value) for name, value in budget.items()}})
    write_bench(run, place, "wireload", "command.log", figures_text(merged), 2.0)
    write_bench(run, place, "dfe", "run.log", deck_log(dfe_figures(loop_ui)), 2.0)
    write_bench(run, place, "gainstage", "run.log", deck_log({"gain_db": 8.2153, "bandwidth_ghz": bandwidth}), 2.0)
    doubled_rows = dict(LANE_ROWS, prbs7_corners=None, prbs7_bits=None, energy=None, errors="errors", bits="bits")
    rows = {f"wireload_{row}": lane[name] for row, name in doubled_rows.items() if name}
    rows.update({f"wireload_{row}": budget[name] for row, name in BUDGET_ROWS.items()})
    rows.update({"tap1_loop": loop_ui, "tap1_loop_slack": 78 - 80 * loop_ui, "bandwidth": bandwidth, "gain": 8.2153})
    write_values(run, place, rows)
    return run


def table_row(text, label, unit=None):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == label and (unit is None or cells[2] == unit):
            return cells
    raise AssertionError(f"no row {label}")


@pytest.fixture
def runs(tmp_path):
    doubled_lane = dict(LANE, eye_height_mv=150.0, tap1_code=20, threshold_code=21, energy_pj_per_bit=0.7)
    doubled_budget = dict(BUDGET, vertical_margin_mv=100.0, tap1_code=20)
    return nominal_run(tmp_path), doubled_run(tmp_path, doubled_lane, doubled_budget)


def test_known_changes(runs):
    text, missing = wireload.document("ss", "make wireload CORNER=ss", *runs)
    assert missing == []
    assert "Not measured" not in text
    assert text.splitlines()[0].startswith("Generated by kalvex/wireload.py under `make wireload CORNER=ss`")
    assert str(runs[0]) in text.splitlines()[0] and str(runs[1]) in text.splitlines()[0]
    assert table_row(text, "Inner eye height at the data slicer input")[3:] == ["177.84", "150", "-27.84 (-15.7%)"]
    assert table_row(text, "Vertical margin, eye at 1e-12 less 10 mV")[3:] == ["120.5", "100", "-20.5 (-17.0%)"]
    assert table_row(text, "First-tap loop, 15 mV overdrive", "UI")[3:] == ["0.8161", "0.9", "+0.0839 (+10.3%)"]
    assert table_row(text, "First-tap loop, 15 mV overdrive", "ps")[3:] == ["65.288", "72", "+6.712 (+10.3%)"]
    assert table_row(text, "Tap 1 settled before the other half's edge, worse clock")[3:] == \
        ["12.712", "6", "-6.712 (-52.8%)"]
    assert table_row(text, "Gain stage -3 dB bandwidth")[3:] == ["23.77", "19.56", "-4.21 (-17.7%)"]
    assert table_row(text, "Energy per bit with clock buffers")[3:] == ["0.6557", "0.7", "+0.0443 (+6.8%)"]
    assert table_row(text, "Tap 1 code")[3:] == ["16", "20", "+4"]
    assert table_row(text, "Error threshold code")[3:] == ["22", "21", "-1"]
    assert table_row(text, "PRBS7 errors over the compared bits")[3:] == ["0", "0", "+0"]
    assert table_row(text, "Bits compared after settling")[3:] == ["254", "254", "+0"]
    assert table_row(text, "Model eye height against the lane's")[3:] == ["8.18", "8.18", "+0"]


def test_runs_in_the_other_order_change_sign(tmp_path):
    low = dict(LANE, eye_height_mv=150.0)
    first, _ = wireload.document("ss", "make", nominal_run(tmp_path / "a", lane=low), doubled_run(tmp_path / "a"))
    second, _ = wireload.document("ss", "make", nominal_run(tmp_path / "b"), doubled_run(tmp_path / "b", lane=low))
    assert table_row(first, "Inner eye height at the data slicer input")[5] == "+27.84 (+18.6%)"
    assert table_row(second, "Inner eye height at the data slicer input")[5] == "-27.84 (-15.7%)"


def test_missing_figure_is_named(runs):
    log = runs[1] / "spec" / "wireload" / "ss_wirescale_2.0" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "lane_tap1_code" not in line))
    text, missing = wireload.document("ss", "make", *runs)
    assert len(missing) == 1 and "lane_tap1_code" in missing[0] and "wirescale 2" in missing[0]
    assert table_row(text, "Tap 1 code")[3:] == ["16", "not measured", ""]
    assert "lane_tap1_code" in text.split("## Not measured")[1]


def test_missing_run_is_named(runs):
    shutil.rmtree(runs[1] / "spec" / "dfe")
    with pytest.raises(wireload.WireloadError, match="dfe"):
        wireload.document("ss", "make", *runs)


def test_missing_values_file_fails(runs):
    (runs[0] / "spec" / "values.csv").unlink()
    with pytest.raises(wireload.WireloadError, match="values.csv"):
        wireload.document("ss", "make", *runs)


def test_voided_deck_run_fails_on_its_row(runs):
    # a run that ngspice voided leaves its figures in the log but no row
    values = runs[1] / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("tap1_loop,")))
    text, missing = wireload.document("ss", "make", *runs)
    assert len(missing) == 3 and all("row tap1_loop" in line for line in missing)
    assert table_row(text, "First-tap loop, 15 mV overdrive", "UI")[4] == "not measured"
    # the loop in ps has no row of its own and still comes from the voided run's log
    assert table_row(text, "First-tap loop, 15 mV overdrive", "ps")[4] == "not measured"
    assert table_row(text, "First-tap loop, 15 mV overdrive", "ps")[3] == "65.288"


def test_row_must_agree_with_the_log(runs):
    values = runs[0] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("eye_height,ss,177.84", "eye_height,ss,88.92"))
    with pytest.raises(wireload.WireloadError, match="eye_height"):
        wireload.document("ss", "make", *runs)


def test_garbled_row_value_fails(runs):
    values = runs[0] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("timing_margin,ss,0.61", "timing_margin,ss,0.6.1"))
    with pytest.raises(wireload.WireloadError, match="timing_margin"):
        wireload.document("ss", "make", *runs)


def test_rows_from_another_corner_or_scale_are_not_taken(tmp_path):
    # runs swapped: the doubled folder holds rows at wirescale 1 only
    with pytest.raises(wireload.WireloadError):
        wireload.document("ss", "make", doubled_run(tmp_path), nominal_run(tmp_path))
    with pytest.raises(wireload.WireloadError):
        wireload.document("tt", "make", nominal_run(tmp_path / "c"), doubled_run(tmp_path / "c"))


def test_deck_at_the_wrong_wirescale_fails(runs):
    # a command bench given --at wirescale=2 whose own decks set it back to 1
    deck = runs[1] / "spec" / "wireload" / "ss_wirescale_2.0" / "inner" / "run.sp"
    deck.write_text(".param wirescale=2.0\n.param wirescale=1.0\n")
    with pytest.raises(wireload.WireloadError, match="wirescale"):
        wireload.document("ss", "make", *runs)


def test_run_with_no_wirescale_deck_fails(runs):
    (runs[0] / "spec" / "gainstage" / "ss" / "inner" / "run.sp").write_text("no parameter\n")
    with pytest.raises(wireload.WireloadError, match="sets wirescale"):
        wireload.document("ss", "make", *runs)


def test_figure_printed_twice_with_different_values_fails(runs):
    log = runs[0] / "spec" / "dfe" / "ss" / "run.log"
    log.write_text(log.read_text() + "tap1_loop_ui = 0.5\n")
    _, missing = wireload.document("ss", "make", *runs)
    assert len(missing) == 1 and "different values" in missing[0]


def test_non_finite_figure_fails(runs):
    log = runs[0] / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("model_eye_mv = 192.38", "model_eye_mv = nan"))
    _, missing = wireload.document("ss", "make", *runs)
    assert len(missing) == 1 and "model_eye_mv" in missing[0] and "wirescale 1" in missing[0]


def test_main_writes_nothing_on_failure(runs, tmp_path, capsys):
    shutil.rmtree(runs[0] / "spec" / "budget")
    output = tmp_path / "wireload.md"
    status = wireload.main(["--nominal", str(runs[0]), "--doubled", str(runs[1]), "--command", "make",
                            "--output", str(output)])
    assert status == 1
    assert not output.exists()
    assert "budget" in capsys.readouterr().err


def test_main_records_a_missing_figure_and_fails(runs, tmp_path, capsys):
    log = runs[1] / "spec" / "gainstage" / "ss_wirescale_2.0" / "run.log"
    log.write_text(log.read_text().replace("bandwidth_ghz", "other"))
    output = tmp_path / "wireload.md"
    status = wireload.main(["--nominal", str(runs[0]), "--doubled", str(runs[1]), "--command", "make",
                            "--output", str(output)])
    assert status == 1
    assert "| Gain stage -3 dB bandwidth | schematic | GHz | 23.77 | not measured |  |" in output.read_text()
    assert "bandwidth_ghz" in capsys.readouterr().err


def test_main_writes_the_table(runs, tmp_path):
    output = tmp_path / "wireload.md"
    assert wireload.main(["--nominal", str(runs[0]), "--doubled", str(runs[1]), "--command", "make wireload",
                          "--output", str(output)]) == 0
    assert "| Tap 1 code | logic on the model |  | 16 | 20 | +4 |" in output.read_text()


def test_every_bench_has_a_row_backed_figure():
    for side in ("nominal", "doubled"):
        benches = {getattr(figure, side).bench for figure in wireload.FIGURES}
        backed = {getattr(figure, side).bench for figure in wireload.FIGURES if getattr(figure, side).row}
        assert benches == backed


def test_bench_figures_keep_strings_and_refuse_bad_lines():
    prose, values = bench.figures("0 errors in 254 bits\nerrors = 0\neye_height_mv = 177.84\n", "lane")
    assert prose == ["0 errors in 254 bits"]
    assert values == {"errors": "0", "eye_height_mv": "177.84"}
    for text in ("eye_height_mv = nan\n", "eye_height_mv = 17x\n", "bits = 254\nbits = 254\n", "no figures\n"):
        with pytest.raises(bench.WireloadError):
            bench.figures(text, "lane")


def test_bench_merge_prefixes_shared_names_only():
    merged = bench.merge({"lane": {"eye_height_mv": "177.84", "cpu_seconds": "638.8", "tap1_code": "16"},
                          "budget": {"vertical_margin_mv": "120.5", "cpu_seconds": "90.2", "tap1_code": "17"}})
    assert merged == {"eye_height_mv": "177.84", "lane_cpu_seconds": "638.8", "lane_tap1_code": "16",
                      "vertical_margin_mv": "120.5", "budget_cpu_seconds": "90.2", "budget_tap1_code": "17"}
    with pytest.raises(bench.WireloadError):
        bench.merge({"lane": {"cpu_seconds": "1", "budget_cpu_seconds": "3"}, "budget": {"cpu_seconds": "2"}})


class FailingBench:
    @staticmethod
    def run(corner, wirescale):
        raise bench.measure.MeasurementError(f"no eye at {corner}, wirescale {wirescale:g}")


def test_part_reports_a_failed_bench(monkeypatch, capsys):
    monkeypatch.setattr(bench, "load", lambda name: FailingBench)
    assert bench.part("lane", "ss") == 1
    assert "no eye at ss, wirescale 2" in capsys.readouterr().err


def fake_parts(outputs):
    def command(name, corner):
        text, status = outputs[name]
        return [sys.executable, "-c", f"import sys; print({text!r}, end=''); sys.exit({status})"]
    return command


def test_run_merges_both_parts(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "part_command", fake_parts({
        "lane": ("lane prose\neye_height_mv = 150.0\ncpu_seconds = 700.0\n", 0),
        "budget": ("vertical_margin_mv = 100.0\ncpu_seconds = 95.0\n", 0)}))
    assert bench.run("ss", tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    assert "lane prose" in out
    assert {"eye_height_mv = 150.0", "lane_cpu_seconds = 700.0", "vertical_margin_mv = 100.0",
            "budget_cpu_seconds = 95.0"} <= set(out)
    assert not any(line.startswith("cpu_seconds") for line in out)


@pytest.mark.parametrize("failing", ["lane", "budget"])
def test_run_fails_when_either_part_fails(monkeypatch, tmp_path, capsys, failing):
    outputs = {"lane": ("eye_height_mv = 150.0\n", 0), "budget": ("vertical_margin_mv = 100.0\n", 0)}
    outputs[failing] = ("figures = 1\n", 1)
    monkeypatch.setattr(bench, "part_command", fake_parts(outputs))
    assert bench.run("ss", tmp_path) == 1
    assert failing in capsys.readouterr().err
