import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import cocotb_tools.runner
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = ["kalvex_pkg.sv", "clock_gate.sv", "deser.sv", "regs.sv", "sequencer.sv", "offset_cal.sv", "lms.sv",
           "margin_scan.sv", "prbs.sv", "kalvex_logic.sv"]
HARNESS = HERE / "logic_harness.sv"
SEED = 20261219

# the runner hands its own sys.path to the simulator as PYTHONPATH
for path in (str(ROOT), str(HERE)):
    if path not in sys.path:
        sys.path.insert(0, path)

# two build jobs at most, because the machine is shared
cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 2


def rtl_sources():
    return [ROOT / "rtl" / name for name in SOURCES]


def case_names(module="lane_cases"):
    text = (HERE / f"{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", text, re.MULTILINE)


def run(folder, module="lane_cases", testcase=None, extra_sources=()):
    """Build the harness in Verilator, run the cases and return the counts of cases and failures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("verilator")
    runner.build(
        sources=rtl_sources() + [HARNESS, *extra_sources],
        hdl_toplevel="logic_harness",
        build_dir=folder / "sim",
        timescale=("1ps", "1ps"),
        build_args=["-O2"],
        log_file=folder / "build.log",
    )
    runner.test(
        hdl_toplevel="logic_harness",
        test_module=module,
        test_dir=folder,
        testcase=testcase,
        seed=SEED,
        results_xml=str(results),
        log_file=folder / "sim.log",
    )
    return get_results(results)


def outcomes(folder):
    """Whether each case of the last run passed, by name, from its results file."""
    results = Path(folder) / "results.xml"
    tree = ElementTree.parse(results)
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name or name in found:
            raise ValueError(f"{results} names a case twice or not at all")
        found[name] = case.find("failure") is None and case.find("error") is None
    return found


if __name__ == "__main__":
    names = sys.argv[1:] or None
    cases, failures = run(ROOT / "build" / "logic" / "hand", testcase=names)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
