import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from kalvex import measure

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("rx_term", "rx_bias", "ctle", "gain_cell", "doc", "summer", "strongarm", "slicer_ref",
         "slicer_trim", "clk_buf", "clk_div", "demux")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
HEADING = re.compile(r"^(#+)\s")
COMMAND = re.compile(r"^cd \S+ && (?:bash -e -o pipefail -c '(.*)'|(.*))$")


class DatasheetError(RuntimeError):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path.read_text()


def configuration(path, root, seen=None):
    """Corners, benches, rows and row sources of a configuration, the rows of its includes first.

    A row of the top file that no include holds is the project's own and is
    marked so. The sources are the table [vars.source], keyed by bench or by
    a whole figure.
    """
    top = seen is None
    seen = set() if top else seen
    path = Path(path)
    if path in seen:
        return [], {}, [], {}
    seen.add(path)
    try:
        data = tomllib.loads(read(path, "the configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    corners, benches, rows, sources = [], {}, [], {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_benches, more_rows, more_sources = configuration(root / name, root, seen)
        corners += more_corners
        benches.update(more_benches)
        rows += more_rows
        sources.update(more_sources)
    corners += [corner["name"] for corner in data.get("corner", [])]
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    rows += [dict(row, own=top and bool(include)) for row in data.get("spec", [])]
    table = data.get("vars", {}).get("source", {})
    if not isinstance(table, dict) or not all(isinstance(value, str) and value.strip() for value in table.values()):
        raise DatasheetError(f"{path}: [vars.source] must map benches and figures to a source's name")
    sources.update(table)
    if top and (not corners or not rows):
        raise DatasheetError(f"{path} and its includes name no corners or no rows")
    return corners, benches, rows, sources


def values(path):
    """Each row's value at each corner, from the run's values.csv."""
    try:
        return measure.run_values(path, columns=("row", "where", "value", "unit"))
    except measure.MeasurementError as error:
        raise DatasheetError(f"the run's values.csv: {error}") from None


def markdown_table(lines):
    """Header and rows of a markdown table given as its lines."""
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise DatasheetError("a table has no separator line under its header")
    return cells[0], cells[2:]


def tables(text):
    """Every markdown table in a text, as its lines."""
    found, current = [], []
    for line in text.splitlines() + [""]:
        if line.lstrip().startswith("|"):
            current.append(line.strip())
        elif current:
            found.append(current)
            current = []
    return found


def statuses(path):
    """Each row's status from the run's table.md, by the row's description."""
    found = tables(read(path, "the run's table.md"))
    if not found:
        raise DatasheetError(f"{path} holds no table")
    header, rows = markdown_table(found[0])
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path} has no Row or Status column")
    row, status = header.index("Row"), header.index("Status")
    if any(len(cells) != len(header) for cells in rows):
        raise DatasheetError(f"{path} has a row whose cells don't match its header")
    return {cells[row]: cells[status] for cells in rows}


def table_under(text, heading, source):
    """Lines of the first table under a heading, before the next heading of its level or above."""
    lines = text.splitlines()
    if heading not in lines:
        raise DatasheetError(f"{source} has no heading {heading!r}")
    level = len(HEADING.match(heading).group(1))
    section = []
    for line in lines[lines.index(heading) + 1:]:
        match = HEADING.match(line)
        if match and len(match.group(1)) <= level:
            break
        section.append(line)
    found = tables("\n".join(section))
    if not found:
        raise DatasheetError(f"{source} has no table under {heading!r}")
    markdown_table(found[0])
    return found[0]


def printed(path, names):
    """Figures that a bench printed as `name = number`, every one of them required."""
    figures = {}
    for line in read(path, "a bench's command.log").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} printed no {', '.join(missing)}")
    return figures


def bench_commands(spec_folder, benches):
    """Command of each bench that ran, and the corners that it ran at."""
    commands = {}
    for name in benches:
        folder = spec_folder / name
        if not folder.is_dir():
            continue
        for corner in sorted(path.name for path in folder.iterdir() if path.is_dir()):
            logs = sorted((folder / corner).glob("*.log.cmd"))
            if not logs:
                raise DatasheetError(f"{folder / corner} holds no command line")
            line = logs[0].read_text().strip()
            match = COMMAND.match(line)
            command = (match.group(1) or match.group(2)) if match else line
            if "ngspice" in command and "deck" in benches[name]:
                command = f"ngspice -b {benches[name]['deck']}"
            entry = commands.setdefault(name, {"command": command, "corners": []})
            entry["corners"].append(corner)
    return commands


def pending(path):
    rows = []
    for line in read(path, "the pending list").splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}: {parts[0]} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def commit(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"the commit of {root} can't be read: {error}") from None
    return head + (", with uncommitted changes" if changes else "")


def checkout(root):
    """How the run's tree stood against its commit: a clean clone, a clean checkout, or changed."""
    try:
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True,
                                text=True, check=True).stdout.strip()
        remotes = subprocess.run(["git", "-C", str(root), "remote"], capture_output=True, text=True,
                                 check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"the checkout of {root} can't be read: {error}") from None
    if status:
        return "changed against its commit (git status lists files)"
    return "a clean clone, no file changed or added" if remotes else "a clean checkout, no file changed or added"


def check_inputs(report, root):
    """The files that the report hashed must be those of the tree, or the commit would be misnamed."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"files changed since the run: {', '.join(changed)}")


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"≥ {number(row['min'])} and ≤ {number(row['max'])}{unit}"
    if "min" in row:
        return f"≥ {number(row['min'])}{unit}"
    if "max" in row:
        return f"≤ {number(row['max'])}{unit}"
    return "printed"


def source(row, sources):
    """Where a row's figure comes from: its own entry in the sources, else its bench's."""
    figure = row["figure"]
    bench = figure.split(".")[0]
    for key in (figure, bench):
        if key in sources:
            return sources[key]
    raise DatasheetError(f"{row['name']} has no source: [vars.source] names neither {figure} nor {bench}")


def escape(text):
    return text.replace("|", "\\|")


def results(rows, corners, report, measured, status_of, sources):
    """One line of the results table for every row, at every corner that the row holds at."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["| Row | Limit | From | " + " | ".join(corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        name = row["name"]
        if row["about"] not in status_of:
            raise DatasheetError(f"{name} is not in the run's table.md")
        if name not in items and not row.get("stretch"):
            raise DatasheetError(f"{name} is not among the report's items")
        status = re.sub(r" on the [a-z ]+?(?= \(|$)", "", status_of[row["about"]])
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = []
        for corner in corners:
            holds = corner in row.get("corners", corners)
            if holds and (name, corner) not in measured and not status.startswith("not measured"):
                raise DatasheetError(f"{name} at {corner} is missing from the report")
            cells.append(number(measured[(name, corner)]) + unit if holds and (name, corner) in measured else "")
        if f"spec.{name}" not in report["figures"] and not status.startswith("not measured"):
            raise DatasheetError(f"{name} is missing from the report's figures")
        if items.get(name, {}).get("pending"):
            status += ", pending"
        about = row["about"] + (" (own row)" if row["own"] else "")
        lines.append(f"| {escape(about)} | {limit(row)} | {source(row, sources)} | " + " | ".join(cells)
                     + f" | {status} |")
    return lines


def block_energy(figures):
    lines = ["| Cell | Current (mA) | Energy (pJ/bit) | Share of the lane's energy |",
             "|---|---|---|---|"]
    total = figures["energy_pj_per_bit"]
    for cell in CELLS:
        energy = figures[f"energy_{cell}_pj_per_bit"]
        lines.append(f"| `{cell}` | {number(figures[f'current_{cell}_ma'])} | {number(energy)} | "
                     f"{100 * energy / total:.1f} % |")
    current = sum(figures[f"current_{cell}_ma"] for cell in CELLS)
    lines.append(f"| lane | {number(current)} | {number(total)} | 100 % |")
    return lines


def datasheet(root, run, config, readme, wireload, pending_path):
    report = json.loads(read(run / "report.json", "the run's report.json"))
    for key in ("verdict", "figures", "checks", "version"):
        if key not in report:
            raise DatasheetError(f"the run's report.json has no {key}")
    check_inputs(report, root)
    corners, benches, rows, sources = configuration(config, root)
    measured = values(run / "spec" / "values.csv")
    status_of = statuses(run / "spec" / "table.md")
    split_names = ["energy_pj_per_bit", "energy_split_error_pct"]
    split_names += [f"current_{cell}_ma" for cell in CELLS] + [f"energy_{cell}_pj_per_bit" for cell in CELLS]
    lane = printed(run / "spec" / "lane" / "tt" / "command.log", split_names)
    if lane["energy_split_error_pct"] > 1:
        raise DatasheetError(f"the cells' energies miss the lane's by {lane['energy_split_error_pct']} %")
    wire = tables(read(wireload, "doc/wireload.md, written by make wireload,"))
    if not wire:
        raise DatasheetError(f"{wireload} holds no table")
    readme_text = read(readme, "the README")
    ports = table_under(readme_text, "## Logic", "the README")
    registers = table_under(readme_text, "### Registers", "the README")
    commands = bench_commands(run / "spec", benches)
    binding = [row for row in rows if not row.get("stretch")]
    met = sum(1 for row in binding if status_of.get(row["about"], "").startswith("met"))
    name = report.get("name", "kalvex")

    text = ["<!-- written by make datasheet (python -m kalvex.datasheet) from one signoff run; "
            "edit the generator, not this file -->", "", "# Kalvex datasheet", ""]
    text += [
        "Kalvex is a 12.5 Gb/s half-rate NRZ receiver lane on the ASAP7 predictive kit, pre-layout at "
        "transistor level. The results and the supply currents below come from one whole sign-off run, "
        "named under Run. Schematic figures are ngspice on the schematics with estimated wire loads. Model "
        "figures are the numpy model on block simulations of the same corner, estimates that assume the "
        "specification's 1.5 mV rms noise at the slicer and 1 ps rms random jitter, except the rows that name "
        "the simulated noise and jitter, which take the larger of each corner's simulated figure and the "
        "specification's. Logic figures are the RTL in Verilator or "
        "Icarus. The lane counts errors over the bits that it compares, and ngspice's devices are noiseless "
        "in transient, so no low error rate is proven.", ""]

    text += ["## Run", "", "| Item | Value |", "|---|---|",
             f"| Command | `signoff run signoff/{name}.toml` |",
             f"| signoff | {report['version']} |",
             f"| Commit | {commit(root)} |",
             f"| Tree | {checkout(root)} |",
             f"| Verdict | SIGNOFF {report['verdict']} |",
             f"| Rows met | {met} of {len(binding)}, and {len(rows) - len(binding)} stretch rows |", ""]
    text += ["| Bench | Corners | Command |", "|---|---|---|"]
    for bench, entry in commands.items():
        text.append(f"| `{bench}` | {', '.join(entry['corners'])} | `{escape(entry['command'])}` |")
    text.append("")

    text += ["## Results", ""]
    text += results(rows, corners, report, measured, status_of, sources)
    text.append("")

    text += ["## Supply current by block", "",
             "Every leaf cell instance in the transistor lane draws its supply through its own 0 V source, and "
             "each current is averaged over the compared bits of the lane at tt. A cell is charged with the "
             "current at its own supply pin, so the current of the offset loop's subtracting pair, whose "
             "drains sum into the CTLE load, is counted with `ctle`. Instances of one cell are summed. The "
             f"cells' energies differ from the lane's by {number(lane['energy_split_error_pct'])} %.", ""]
    text += block_energy(lane)
    text.append("")

    text += ["## Wire loads", "",
             "The lane and the model's budget are run again by `make wireload` with every wire load doubled. "
             "The table is that of doc/wireload.md.", ""]
    text += wire[0] + [""]

    text += ["## Ports", ""] + ports + [""]
    text += ["## Registers", ""] + registers + [""]

    text += ["## Pending", "", "Every item that is not met or not built stands on the pending list "
             "with its reason, as it is at the time of writing.", "",
             "| Item | Reason |", "|---|---|"]
    text += [f"| `{key}` | {escape(reason)} |" for key, reason in pending(pending_path)]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--run", type=Path)
    parser.add_argument("--config", type=Path)
    parser.add_argument("--wireload", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    root = args.root.resolve()
    run = args.run or root / "build" / "signoff" / "kalvex"
    config = args.config or root / "signoff" / "kalvex.toml"
    wireload = args.wireload or root / "doc" / "wireload.md"
    out = args.out or root / "doc" / "datasheet.md"
    try:
        text = datasheet(root, run, config, root / "README.md", wireload, root / "signoff" / "pending")
    except (DatasheetError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        raise SystemExit(1)
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
