import json
import shutil
from pathlib import Path

import pytest

from kalvex import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path, monkeypatch):
    shutil.copytree(CASE, tmp_path / "case")
    monkeypatch.setattr(datasheet, "commit", lambda root: "0123abc")
    monkeypatch.setattr(datasheet, "checkout", lambda root: "a clean clone, no file changed or added")
    return tmp_path / "case"


def write(case):
    return datasheet.datasheet(case, case / "run", case / "signoff" / "tiny.toml", case / "README.md",
                               case / "doc" / "wireload.md", case / "signoff" / "pending")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(case):
    text = write(case)
    lines = text.splitlines()
    assert "make datasheet" in lines[0]
    assert "| Commit | 0123abc |" in lines
    assert "| Verdict | SIGNOFF FAIL |" in lines
    assert "| Rows met | 5 of 7, and 1 stretch rows |" in lines
    assert ("| Inner eye height at the data slicer input | ≥ 60 mV | schematic | 377.8 mV | 289.7 mV"
            " | 378.2 mV | met |") in lines
    assert "| Energy per bit with clock buffers | ≤ 1.5 pJ/bit | schematic | 0.8 pJ/bit |  |  | met |" in lines
    assert ("| Model eye height against the transistor lane's | ≤ 20 % | model against schematic | 8.04 %"
            " | 2.55 % | 9.89 % | met |") in lines
    assert ("| Eye height at 1e-12 less 10 mV offset | ≥ 15 mV | model | 329 mV | 12.5 mV | 360.3 mV"
            " | missed |") in lines
    assert ("| Channel insertion loss at 6.25 GHz | ≥ 14 and ≤ 14.5 dB | schematic | 14.25 dB |  |  "
            "| met |") in lines
    assert ("| Routing violations in the flow | ≤ 0 violations | layout of the logic |  |  |  "
            "| not measured, pending |") in lines
    assert "| Error-slicer ones paired with a data zero (own row) | ≤ 0 bits | schematic | 0 bits" in text
    assert "| `lane` | ff, ss, tt | `.venv/bin/python benches/lane.py` |" in lines
    assert "| `termination` | tt | `ngspice -b benches/termination.sp` |" in lines

    # 0.2 of 0.8 pJ/bit, 0.2 pJ at 12.5 Gb/s and 0.7 V is 3.571 mA
    assert "| `ctle` | 3.571 | 0.2 | 25.0 % |" in lines
    assert "| `gain_cell` | 5.357 | 0.3 | 37.5 % |" in lines
    assert "| lane | 14.29 | 0.8 | 100 % |" in lines

    # the first table of doc/wireload.md, and the README's tables under their own headings
    assert "| eye_height_mv | ss | 290.0 | 271.5 |" in lines
    assert "not | taken" not in text
    assert "| `ckdiv` | in | divided clock |" in lines
    assert "| 0x00 | `COMMAND` | W | 0 | bit 0 starts the bring-up |" in lines
    assert "| a | b |" not in lines
    assert "| `make_targets` | make wireload is not built yet \\| nor this |" in lines


def test_corner_columns_follow_the_csv_and_not_its_order(case):
    path = case / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert "| 377.8 mV | 289.7 mV | 378.2 mV | met |" in write(case)
    edit(path, "eye_height,tt,377.81", "eye_height,tt,378.16")
    edit(path, "eye_height,ff,378.16", "eye_height,ff,377.81")
    assert "| 378.2 mV | 289.7 mV | 377.8 mV | met |" in write(case)


def test_a_value_missing_at_a_corner_fails_with_its_name(case):
    edit(case / "run" / "spec" / "values.csv", "eye_height,ss,289.73,mV,schematic\n", "")
    with pytest.raises(datasheet.DatasheetError, match="eye_height at ss"):
        write(case)


def test_a_figure_missing_from_the_report_fails_with_its_name(case):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.channel_loss"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="channel_loss"):
        write(case)


def test_a_row_missing_from_the_table_or_the_items_fails(case):
    edit(case / "run" / "spec" / "table.md", "| Channel insertion loss at 6.25 GHz |", "| Channel loss |")
    with pytest.raises(datasheet.DatasheetError, match="channel_loss"):
        write(case)


def test_a_garbled_value_fails(case):
    edit(case / "run" / "spec" / "values.csv", "vertical_margin,ss,12.5", "vertical_margin,ss,nan")
    with pytest.raises(datasheet.DatasheetError, match="vertical_margin"):
        write(case)
    edit(case / "run" / "spec" / "values.csv", "vertical_margin,ss,nan", "vertical_margin,ss,twelve")
    with pytest.raises(datasheet.DatasheetError, match="vertical_margin"):
        write(case)


def test_a_block_figure_missing_from_the_lane_fails_with_its_name(case):
    edit(case / "run" / "spec" / "lane" / "tt" / "command.log", "current_ctle_ma", "current_ctle")
    with pytest.raises(datasheet.DatasheetError, match="current_ctle_ma"):
        write(case)


def test_an_energy_split_that_does_not_close_fails(case):
    edit(case / "run" / "spec" / "lane" / "tt" / "command.log", "energy_split_error_pct = 0.120",
         "energy_split_error_pct = 1.500")
    with pytest.raises(datasheet.DatasheetError, match="1.5 %"):
        write(case)


def test_missing_inputs_fail_with_their_names(case):
    (case / "doc" / "wireload.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="make wireload"):
        write(case)


def test_a_readme_without_the_registers_heading_fails(case):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {}
    path.write_text(json.dumps(report))
    edit(case / "README.md", "### Registers", "### Register map")
    with pytest.raises(datasheet.DatasheetError, match="Registers"):
        write(case)


def test_an_input_changed_since_the_run_fails(case):
    edit(case / "README.md", "divided clock", "divided clock, 1.5625 GHz")
    with pytest.raises(datasheet.DatasheetError, match="README.md"):
        write(case)


def test_the_command_fails_and_writes_nothing(case, monkeypatch, capsys):
    out = case / "datasheet.md"
    monkeypatch.setattr("sys.argv", ["datasheet", "--root", str(case), "--run", str(case / "run"),
                                     "--config", str(case / "signoff" / "tiny.toml"), "--out", str(out)])
    (case / "signoff" / "pending").unlink()
    with pytest.raises(SystemExit) as stop:
        datasheet.main()
    assert stop.value.code == 1
    assert not out.exists()
    assert "pending" in capsys.readouterr().err


def test_checkout_names_a_clean_clone(tmp_path):
    import subprocess

    def git(folder, *words):
        subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True)

    origin = tmp_path / "origin"
    origin.mkdir()
    git(origin, "init", "-q")
    (origin / "file.txt").write_text("one\n")
    git(origin, "add", "file.txt")
    git(origin, "-c", "user.name=kalvex", "-c", "user.email=kalvex@localhost", "commit", "-qm", "one")
    assert datasheet.checkout(origin) == "a clean checkout, no file changed or added"

    clone = tmp_path / "clone"
    git(tmp_path, "clone", "-q", str(origin), str(clone))
    assert datasheet.checkout(clone) == "a clean clone, no file changed or added"

    (clone / "added.txt").write_text("two\n")
    assert datasheet.checkout(clone).startswith("changed")


def test_a_row_without_a_source_fails_with_its_name(case):
    edit(case / "signoff" / "tiny.toml", 'channel = "schematic"\n', "")
    with pytest.raises(datasheet.DatasheetError, match="channel_loss has no source"):
        write(case)


def test_a_figure_takes_its_own_source_before_its_bench(case):
    edit(case / "signoff" / "tiny.toml", 'budget = "model"\n',
         'budget = "model"\n"channel.loss_db" = "channel bench on the ladder"\n')
    assert "| Channel insertion loss at 6.25 GHz | ≥ 14 and ≤ 14.5 dB | channel bench on the ladder |" in write(case)


def test_the_project_names_the_source_of_every_row():
    root = Path(__file__).parent.parent
    _, _, rows, sources = datasheet.configuration(root / "signoff" / "kalvex.toml", root)
    found = {row["name"]: datasheet.source(row, sources) for row in rows}
    for name in ("wireload_vertical_margin", "wireload_timing_margin", "wireload_wander", "vertical_margin",
                 "timing_margin", "wander", "vertical_margin_sim_noise", "timing_margin_sim_jitter",
                 "wireload_vertical_margin_sim_noise", "wireload_timing_margin_sim_jitter"):
        assert found[name] == "model"
    for name in ("model_agreement", "wireload_model_agreement", "model_agreement_close", "lane16_model_agreement",
                 "cursor_agreement", "eye_peak_phase"):
        assert found[name] == "model against schematic"
    assert found["tap1_step"] == "schematic"
    assert found["eye_height"] == found["wireload_eye_height"] == "schematic"
