import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from logic_runner import rtl_sources  # noqa: E402

FINISHED = "reset test finished"
FIGURES = ("unknown_outputs", "wrong_reset_values", "ckword_start_errors", "release_order_errors")


def figures(log):
    """Each figure that the testbench printed, or ValueError if one is missing or garbled."""
    if FINISHED not in log:
        raise ValueError("the reset testbench did not finish")
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} =.*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"the reset testbench printed {len(lines)} {name} lines, not one")
        value = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if value is None:
            raise ValueError(f"the reset testbench printed '{lines[0]}', not a count")
        found[name] = int(value.group(1))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on the PATH")

    image = folder / "reset.vvp"
    sources = [str(path) for path in rtl_sources()] + [str(TESTBENCH)]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode:
        sys.exit(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    try:
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        sys.exit("the reset simulation ran past 300 s")
    (folder / "reset.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode:
        sys.exit(f"vvp exited with {simulation.returncode}, see {folder / 'reset.log'}")
    try:
        counts = figures(simulation.stdout)
    except ValueError as error:
        sys.exit(f"{error}, see {folder / 'reset.log'}")
    for line in simulation.stdout.splitlines():
        if line.startswith("reset_tb: "):
            print(line)
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()
