import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import measure, ngspice, training  # noqa: E402

WIRESCALE = 2.0
PARTS = ("lane", "budget")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")
FAILURES = (ngspice.SimulationError, measure.MeasurementError, training.TrainingError, OSError, ValueError,
            KeyError)


class WireloadError(RuntimeError):
    pass


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def part(name, corner):
    """One bench's run at doubled wire loads, in this process."""
    try:
        return load(name).run(corner, WIRESCALE)
    except FAILURES as error:
        print(f"{name} bench failed at wirescale {WIRESCALE:g}: {error}", file=sys.stderr)
        return 1


def figures(text, source):
    """Prose lines and `name = number` figures of one part's output, every figure finite and printed once."""
    prose, values = [], {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            prose.append(line)
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise WireloadError(f"{source} printed {name} = {value}, not a number") from None
        if not math.isfinite(number):
            raise WireloadError(f"{source} printed {name} = {value}")
        if name in values:
            raise WireloadError(f"{source} printed {name} twice")
        values[name] = value
    if not values:
        raise WireloadError(f"{source} printed no figures")
    return prose, values


def merge(parts):
    """Figures of every part, a name printed by more than one part prefixed with its part's name."""
    counts = {}
    for values in parts.values():
        for name in values:
            counts[name] = counts.get(name, 0) + 1
    merged = {}
    for source, values in parts.items():
        for name, value in values.items():
            merged[f"{source}_{name}" if counts[name] > 1 else name] = value
    if len(merged) != sum(len(values) for values in parts.values()):
        raise WireloadError("a prefixed figure name clashes with another figure")
    return merged


def part_command(name, corner):
    return [sys.executable, str(Path(__file__).resolve()), "--part", name, "--corner", corner]


def run(corner, folder):
    # each part in its own process, so each runs one ngspice at a time and
    # counts only its own CPU seconds
    processes = {}
    for name in PARTS:
        subfolder = folder / name
        subfolder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, SIGNOFF_DIR=str(subfolder))
        with open(subfolder / "part.log", "w") as log:
            processes[name] = subprocess.Popen(
                part_command(name, corner), cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    for process in processes.values():
        process.wait()

    failed = [name for name, process in processes.items() if process.returncode != 0]
    if failed:
        for name in failed:
            print(f"{name} part exited {processes[name].returncode}, see {folder / name / 'part.log'}",
                  file=sys.stderr)
        return 1

    parts, prose = {}, []
    for name in PARTS:
        text = (folder / name / "part.log").read_text()
        lines, parts[name] = figures(text, f"the {name} part")
        prose += lines
    print(f"lane and budget benches at {corner} with every wire load doubled (wirescale {WIRESCALE:g})")
    for line in prose:
        print(line)
    for name, value in merge(parts).items():
        print(f"{name} = {value}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--part", choices=PARTS)
    args = parser.parse_args()
    if args.part:
        raise SystemExit(part(args.part, args.corner))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "wireload" / args.corner))
    try:
        status = run(args.corner, folder)
    except (WireloadError, OSError) as error:
        print(f"wireload bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
