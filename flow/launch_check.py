import math
import os
import re
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
TABLE = FLOW / "demux_launch.txt"
BUSES = ("dout", "eout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name):
    """The one 'name = number' line of a deck's log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {name}, expected 1")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"{name} = {found[0]} is not a number")
    return float(found[0])


def measured(log):
    """{bus: (earliest, latest)} launch after the fall of ckdiv, in ps, from the demux deck's log."""
    window = {}
    for bus in BUSES:
        edges = figure(log, f"{bus}_launch_edges")
        early = figure(log, f"{bus}_launch_min_ps")
        late = figure(log, f"{bus}_launch_max_ps")
        if edges < 1:
            raise ValueError(f"no {bus} bit changed in the timed words")
        if early > late:
            raise ValueError(f"{bus} launch minimum {early} lies above its maximum {late}")
        window[bus] = (early, late)
    return window


def table_rows(text):
    """{corner: {bus: (min, max)}} of the committed table."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 1 + 2 * len(BUSES):
            raise ValueError(f"table row with {len(words)} fields: {line}")
        if words[0] in rows:
            raise ValueError(f"corner {words[0]} listed twice")
        values = []
        for word in words[1:]:
            if not re.fullmatch(NUMBER, word):
                raise ValueError(f"table value '{word}' is not a number")
            values.append(float(word))
        row = {bus: (values[2 * index], values[2 * index + 1]) for index, bus in enumerate(BUSES)}
        if any(early > late for early, late in row.values()):
            raise ValueError(f"corner {words[0]} has a minimum above its maximum")
        rows[words[0]] = row
    return rows


def outside(row, window):
    """How far, in ps, the measured launch lies outside the table's window; 0 inside it."""
    distance = 0.0
    for bus in BUSES:
        distance = max(distance, row[bus][0] - window[bus][0], window[bus][1] - row[bus][1])
    return distance


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        sys.exit("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    try:
        window = measured((Path(folder) / "run.log").read_text())
        rows = table_rows(TABLE.read_text())
        if corner not in rows:
            raise ValueError(f"the demux table has no row for corner {corner}")
        distance = outside(rows[corner], window)
    except (OSError, ValueError) as error:
        sys.exit(str(error))
    print(f"launch_outside_table_ps = {distance:g}")


if __name__ == "__main__":
    main()
