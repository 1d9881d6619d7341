import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402
from kalvex import corners, measure, ngspice  # noqa: E402
from kalvex import slicer as search  # noqa: E402

CODES = 63
FLIP_CODES = (-63, -48, -32, -16, 0, 16, 32, 48, 63)
NOMINAL_STEP = 3e-3


def reference(bench, codes):
    """refp - refn at the operating point of every signed threshold code."""
    differences = {}
    for code in codes:
        bench.codes(threshold_code=code)
        text = bench.session.send(["op", "let difference = v(refp) - v(refn)", "print difference", "destroy all"])
        differences[code] = search.values(text, ("difference",))["difference"]
    return differences


def referred(differences, flips):
    """Threshold at the slicer input of every code.

    The reference pair and the input pair share the tail, so refp - refn
    reaches the input through their gain ratio, which falls as the reference
    pair steers. The flips measured at a few codes give that map, and a
    monotone cubic through them carries every code's reference across.
    """
    known = sorted(flips)
    if len(known) < 3:
        raise measure.MeasurementError("the map needs flips at three codes or more")
    missing = [code for code in known if code not in differences]
    if missing:
        raise measure.MeasurementError(f"no reference difference at codes {missing}")
    x = np.array([differences[code] for code in known])
    y = np.array([flips[code] for code in known])
    if not (np.all(np.diff(x) > 0) and np.all(np.diff(y) > 0)):
        raise measure.MeasurementError("reference or flip does not rise with the code")
    curve = PchipInterpolator(x, y)
    codes = sorted(differences)
    return {code: float(curve(differences[code])) for code in codes}


def steps(thresholds, codes=CODES):
    """Mean step and worst DNL of each sign, from code 0 outward."""
    figures = {}
    for sign in (1, -1):
        try:
            ladder = np.array([thresholds[sign * code] for code in range(codes + 1)])
        except KeyError as missing:
            raise measure.MeasurementError(f"no threshold at code {missing}") from None
        increments = sign * np.diff(ladder)
        step = float(sign * (ladder[-1] - ladder[0]) / codes)
        if not step > 0:
            raise measure.MeasurementError(f"threshold of sign {sign} does not grow with the code")
        figures[sign] = (step, float(np.max(np.abs(increments / step - 1))))
    return figures


def farthest(values, centre):
    """The value farthest from a centre, whatever the order."""
    values = list(values)
    if not values:
        raise measure.MeasurementError("no value to choose from")
    return max(values, key=lambda value: abs(value - centre))


def run(corner):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "slicer" / "threshold" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corners.vdd(corner)
    base, _ = slicer.library(corner)
    common, resistance = search.source(base, folder / "source")
    text = search.deck("error slicer threshold", base, "strongarm", "slicer_ref", common, resistance, data=False)

    with search.Session(text, folder / "slicer") as session:
        bench = search.Slicer(session, vdd)
        differences = reference(bench, range(-CODES, CODES + 1))
        flips = {}
        spread = 0.0
        for code in FLIP_CODES:
            bench.codes(threshold_code=code)
            after_zero, after_one = slicer.decision_points(bench, differences[code], spread)
            spread = after_one - after_zero
            flips[code] = (after_zero + after_one) / 2

    thresholds = referred(differences, flips)
    figures = steps(thresholds)
    step = farthest([figures[1][0], figures[-1][0]], NOMINAL_STEP)
    dnl = max(figures[1][1], figures[-1][1])

    print("code  reference_mV  flip_mV")
    for code in FLIP_CODES:
        print(f"{code:4d}  {1e3 * differences[code]:12.3f}  {1e3 * flips[code]:8.3f}")
    print(f"step_mv = {1e3 * step:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"step_positive_mv = {1e3 * figures[1][0]:.4f}")
    print(f"step_negative_mv = {1e3 * figures[-1][0]:.4f}")
    print(f"reference_step_mv = {1e3 * (differences[CODES] - differences[-CODES]) / (2 * CODES):.4f}")
    print(f"pair_ratio = {(flips[16] - flips[-16]) / (differences[16] - differences[-16]):.4f}")
    print(f"decisions = {bench.evaluations}")
    print(f"repeated_runs = {bench.retries}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    try:
        status = run(args.corner)
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"threshold bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
