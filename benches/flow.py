import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(FLOW))

from launch_check import figure, table_rows  # noqa: E402

SCRIPT = FLOW / "run.sh"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "kalvex.sdc"
RESULTS = Path("results/asap7/kalvex/base")
SYNTHESIS_NETLIST = "1_2_yosys.v"
LOGS = Path("logs/asap7/kalvex/base")
DESIGN = "kalvex_logic"

# flow corner: Liberty list in the flow's configuration, demux corner of its input delays
CORNERS = {"slow": ("SLOW_LIB_FILES", "ss"), "fast": ("FAST_LIB_FILES", "ff")}
BUSES = ("dout", "eout")
BUS_WIDTH = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def finite(text, what):
    """A float from text, or ValueError for anything that is not a finite number."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{what}: '{text}' is not finite")
    return value


def route_violations(metrics):
    """Violations left by detailed routing, from the route step's metrics JSON."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"route metrics have no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"route metrics give {key} = {value!r}")
    return value


def worst_slack(log, side):
    """The single 'worst slack max|min' figure of an OpenSTA log."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of worst {side} slack, expected 1")
    return finite(found[0], f"worst {side} slack")


def units(log):
    """Time and capacitance units of report_units; the SDC and the figures are in ps and fF."""
    found = dict(re.findall(r"^\s*(time|capacitance)\s+(\S+)\s*$", log, re.MULTILINE))
    if found.get("time") != "1ps" or found.get("capacitance") != "1fF":
        raise ValueError(f"units are {found or 'not reported'}, expected 1ps and 1fF")


def clock_periods(log):
    """Periods by clock name from report_clock_properties."""
    lines = log.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"^Clock\s+Period\s+Waveform\s*$", line)]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} clock tables, expected 1")
    start = heads[0] + 1
    if start >= len(lines) or not re.fullmatch(r"-+", lines[start].strip()):
        raise ValueError("the clock table has no rule under its heading")
    periods = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(\s+\(generated\))?\s*", line)
        if not match:
            break
        name = match.group(1)
        if name in periods:
            raise ValueError(f"clock {name} listed twice")
        periods[name] = finite(match.group(2), f"period of {name}")
    if not periods:
        raise ValueError("the clock table lists no clock")
    return periods


def sdc_commands(text):
    """Commands of a written SDC, with continued lines joined."""
    return [line.strip() for line in text.replace("\\\n", " ").splitlines() if line.strip() and not line.startswith("#")]


def input_delays(text):
    """{bus: (least -min, greatest -max)} of dout and eout, launched on the fall of ckdiv, from write_sdc."""
    pattern = re.compile(
        rf"set_input_delay ({NUMBER}) -clock \[get_clocks \{{(\S+)\}}\]((?: -\S+)*) "
        r"\[get_ports \{(\w+)(?:\[(\d+)\])?\}\]$")
    delays = {}
    for command in sdc_commands(text):
        if not command.startswith("set_input_delay"):
            continue
        match = pattern.fullmatch(command)
        if not match:
            raise ValueError(f"unread input delay: {command}")
        value, clock, options, bus, bit = match.groups()
        if bus not in BUSES:
            continue
        if bit is None:
            raise ValueError(f"{bus} is set as a whole: {command}")
        options = options.split()
        sides = [side for side in ("-min", "-max") if side in options]
        if clock != "ckdiv" or "-clock_fall" not in options or len(sides) != 1:
            raise ValueError(f"{bus}[{bit}] is not set on the fall of ckdiv with one of -min and -max: {command}")
        key = (bus, int(bit), sides[0][1:])
        if key in delays:
            raise ValueError(f"{bus}[{bit}] has two {sides[0]} delays")
        delays[key] = finite(value, f"{bus}[{bit}] {sides[0]}")

    result = {}
    for bus in BUSES:
        for side in ("min", "max"):
            missing = [bit for bit in range(BUS_WIDTH) if (bus, bit, side) not in delays]
            if missing:
                raise ValueError(f"{bus} bits {missing} have no -{side} input delay")
        early = min(delays[(bus, bit, "min")] for bit in range(BUS_WIDTH))
        late = max(delays[(bus, bit, "max")] for bit in range(BUS_WIDTH))
        result[bus] = (early, late)
    return result


def derate_pct(text):
    """The least on-chip variation derate, in percent, over early and late cell and net delays."""
    derates = {}
    for command in sdc_commands(text):
        if not command.startswith("set_timing_derate"):
            continue
        words = command.split()
        if len(words) < 3:
            raise ValueError(f"unread derate: {command}")
        value = finite(words[-1], "derate")
        flags = words[1:-1]
        unknown = [flag for flag in flags if flag not in
                   ("-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-rise", "-fall", "-data", "-clock")]
        if unknown:
            raise ValueError(f"unread derate options {unknown}: {command}")
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if len(sides) != 1:
            raise ValueError(f"derate with no single -early or -late: {command}")
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]
        if "-cell_check" in flags:
            continue
        for kind in kinds or ["cell_delay", "net_delay"]:
            key = (kind, sides[0])
            derates[key] = min(derates.get(key, value), value) if sides[0] == "late" else max(derates.get(key, value), value)
    percents = []
    for kind in ("cell_delay", "net_delay"):
        late = derates.get((kind, "late"), 1.0)
        early = derates.get((kind, "early"), 1.0)
        percents += [(late - 1.0) * 100.0, (1.0 - early) * 100.0]
    return min(percents)


def library_files(variable, work):
    """The flow's own Liberty list for one corner, from its make variables."""
    run = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                          f"WORK_HOME={work}", f"print-{variable}"], capture_output=True, text=True)
    found = re.findall(rf"^{variable}: (.+)$", run.stdout, re.MULTILINE)
    if run.returncode or len(found) != 1:
        raise RuntimeError(f"make print-{variable} failed:\n{run.stdout}{run.stderr}")
    files = found[0].split()
    missing = [name for name in files if not Path(name).is_file()]
    if not files or missing:
        raise RuntimeError(f"{variable} names no file or missing files {missing}")
    return files


def count(log, name):
    """The one 'name = integer' line of the timing log."""
    value = figure(log, name)
    if value != int(value) or value < 0:
        raise ValueError(f"{name} = {value:g} is not a count")
    return int(value)


def keep_count(figures, kind, found, corner):
    """Both sessions time one routed netlist, so a count must agree between corners."""
    if kind in figures and figures[kind] != found:
        raise ValueError(f"{figures[kind]} {kind} at one corner and {found} at the {corner} corner")
    figures[kind] = found


def path_depth(log):
    """Cells between the start and end points of the setup path with the least slack in the timing log."""
    paths = []
    for match in re.finditer(r"^Startpoint: .*?^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", log, re.MULTILINE | re.DOTALL):
        path = match.group(0)
        if not re.search(r"^Path Type: max\s*$", path, re.MULTILINE):
            continue
        ends = re.findall(r"^(?:Startpoint|Endpoint): (\S+)", path, re.MULTILINE)
        pins = re.findall(r"[v^] (\S+)/\w+ \((\S+)\)\s*$", path, re.MULTILINE)
        if len(ends) != 2 or not pins or "data arrival time" not in path:
            raise ValueError("a setup path without its start, end, cell pins or arrival time")
        cells = [instance for instance in dict.fromkeys(name for name, _ in pins) if instance not in ends]
        paths.append((finite(match.group(1), "path slack"), len(cells)))
    if not paths:
        raise ValueError("no whole setup path in the timing log")
    return min(paths)[1]


def timing_script(libraries, netlist, parasitics, constraints):
    lines = [f"read_liberty {name}" for name in libraries]
    lines += [f"read_verilog {netlist}", f"link_design {DESIGN}"]
    if parasitics:
        lines += [f"read_spef {parasitics}", "set ::clock_tree_built 1"]
    lines += [
        "set sta_recovery_removal_checks_enabled 1",
        f"read_sdc {SDC}",
        "report_units",
        "report_clock_properties",
        f"write_sdc -no_timestamp {constraints}",
        'puts "cells = [llength [get_cells *]]"',
        'puts "flops = [llength [all_registers]]"',
        "report_worst_slack -max -digits 3",
        "report_worst_slack -min -digits 3",
        "report_checks -path_delay max -digits 3",
        "report_checks -path_delay min -digits 3",
        "check_setup -verbose",
    ]
    return "\n".join(lines) + "\n"


def time_corner(name, work, folder, synthesis=False):
    """OpenSTA on the routed netlist with its parasitics, or on the synthesised one with ideal clocks."""
    variable, demux_corner = CORNERS[name]
    results = work / RESULTS
    views = [SYNTHESIS_NETLIST] if synthesis else ["6_final.v", "6_final.spef"]
    for view in views:
        if not (results / view).is_file():
            raise RuntimeError(f"the flow left no {results / view}")
    script = folder / f"sta_{name}.tcl"
    constraints = folder / f"constraints_{name}.sdc"
    parasitics = None if synthesis else results / "6_final.spef"
    netlist = results / views[0]
    script.write_text(timing_script(library_files(variable, work), netlist, parasitics, constraints))
    environment = dict(os.environ, KALVEX_FLOW_DIR=str(FLOW), KALVEX_CORNER=demux_corner)
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                             text=True, env=environment, cwd=folder, timeout=1800)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"OpenSTA at the {name} corner ran past 1800 s") from None
    log = run.stdout + run.stderr
    (folder / f"sta_{name}.log").write_text(log)
    if run.returncode or re.search(r"^Error", log, re.MULTILINE):
        raise RuntimeError(f"OpenSTA failed at the {name} corner, see {folder / f'sta_{name}.log'}")
    if not constraints.is_file():
        raise RuntimeError(f"OpenSTA wrote no {constraints}")
    return log, constraints.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--synthesis", action="store_true",
                        help="stop after synthesis and read the constraints on the synthesised netlist")
    synthesis = parser.parse_args().synthesis

    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "flow" / ("constraints" if synthesis else "bench")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    for tool in ("make", "sta", "openroad", "yosys"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on the PATH")
    if "FLOW_HOME" not in os.environ:
        sys.exit("FLOW_HOME is not set")

    start = time.monotonic()
    targets = ["synth"] if synthesis else []
    with open(folder / "flow.log", "w") as log:
        flow = subprocess.run([str(SCRIPT), str(work), *targets], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    if flow.returncode:
        sys.exit(f"the flow stopped with exit code {flow.returncode}, see {folder / 'flow.log'}")

    try:
        figures = {}
        if not synthesis:
            metrics = (work / LOGS / "5_2_route.json").read_text()
            figures["route_violations"] = route_violations(metrics)
        table = table_rows((FLOW / "demux_launch.txt").read_text())
        periods = {}
        derates = []
        for name in CORNERS:
            log, constraints = time_corner(name, work, folder, synthesis)
            units(log)
            if not synthesis:
                figures[f"setup_slack_{name}_ps"] = worst_slack(log, "max")
                figures[f"hold_slack_{name}_ps"] = worst_slack(log, "min")
                figures[f"path_depth_{name}"] = path_depth(log)
                for kind in ("cells", "flops"):
                    keep_count(figures, kind, count(log, kind), name)
            derates.append(derate_pct(constraints))
            corner_periods = clock_periods(log)
            for clock in ("ckdiv", "ckword"):
                if clock not in corner_periods:
                    raise ValueError(f"no clock {clock} at the {name} corner")
                if clock in periods and periods[clock] != corner_periods[clock]:
                    raise ValueError(f"{clock} has periods {periods[clock]} and {corner_periods[clock]}")
                periods[clock] = corner_periods[clock]
            demux_corner = CORNERS[name][1]
            if demux_corner not in table:
                raise ValueError(f"the demux table has no {demux_corner} row")
            for bus, (early, late) in input_delays(constraints).items():
                # the session must carry its own corner's row, not the window over all
                expected = table[demux_corner][bus]
                if abs(early - expected[0]) > 1e-3 or abs(late - expected[1]) > 1e-3:
                    raise ValueError(f"{bus} at the {name} corner reads {early}, {late} against the table's {expected}")
                figures[f"{bus}_delay_min_{name}_ps"] = early
                figures[f"{bus}_delay_max_{name}_ps"] = late
        figures["derate_pct"] = min(derates)
        figures["ckdiv_period_ps"] = periods["ckdiv"]
        figures["ckword_period_ps"] = periods["ckword"]
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(str(error))

    figures["wall_s"] = round(wall)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
