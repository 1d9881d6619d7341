import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kalvex import measure

DOUBLED = 2.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
WIRESCALE = re.compile(r"^\s*\.param\b.*?\bwirescale\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
LOGS = ("command.log", "run.log")


class WireloadError(RuntimeError):
    pass


class Missing(WireloadError):
    """A figure that a run did not give, recorded in the table as not measured."""


@dataclass(frozen=True)
class Source:
    bench: str
    name: str
    row: str | None = None


@dataclass(frozen=True)
class Figure:
    label: str
    unit: str
    origin: str
    nominal: Source
    doubled: Source
    code: bool = False

    @property
    def relative(self):
        return not self.code and self.unit not in ("%", "errors", "bits")


def lane(label, unit, name, row=None, doubled_row=None, origin="schematic"):
    return Figure(label, unit, origin, Source("lane", name, row), Source("wireload", name, doubled_row))


def code(label, name, shared=True):
    """A trained code. The budget bench prints most of them too, so the wireload bench prefixes those."""
    doubled = f"lane_{name}" if shared else name
    return Figure(label, "", "logic on the model", Source("lane", name), Source("wireload", doubled), code=True)


def budget(label, unit, name, row):
    return Figure(label, unit, "model", Source("budget", name, row), Source("wireload", name, f"wireload_{row}"))


def deck(bench, label, unit, name, row=None):
    return Figure(label, unit, "schematic", Source(bench, name, row), Source(bench, name, row))


FIGURES = (
    lane("PRBS7 errors over the compared bits", "errors", "errors", "prbs7_corners", "wireload_errors"),
    lane("Bits compared after settling", "bits", "bits", "prbs7_bits", "wireload_bits"),
    lane("Inner eye height at the data slicer input", "mV", "eye_height_mv", "eye_height", "wireload_eye_height"),
    lane("Model eye on the lane's bits and codes", "mV", "model_eye_mv", origin="model"),
    lane("Model eye height against the lane's", "%", "model_error_pct", "model_agreement",
         "wireload_model_agreement", origin="model against schematic"),
    lane("Energy per bit with clock buffers", "pJ/bit", "energy_pj_per_bit", "energy"),
    lane("Error-slicer ones paired with a data zero", "bits", "misplaced_error_bits", "error_alignment",
         "wireload_error_alignment"),
    lane("Error-slicer ones in the compared window", "bits", "error_slicer_ones", "error_alignment_teeth",
         "wireload_error_alignment_teeth"),
    budget("Vertical margin, eye at 1e-12 less 10 mV", "mV", "vertical_margin_mv", "vertical_margin"),
    budget("Timing margin, eye width at 1e-12", "UI", "timing_margin_ui", "timing_margin"),
    budget("Eye height lost to PRBS31 wander", "mV", "wander_mv", "wander"),
    deck("dfe", "First-tap loop, 15 mV overdrive", "UI", "tap1_loop_ui", "tap1_loop"),
    deck("dfe", "First-tap loop, 15 mV overdrive", "ps", "tap1_loop_ps"),
    deck("dfe", "Tap 1 settled before the other half's edge, worse clock", "ps", "tap1_loop_slack_ps",
         "tap1_loop_slack"),
    deck("gainstage", "Gain stage -3 dB bandwidth", "GHz", "bandwidth_ghz", "bandwidth"),
    deck("gainstage", "Gain stage low-frequency gain", "dB", "gain_db", "gain"),
    code("CTLE code", "ctle_code"),
    code("Tap 1 code", "tap1_code"),
    code("Tap 2 code", "tap2_code"),
    code("Data level code", "level_code"),
    code("Error threshold code", "threshold_code", shared=False),
    code("Trim de", "trim_de_code"),
    code("Trim ee", "trim_ee_code"),
    code("Trim do", "trim_do_code"),
    code("Trim eo", "trim_eo_code"),
)


def where(corner, wirescale):
    return corner if wirescale == 1.0 else f"{corner} wirescale={wirescale:.1f}"


def read_rows(folder, place):
    """Rows of a run's values.csv that were measured at `place`."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise WireloadError(f"run {folder} has no spec/values.csv")
    try:
        table = measure.run_values(path)
    except measure.MeasurementError as error:
        raise WireloadError(str(error)) from None
    return {row: value for (row, where), value in table.items() if where == place}


def run_folder(folder, bench, place):
    path = Path(folder) / "spec" / bench / place.replace(" ", "_").replace("=", "_")
    if not path.is_dir():
        raise WireloadError(f"run {folder} has no {bench} run at {place} ({path})")
    return path


def read_log(path):
    """Every `name = number` of a command.log or run.log, each name with the values it was printed with."""
    for name in LOGS:
        log = path / name
        if log.exists():
            break
    else:
        raise WireloadError(f"{path} holds neither {' nor '.join(LOGS)}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1), []).append(number)
    return values


def printed(values, name, where_from):
    """The one value of a figure, which must be finite and printed alike every time."""
    if name not in values:
        raise Missing(f"{where_from} printed no {name}")
    numbers = values[name]
    if not all(math.isfinite(number) for number in numbers):
        raise Missing(f"{where_from} printed {name} as {numbers}")
    if any(not math.isclose(number, numbers[0], rel_tol=1e-6, abs_tol=1e-12) for number in numbers):
        raise Missing(f"{where_from} printed {name} with different values {numbers}")
    return numbers[0]


def deck_wirescale(path):
    """Wire-load scale that each deck of a run took, the last .param wirescale of each run.sp."""
    scales = {}
    for deck_path in sorted(path.rglob("run.sp")):
        found = None
        for line in deck_path.read_text(errors="replace").splitlines():
            match = WIRESCALE.match(line)
            if match:
                found = float(match.group(1))
        if found is not None:
            scales[deck_path] = found
    return scales


def check_wirescale(path, wirescale):
    scales = deck_wirescale(path)
    if not scales:
        raise WireloadError(f"no deck under {path} sets wirescale")
    wrong = [f"{deck_path.relative_to(path)} at {scale:g}" for deck_path, scale in scales.items()
             if scale != wirescale]
    if wrong:
        raise WireloadError(f"decks under {path} ran at another wirescale than {wirescale:g}: {', '.join(wrong)}")


class Run:
    """One signoff sim run folder at one corner and wire-load scale."""

    def __init__(self, folder, corner, wirescale, sources):
        self.folder = Path(folder)
        self.wirescale = wirescale
        self.place = where(corner, wirescale)
        self.rows = read_rows(self.folder, self.place)
        self.logs = {}
        self.bench_rows = {}
        for source in sources:
            if source.row is not None:
                self.bench_rows.setdefault(source.bench, []).append(source.row)

    def log(self, bench):
        if bench not in self.logs:
            path = run_folder(self.folder, bench, self.place)
            check_wirescale(path, self.wirescale)
            self.logs[bench] = read_log(path)
        return self.logs[bench]

    def value(self, source):
        values = self.log(source.bench)

        # a run that signoff voided still leaves its log, so every figure of a
        # bench counts only when all of that bench's rows were measured
        unmeasured = [row for row in self.bench_rows.get(source.bench, []) if row not in self.rows]
        if unmeasured:
            raise Missing(f"the {source.bench} run at {self.place} in {self.folder} measured no row"
                          f" {', '.join(unmeasured)}")
        number = printed(values, source.name, f"{source.bench} at {self.place} in {self.folder}")
        if source.row is not None:
            row = self.rows[source.row]
            if not math.isclose(row, number, rel_tol=1e-3, abs_tol=1e-9):
                raise WireloadError(f"row {source.row} is {row} but {source.bench} printed {source.name} = {number}")
        return number


def change(nominal, doubled, code, relative=True):
    difference = doubled - nominal
    if code:
        return f"{difference:+.0f}"
    text = f"{difference:+.4g}"
    if relative and nominal != 0:
        text += f" ({100 * difference / abs(nominal):+.1f}%)"
    return text


def number(value, code):
    return f"{value:.0f}" if code else f"{value:.5g}"


def table(figures, nominal, doubled):
    """Markdown table of every figure at both scales, and the figures that a run did not give."""
    lines = ["| Figure | From | Unit | wirescale 1 | wirescale 2 | Change |", "|---|---|---|---|---|---|"]
    missing = []
    for figure in figures:
        cells = []
        for run, source in ((nominal, figure.nominal), (doubled, figure.doubled)):
            try:
                cells.append(run.value(source))
            except Missing as error:
                cells.append(None)
                missing.append(f"{figure.label} ({figure.unit or 'code'}) at wirescale {run.wirescale:g}: {error}")
        before, after = cells
        shown = ["not measured" if value is None else number(value, figure.code) for value in cells]
        difference = "" if None in cells else change(before, after, figure.code, figure.relative)
        lines.append(f"| {figure.label} | {figure.origin} | {figure.unit} | {shown[0]} | {shown[1]} | {difference} |")
    return "\n".join(lines) + "\n", missing


def document(corner, command, nominal_folder, doubled_folder, figures=FIGURES):
    """The page and the figures that it lacks. A run folder that is missing or garbled raises instead."""
    nominal = Run(nominal_folder, corner, 1.0, [figure.nominal for figure in figures])
    doubled = Run(doubled_folder, corner, DOUBLED, [figure.doubled for figure in figures])
    body, missing = table(figures, nominal, doubled)
    text = (
        f"Generated by kalvex/wireload.py under `{command}` from the `signoff sim` runs in {nominal_folder}"
        f" (wirescale 1) and {doubled_folder} (wirescale {DOUBLED:g}). Do not edit.\n\n"
        f"# Doubled wire loads at {corner}\n\n"
        "Every estimated wire capacitance of the cells and benches scales with `wirescale`. The lane, budget,"
        " dfe and gainstage benches ran at 1, and the dfe and gainstage benches and the wireload bench (the lane"
        f" and budget benches) at {DOUBLED:g}. The codes are those that the logic trained on the model of each"
        " run, and the transistor lane ran with them. A change is the figure at 2 less the figure at 1, and for"
        " a margin, time, rate or energy also in percent of the figure at 1.\n\n"
        + body
    )
    if missing:
        text += "\n## Not measured\n\n" + "".join(f"- {line}\n" for line in missing)
    return text, missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--nominal", required=True, help="signoff sim run folder at wirescale 1")
    parser.add_argument("--doubled", required=True, help="signoff sim run folder at wirescale 2")
    parser.add_argument("--command", required=True, help="command that made the runs, for the first line")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, missing = document(args.corner, args.command, args.nominal, args.doubled)
    except (WireloadError, OSError) as error:
        print(f"wireload table failed: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)

    # the page records what is missing, and the target still fails
    for line in missing:
        print(f"not measured: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    raise SystemExit(main())
