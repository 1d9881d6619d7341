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


def unknown_outputs(log):
    """The count that the testbench printed, or ValueError if it did not finish."""
    if FINISHED not in log:
        raise ValueError("the reset testbench did not finish")
    counts = re.findall(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the reset testbench printed no single unknown_outputs line")
    return int(counts[0])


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
        count = unknown_outputs(simulation.stdout)
    except ValueError as error:
        sys.exit(f"{error}, see {folder / 'reset.log'}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
