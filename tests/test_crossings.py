import os
import shutil
import tomllib
from pathlib import Path

import pytest

from kalvex import corners, crossings

CASES = Path(__file__).parent / "cases" / "crossings"
CONFIG = corners.ROOT / "signoff" / "kalvex.toml"
PAGE = corners.ROOT / "doc" / "crossed_corners.rst"
NAMES = [crossing.name for crossing in crossings.CROSSINGS]


@pytest.fixture
def limits():
    return crossings.bounds(crossings.load_specs(CONFIG))


# the recorded slicer run predates the trim steps next to the trimmed code,
# and the recorded lane runs the reading of each demux position's slicer
PREDATED = {"slicer": ("trim_step_nominal_mv", "trim_step_largest_mv", "trim_step_ratio"),
            "lane": ("demux_position_mismatches",)}


@pytest.fixture
def recorded(limits, monkeypatch):
    """Limits and labels without the figures that the recorded runs predate."""
    for bench, names in PREDATED.items():
        monkeypatch.setitem(crossings.FIGURES, bench,
                            tuple(figure for figure in crossings.FIGURES[bench] if figure.name not in names))
    predated = [f"{bench}.{name}" for bench, names in PREDATED.items() for name in names]
    load_specs = crossings.load_specs
    monkeypatch.setattr(crossings, "load_specs", lambda *args, **keywords: [
        spec for spec in load_specs(*args, **keywords) if spec["figure"] not in predated])
    return {figure: bounds for figure, bounds in limits.items() if figure not in predated}


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    return folder


def cells(text, bench, label, unit=None):
    """The cells of one row of a bench's table: unit, limit, then one for each crossing."""
    section = text.split(f"\n{bench}\n{'~' * len(bench)}\n", 1)[1].split("\n~~~", 1)[0]
    rows = section.split("   * - ")[1:]
    for row in rows:
        lines = row.splitlines()
        values = [lines[0]] + [line.strip()[1:].strip() for line in lines[1:] if line.strip().startswith("-")]
        if values[0] == label and (unit is None or values[1] == unit):
            return values[1:]
    raise AssertionError(f"no row {label} in the {bench} table")


def write_dfe(runs, corner, loop_ui):
    """A dfe run that signoff measured, its row in values.csv beside the others."""
    folder = runs / corner / "spec" / "dfe" / corner
    folder.mkdir(parents=True)
    figures = {"summer_gain": 0.6, "overdrive_mv": 14.8, "tap1_steps": 6, "clock_to_latch_ps": 30,
               "sr_latch_ps": 12, "tap_settling_ps": 20, "tap1_loop_rise_ps": 60, "tap1_loop_fall_ps": 62,
               "tap1_loop_ps": 80 * loop_ui, "tap1_loop_ui": loop_ui, "tap1_loop_slack_late_ps": 79.9 - 80 * loop_ui,
               "tap1_loop_slack_early_ps": 78.1 - 80 * loop_ui, "ck180_after_ck0_early_ps": 78.1,
               "tap1_loop_slack_ps": 78.1 - 80 * loop_ui}
    lines = [f"{name:<20}=  {value:.6e}" for name, value in figures.items() if name.startswith("tap1_loop")]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1400, 1400))
    values = runs / corner / "spec" / "values.csv"
    if not values.exists():
        values.parent.mkdir(parents=True, exist_ok=True)
        values.write_text("row,where,value,unit,netlist\n")
    with open(values, "a") as handle:
        handle.write(f"tap1_loop,{corner},{loop_ui},UI,schematic\n")
        handle.write(f"tap1_loop_slack,{corner},{78.1 - 80 * loop_ui},ps,schematic\n")


def section(runs, limits, requested=("slow_cold",), benches=("dfe", "slicer")):
    return crossings.results("make crossings", "commit 0000000", runs, list(requested), list(benches), limits)


def test_configuration_adds_the_crossings_to_the_included_file():
    table = tomllib.loads(crossings.config_text("signoff/kalvex.toml"))
    assert table["include"] == "signoff/kalvex.toml"
    assert [corner["name"] for corner in table["corner"]] == NAMES
    found = {corner["name"]: corner for corner in table["corner"]}
    expected = {
        "slow_cold": ("ss", 0.665, 0, 1.2),
        "slow_passives_low": ("ss", 0.665, 95, 0.8),
        "fast_passives_high": ("ff", 0.735, 0, 1.2),
    }
    for name, (process, vdd, temp, scale) in expected.items():
        corner = found[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert corner["params"] == {"rscale": scale, "cscale": scale}
    assert not set(NAMES) & set(corners.corners())


def test_makefile_runs_every_crossing_and_bench():
    text = (corners.ROOT / "Makefile").read_text()
    settings = dict(line.split(" ?= ", 1) for line in text.splitlines() if line.startswith("CROSSINGS_")
                    and " ?= " in line)
    assert settings["CROSSINGS_CORNERS"].split() == NAMES
    assert tuple(settings["CROSSINGS_BENCHES"].split()) == crossings.BENCHES


def test_page_defines_the_same_crossings():
    text = PAGE.read_text()
    for crossing in crossings.CROSSINGS:
        row = text.split(f"   * - {crossing.label}\n", 1)[1].split("\n\n", 1)[0].split("   * - ", 1)[0]
        name, process, vdd, temp, scale = [line.strip()[2:] for line in row.splitlines()]
        assert (name, process) == (f"``{crossing.name}``", crossing.process)
        assert (float(vdd.split()[0]), float(temp.split()[0]), float(scale)) == (crossing.vdd, crossing.temp,
                                                                                 crossing.scale)


def test_limits_come_from_the_configuration_and_its_include(limits):
    assert [bound.text() for bound in limits["dfe.tap1_loop_ui"]] == ["at most 1"]
    assert [bound.text() for bound in limits["slicer.residual_offset_mv"]] == ["at most 5"]
    assert [bound.text() for bound in limits["lane.errors"]] == ["at most 0 (tt)", "at most 0"]
    assert [bound.text() for bound in limits["lane.energy_pj_per_bit"]] == ["at most 0.7 (tt)", "at most 1.5 (tt)"]
    assert limits["slicer.offset_sigma_mv"][0].text() == ""
    assert crossings.limit_text(limits["lane.errors"]) == "at most 0"
    assert crossings.limit_text(limits["lane.energy_pj_per_bit"]) == "at most 0.7 (tt); at most 1.5 (tt)"
    assert crossings.limit_text(limits["slicer.offset_sigma_mv"]) == ""
    assert crossings.limit_text([crossings.Bound("a", None, 2.0, ("tt",)), crossings.Bound("b", None, 3.0)]) \
        == "at most 2 (tt); at most 3"


def test_every_row_of_the_benches_has_a_label(limits):
    for bench in crossings.BENCHES:
        named = {figure.name for figure in crossings.FIGURES[bench]}
        rows = {figure.partition(".")[2] for figure in limits if figure.partition(".")[0] == bench}
        assert rows <= named, bench


def test_a_row_that_no_label_names_is_still_shown():
    limits = {"dfe.tap2_loop_ui": [crossings.Bound("tap2_loop", None, 2.0)]}
    figures = crossings.bench_figures("dfe", limits)
    assert figures[-1].name == "tap2_loop_ui"


def test_measured_run_gives_every_printed_figure(runs, recorded):
    run = crossings.Run(runs, "slow_cold", recorded)
    values = run.figures("slicer")
    assert values["residual_offset_mv"] == [1.7247]
    assert values["samples"] == [20]
    assert values["cpu_seconds"] == [215.3]


def test_voided_run_fails_with_signoff_reason(runs, limits):
    # the deck still printed its figures, but signoff voided the run and left no row
    run = crossings.Run(runs, "slow_cold", limits)
    with pytest.raises(crossings.Failed, match="Transient op failed"):
        run.figures("dfe")


def test_voided_run_without_signoff_log_names_its_rows(runs, limits):
    (runs / "slow_cold.log").unlink()
    run = crossings.Run(runs, "slow_cold", limits)
    with pytest.raises(crossings.Failed, match="measured no row tap1_loop"):
        run.figures("dfe")


def test_reasons_are_those_of_the_rows_not_measured(runs, recorded):
    reasons = crossings.signoff_reasons(runs / "slow_cold.log", "slow_cold")
    lane = {bound.row for figure, found in recorded.items() if figure.startswith("lane.") for bound in found}
    assert set(reasons) == lane | {"tap1_loop"}
    assert reasons["tap1_loop"].startswith("ngspice: Error: Transient op failed")
    assert reasons["eye_height"].startswith("the command of bench lane exited with 1: lane bench failed")
    assert "residual_offset" not in reasons


def test_bench_that_stopped_fails_with_signoff_reason(runs, limits):
    run = crossings.Run(runs, "slow_cold", limits)
    with pytest.raises(crossings.Failed, match="the command of bench lane exited with 1: lane bench failed"):
        run.figures("lane")


def test_missing_values_file_fails_every_bench(runs, limits):
    (runs / "slow_cold" / "spec" / "values.csv").unlink()
    run = crossings.Run(runs, "slow_cold", limits)
    with pytest.raises(crossings.Failed, match="values.csv is missing"):
        run.figures("slicer")


def test_wall_time_runs_from_the_command_record_to_the_log(runs, limits):
    write_dfe(runs, "fast_hot", 0.8)
    assert crossings.Run(runs, "fast_hot", limits).seconds("dfe") == 400
    assert crossings.Run(runs, "fast_hot", limits).seconds("lane") is None


def test_table_keeps_failures_figures_and_columns_not_run(runs, recorded):
    text, problems = section(runs, recorded)
    assert cells(text, "slicer", "Worst residual offset after trim") == ["mV", "at most 5", "1.7247"] + \
        ["not run"] * (len(NAMES) - 1)
    assert cells(text, "slicer", "Mismatch samples")[2] == "20"
    assert cells(text, "dfe", "First-tap loop, 15 mV overdrive", "UI") == ["UI", "at most 1", "failed"] + \
        ["not run"] * (len(NAMES) - 1)
    assert "The lane bench was not run." in text
    assert "The gainstage bench was not run." in text
    assert len(problems) == 1 and problems[0].startswith("The dfe bench failed at slow and cold: ngspice: Error")
    assert "The dfe bench failed at slow and cold" in text
    assert "``make crossings`` on commit 0000000" in text


def test_lane_figures_and_their_limits(runs, recorded):
    text, problems = section(runs, recorded, ("passives_high",), ("lane",))
    assert problems == []
    column = 2 + NAMES.index("passives_high")
    assert cells(text, "lane", "PRBS7 errors")[:2] == ["errors", "at most 0"]
    assert cells(text, "lane", "PRBS7 errors")[column] == "0"
    assert cells(text, "lane", "Inner eye height at the data slicer input")[column] == "170.28"
    assert cells(text, "lane", "Model eye height against the lane's")[1] == "at most 5; at most 20"
    assert cells(text, "lane", "Model eye height against the lane's")[column] == "1.36"
    gap = cells(text, "lane", "Largest gap in h(-1), h0 and h1, lane's fit against the model")
    assert (gap[:2], gap[column]) == (["mV", "at most 3"], "**8.7**")
    assert cells(text, "lane", "Second post-cursor left after tap 2, lane's least-squares fit")[column] == "1.15"
    energy = cells(text, "lane", "Energy per bit with clock buffers")
    assert (energy[1], energy[column]) == ("at most 0.7 (tt); at most 1.5 (tt)", "0.6264")
    assert cells(text, "lane", "Tap 2 code")[:2] == ["", ""]
    assert cells(text, "lane", "Tap 2 code")[column] == "-27"
    assert cells(text, "lane", "Main cursor over the rms noise at the summer output")[column] == "**42.72**"
    assert cells(text, "lane", "PRBS7 errors")[2] == "not run"
    assert "The dfe bench was not run." in text


def test_lane_that_stopped_is_a_failed_column(runs, recorded):
    text, problems = section(runs, recorded, ("slow_cold", "passives_high"), ("lane",))
    assert cells(text, "lane", "PRBS7 errors")[2] == "failed"
    assert cells(text, "lane", "PRBS7 errors")[2 + NAMES.index("passives_high")] == "0"
    assert len(problems) == 1
    assert problems[0].startswith("The lane bench failed at slow and cold: the command of bench lane exited with 1")


def test_gainstage_figures_at_a_new_crossing(runs, limits):
    text, problems = section(runs, limits, ("slow_passives_low",), ("gainstage",))
    assert problems == []
    column = 2 + NAMES.index("slow_passives_low")
    assert cells(text, "gainstage", "Low-frequency gain, loaded by the summers")[:2] == ["dB", "at least 7"]
    assert cells(text, "gainstage", "Low-frequency gain, loaded by the summers")[column] == "**5.3787**"
    assert cells(text, "gainstage", "Bandwidth, loaded by the summers")[column] == "20.331"
    assert cells(text, "gainstage", "Worst tail VDS above saturation")[column] == "**-26.902**"
    assert cells(text, "gainstage", "Linear range above the PRBS7 output, worst code")[column] == "6.0173"
    assert cells(text, "gainstage", "Output range within 1 dB of the incremental gain")[:3] == ["mVppd", "", "not run"]
    assert cells(text, "gainstage", "Figure")[2:] == [crossing.label for crossing in crossings.CROSSINGS]


def test_offset_loop_figures_at_a_new_crossing(runs, limits):
    text, problems = section(runs, limits, ("slow_passives_low",), ("offset_loop",))
    assert problems == []
    column = 2 + NAMES.index("slow_passives_low")
    loop = cells(text, "offset_loop", "Offset loop gain")
    assert (loop[1], loop[column], loop[-1]) == ("at least 20", "21.819", "not run")
    assert cells(text, "offset_loop", "Offset loop closed-loop corner")[column] == "1.4158"
    assert cells(text, "offset_loop", "Share of a 10 mV offset removed")[1:3] == ["at least 95", "not run"]
    assert cells(text, "offset_loop", "Share of a 10 mV offset removed")[column] == "**94.867**"
    assert "The gainstage bench was not run." in text


def test_figure_beyond_its_limit_is_bold(runs, limits):
    write_dfe(runs, "fast_hot", 1.25)
    text, problems = section(runs, limits, ("slow_cold", "fast_hot"), ("dfe",))
    assert cells(text, "dfe", "First-tap loop, 15 mV overdrive", "UI")[3] == "**1.25**"
    assert cells(text, "dfe", "First-tap loop, 15 mV overdrive", "ps")[3] == "100"
    assert cells(text, "dfe", "Wall time")[3] == "400"
    assert len(problems) == 1


def test_figure_left_out_is_a_problem(runs, recorded):
    log = runs / "slow_cold" / "spec" / "slicer" / "slow_cold" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "hysteresis" not in line))
    text, problems = section(runs, recorded, benches=("slicer",))
    assert cells(text, "slicer", "Worst hysteresis")[2] == "not printed"
    assert len(problems) == 1 and "hysteresis_mv" in problems[0]


def test_figure_printed_twice_with_different_values_is_a_problem(runs, recorded):
    log = runs / "slow_cold" / "spec" / "slicer" / "slow_cold" / "command.log"
    log.write_text(log.read_text() + "samples = 19\n")
    text, problems = section(runs, recorded, benches=("slicer",))
    assert cells(text, "slicer", "Mismatch samples")[2] == "not printed"
    assert "different values" in problems[0]


def test_unknown_crossing_or_bench_fails(runs, limits):
    with pytest.raises(crossings.CrossingError, match="no crossing named ss"):
        section(runs, limits, ("ss",))
    with pytest.raises(crossings.CrossingError, match="no bench budget"):
        section(runs, limits, benches=("budget",))


def test_reasons_are_escaped_for_the_page():
    assert crossings.escape("see build/slow_cold/*.log") == "see build/slow\\_cold/\\*.log"


def test_page_keeps_its_own_text_and_replaces_the_results():
    page = f"Crossed corners\n\nDesign text.\n\n{crossings.MARKER}; old\n\nOld results.\n"
    replaced = crossings.replace_results(page, f"{crossings.MARKER}; new\n\nNew results.\n")
    assert replaced == f"Crossed corners\n\nDesign text.\n\n{crossings.MARKER}; new\n\nNew results.\n"
    with pytest.raises(crossings.CrossingError, match="no line"):
        crossings.replace_results("Crossed corners\n", "New results.\n")


def test_committed_page_has_the_marker():
    assert crossings.MARKER in PAGE.read_text()


def test_table_command_writes_the_page_and_lists_failures(runs, tmp_path, recorded):
    page = tmp_path / "page.rst"
    page.write_text(f"Crossed corners\n\nDesign text.\n\n{crossings.MARKER}\n")
    failures = tmp_path / "failures.txt"
    status = crossings.main(["table", "--config", str(CONFIG), "--runs", str(runs), "--corners", "slow_cold",
                             "--benches", "dfe slicer", "--command", "make crossings", "--output", str(page),
                             "--failures", str(failures)])
    assert status == 0
    assert page.read_text().startswith("Crossed corners\n\nDesign text.\n\n")
    assert "1.7247" in page.read_text()
    assert failures.read_text().startswith("The dfe bench failed at slow and cold")


def test_table_command_fails_without_marker(runs, tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("Crossed corners\n")
    status = crossings.main(["table", "--config", str(CONFIG), "--runs", str(runs), "--corners", "slow_cold",
                             "--benches", "slicer", "--command", "make crossings", "--output", str(page)])
    assert status == 1
    assert page.read_text() == "Crossed corners\n"


def test_supply_from_signoff_serves_a_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert corners.vdd("slow_cold") == 0.665
    monkeypatch.delenv("SIGNOFF_VDD")
    assert corners.vdd("ff") == 0.735
    with pytest.raises(KeyError):
        corners.vdd("slow_cold")
