import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import blocks, corners, measure, ngspice, training  # noqa: E402

PACKAGE = ROOT / "rtl" / "kalvex_pkg.sv"

# the logic's timer counts words of 16 bits
WORD_BITS = 16


def logic_cal_wait():
    """CAL_WAIT_RESET of the logic, which training must hold as well."""
    found = re.findall(r"localparam\s+int\s+unsigned\s+CAL_WAIT_RESET\s*=\s*(\d+)\s*;", PACKAGE.read_text())
    if len(found) != 1:
        raise ValueError(f"{PACKAGE} holds {len(found)} values of CAL_WAIT_RESET, not one")
    value = int(found[0])
    if value != training.CAL_WAIT_RESET:
        raise ValueError(f"CAL_WAIT_RESET is {value} in the logic and {training.CAL_WAIT_RESET} in training")
    return value


def run(corner, folder):
    vdd = corners.vdd(corner)
    text = blocks.library(corner)
    loop = blocks.offset_loop(text, folder / "offset", vdd)
    cal = blocks.cal_settling(text, folder / "settling", vdd, loop)

    small_signal = 1 / (2 * math.pi * loop["loop_corner"])
    wait = logic_cal_wait() * WORD_BITS * training.RESET_UI
    lines = [
        f"loop_corner_khz = {1e-3 * loop['loop_corner']:.4f}",
        f"small_signal_tau_us = {1e6 * small_signal:.2f}",
        f"cal_jump_mv = {1e3 * (cal['jump'] - loop['front_offset']):.3f}",
        f"cal_step_mv = {1e3 * (loop['cal_offset'] - loop['front_offset']):.4f}",
        f"loop_tau_us = {1e6 * cal['loop_tau']:.2f}",
        f"settling_over_small_signal = {cal['loop_tau'] / small_signal:.3f}",
        f"cal_wait_us = {1e6 * wait:.1f}",
        f"cal_wait_over_loop_tau = {wait / cal['loop_tau']:.3f}",
        f"cpu_seconds = {ngspice.cpu_seconds():.1f}",
    ]
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "cal_settling" / args.corner
    try:
        run(args.corner, folder)
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"cal settling bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
