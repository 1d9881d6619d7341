import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import corners, measure, ngspice  # noqa: E402
from kalvex.slicer import NEAR, TRIM_LIMIT, Session, Slicer, deck, flip, source  # noqa: E402

SEEDS = tuple(range(1, 21))
SIGMA_ONE_FIN = 15e-3
SESSIONS = 2

# decision points that bound a trim step, so a step reads to 40 uV in 2 mV
STEP_TOLERANCE = 20e-6


def statements(netlist, cell):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.rstrip()
        head = line.lower().split()
        if not inside:
            if len(head) >= 2 and head[0] == ".subckt" and head[1] == cell:
                inside = True
                lines.append(line)
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif head and head[0].startswith(".ends"):
            lines.append(line)
            return lines
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    raise measure.MeasurementError(f"netlist holds no complete subcircuit {cell}")


def devices(lines):
    """Name and total fin count of every transistor of a subcircuit."""
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].upper() not in "MN":
            continue
        fins = re.search(r"\bnfin=([0-9.]+)", line, re.IGNORECASE)
        multiplier = re.search(r"\bm=([0-9.]+)", line, re.IGNORECASE)
        if not fins:
            raise measure.MeasurementError(f"device {words[0]} has no nfin")
        count = float(fins.group(1)) * (float(multiplier.group(1)) if multiplier else 1.0)
        if count <= 0:
            raise measure.MeasurementError(f"device {words[0]} has {count} fins")
        found.append((words[0], count))
    if not found:
        raise measure.MeasurementError(f"subcircuit {lines[0].split()[1]} holds no transistor")
    return found


def shifts(fins, seed):
    """Threshold shifts of one sample, 15 mV for one fin over the root of the fin count."""
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.standard_normal(len(fins)) * SIGMA_ONE_FIN / np.sqrt(np.asarray(fins, dtype=float))


def mismatched(lines, name, draws):
    """A renamed copy of a subcircuit with one delvtrand on every transistor."""
    count = sum(1 for line in lines[1:-1] if line.split()[0][0].upper() in "MN")
    if count != len(draws):
        raise measure.MeasurementError(f"{len(draws)} draws for {count} devices")
    words = lines[0].split()
    text = [" ".join([words[0], name] + words[2:])]
    index = 0
    for line in lines[1:-1]:
        if line.split()[0][0].upper() in "MN":
            line = f"{line} delvtrand={draws[index]:.6e}"
            index += 1
        text.append(line)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def library(corner):
    """Header and cells from signoff, or the hand-run equivalents."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        text = f".include {header}\n.include {netlist}\n.param wirescale=1\n"
        cells = Path(netlist).read_text()
    else:
        text = corners.header(corner)
        cells = ""
        for cell in ("strongarm", "slicer_ref", "slicer_trim", "rx_bias", "summer"):
            path = ROOT / "build" / "xschem" / f"{cell}.spice"
            text += f".include {path}\n"
            cells += path.read_text()
    return text, cells


def trim_search(decides_one, limit=TRIM_LIMIT):
    """Bracketing codes of the flip at zero input, by binary search as the calibration does.

    decides_one(code) is true when the slicer decides one at zero input, which
    means its decision point lies below zero and a higher code is wanted.
    Codes beyond the range come back as None.
    """
    low, high = -limit - 1, limit + 1
    while high - low > 1:
        middle = (low + high) // 2
        if decides_one(middle):
            low = middle
        else:
            high = middle
    return (low if low >= -limit else None), (high if high <= limit else None)


def nearest(flips, window):
    """Code whose decision point lies nearest zero, the lower code on a tie.

    Each code maps to its flip after a one. The flip after a zero lies the
    window below it, and with zero input between the two the slicer
    alternates, which the calibration reads as 50% ones, so the code whose
    window is centred nearest zero is kept.
    """
    if not flips:
        raise measure.MeasurementError("no residual to choose from")
    return min(sorted(flips), key=lambda code: abs(flips[code] - window / 2))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise measure.MeasurementError("no value to take the worst of")
    return max(values, key=abs)


def summary(samples):
    """Figures of a mismatch run.

    A sample's offset is the middle of its two decision points at trim zero.
    Its residual is the decision point farther from zero at the chosen code.
    """
    if not samples:
        raise measure.MeasurementError("no sample to summarize")
    offsets = np.array([sum(sample["before"]) / 2 for sample in samples], dtype=float)
    residuals = np.array([worst(sample["after"]) for sample in samples], dtype=float)
    hysteresis = np.array([sample["before"][1] - sample["before"][0] for sample in samples], dtype=float)
    if not all(np.all(np.isfinite(array)) for array in (offsets, residuals, hysteresis)):
        raise measure.MeasurementError("a sample holds a figure that is not finite")
    return {
        "samples": len(samples),
        "offset_before_trim_mv": 1e3 * float(np.max(np.abs(offsets))),
        "offset_sigma_mv": 1e3 * float(np.std(offsets, ddof=1)) if len(samples) > 1 else 0.0,
        "residual_offset_mv": 1e3 * float(np.max(np.abs(residuals))),
        "out_of_range": int(sum(1 for sample in samples if sample["out_of_range"])),
        "hysteresis_mv": 1e3 * float(worst(hysteresis)),
    }


def measure_sample(seed, base, cells, common, resistance, folder, vdd):
    try:
        return sample_figures(seed, base, cells, common, resistance, folder, vdd)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"seed {seed}: {error}") from None


def decision_points(slicer, guess, spread):
    """Flips after a zero and after a one, in the state order that saves a reset."""
    points = {}
    first = 1 if slicer.state == 1 else 0
    slicer.previous(first)
    points[first] = flip(slicer, guess=guess + (spread / 2 if first else -spread / 2))
    slicer.previous(1 - first)
    points[1 - first] = flip(slicer, guess=points[first] + (-spread if first else spread), around=NEAR)
    return points[0], points[1]


def sample_figures(seed, base, cells, common, resistance, folder, vdd):
    strongarm = statements(cells, "strongarm")
    reference = statements(cells, "slicer_trim")
    names = devices(strongarm) + devices(reference)
    draws = shifts([fins for _, fins in names], seed)
    split = len(devices(strongarm))
    text = base + mismatched(strongarm, "strongarm_sample", draws[:split])
    text += mismatched(reference, "slicer_trim_sample", draws[split:])
    with Session(deck(f"slicer seed {seed}", text, "strongarm_sample", "slicer_trim_sample", common, resistance),
                 folder) as session:
        slicer = Slicer(session, vdd)
        before = decision_points(slicer, 0.0, 0.0)
        spread = before[1] - before[0]

        # search after a one, so a code counts as low only when the slicer never leaves one
        slicer.previous(1)

        def decides_one(code):
            slicer.codes(trim_code=code)
            return slicer(0.0)[1] > 0

        low, high = trim_search(decides_one)
        flips = {}
        for code, guess in ((high, 0.5e-3), (low, -0.5e-3)):
            if code is not None:
                slicer.codes(trim_code=code)
                flips[code] = flip(slicer, guess=guess + spread / 2, tolerance=STEP_TOLERANCE)
        chosen = nearest(flips, spread)
        step = flips[high] - flips[low] if low is not None and high is not None else float("nan")

        # the neighbour on the far side of the chosen code, after a one like the others
        other = chosen + 1 if chosen == high else chosen - 1
        if abs(other) <= TRIM_LIMIT and math.isfinite(step):
            slicer.codes(trim_code=other)
            flips[other] = flip(slicer, guess=flips[chosen] + (other - chosen) * step, around=NEAR,
                                tolerance=STEP_TOLERANCE)
        slicer.codes(trim_code=chosen)
        slicer.previous(0)
        after = (flip(slicer, guess=flips[chosen] - spread, around=NEAR), flips[chosen])
        return {"seed": seed, "before": before, "code": chosen, "after": after,
                "out_of_range": low is None or high is None, "step": step,
                "neighbours": neighbour_steps(flips, chosen),
                "evaluations": slicer.evaluations, "retries": slicer.retries, "devices": len(names)}


def neighbour_steps(flips, chosen):
    """Steps in the decision point from the chosen code to each neighbour that was measured."""
    return [abs(flips[code] - flips[chosen]) for code in (chosen - 1, chosen + 1) if code in flips]


def nominal_step(base, cells, common, resistance, folder, vdd):
    """Mean trim step of the cells without mismatch, from the decision points at both full-scale codes."""
    strongarm = statements(cells, "strongarm")
    reference = statements(cells, "slicer_trim")
    text = base + mismatched(strongarm, "strongarm_sample", [0.0] * len(devices(strongarm)))
    text += mismatched(reference, "slicer_trim_sample", [0.0] * len(devices(reference)))
    with Session(deck("slicer without mismatch", text, "strongarm_sample", "slicer_trim_sample", common, resistance),
                 folder) as session:
        slicer = Slicer(session, vdd)
        slicer.previous(1)
        points = {}
        for code in (TRIM_LIMIT, -TRIM_LIMIT):
            slicer.codes(trim_code=code)
            points[code] = flip(slicer, guess=code * 2.0e-3, tolerance=STEP_TOLERANCE)
        return (points[TRIM_LIMIT] - points[-TRIM_LIMIT]) / (2 * TRIM_LIMIT), slicer.evaluations


def largest_step(samples, nominal):
    """Largest step from a trimmed code to a neighbour over the run, and its ratio to the nominal step."""
    steps = [step for sample in samples for step in sample["neighbours"]]
    if not steps:
        raise measure.MeasurementError("no trim step around a trimmed code was measured")
    if not nominal > 0:
        raise measure.MeasurementError(f"nominal trim step of {1e3 * nominal:.3f} mV does not rise with the code")
    return max(steps), max(steps) / nominal


def run(corner, seeds=SEEDS):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "slicer" / "bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corners.vdd(corner)
    base, cells = library(corner)
    common, resistance = source(base, folder / "source")

    with ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        nominal_job = pool.submit(nominal_step, base, cells, common, resistance, folder / "nominal", vdd)
        jobs = [pool.submit(measure_sample, seed, base, cells, common, resistance, folder / f"seed{seed}", vdd)
                for seed in seeds]
        try:
            samples = [job.result() for job in jobs]
            nominal, nominal_evaluations = nominal_job.result()
        except Exception:
            for job in jobs + [nominal_job]:
                job.cancel()
            raise

    figures = summary(samples)
    largest, ratio = largest_step(samples, nominal)
    steps = [sample["step"] for sample in samples if math.isfinite(sample["step"])]
    print(f"summer output {1e3 * common:.1f} mV common mode, {resistance:.1f} ohm a side")
    print(f"{samples[0]['devices']} devices drawn a sample, {SIGMA_ONE_FIN * 1e3:.0f} mV for one fin")
    print("seed  offset_mV  window_mV  code  after_zero_mV  after_one_mV  steps_mV       runs")
    for sample in samples:
        flag = "  out of range" if sample["out_of_range"] else ""
        before, after = sample["before"], sample["after"]
        neighbours = " ".join(f"{1e3 * step:6.3f}" for step in sample["neighbours"])
        print(f"{sample['seed']:4d}  {1e3 * sum(before) / 2:9.3f}  {1e3 * (before[1] - before[0]):9.3f}"
              f"  {sample['code']:4d}  {1e3 * after[0]:13.3f}  {1e3 * after[1]:12.3f}  {neighbours:13s}"
              f"  {sample['evaluations']:4d}{flag}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if steps:
        print(f"trim_step_mean_mv = {1e3 * float(np.mean(steps)):.4f}")
        print(f"trim_step_min_mv = {1e3 * float(np.min(steps)):.4f}")
        print(f"trim_step_max_mv = {1e3 * float(np.max(steps)):.4f}")
    print(f"trim_step_nominal_mv = {1e3 * nominal:.4f}")
    print(f"trim_step_largest_mv = {1e3 * largest:.4f}")
    print(f"trim_step_ratio = {ratio:.4f}")
    print(f"summer_common_mode_mv = {1e3 * common:.2f}")
    print(f"decisions = {sum(sample['evaluations'] for sample in samples) + nominal_evaluations}")
    print(f"repeated_runs = {sum(sample['retries'] for sample in samples)}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    return 0


def seed_range(text):
    first, _, last = text.partition("-")
    seeds = tuple(range(int(first), int(last or first) + 1))
    if not seeds:
        raise argparse.ArgumentTypeError(f"no seed in {text}")
    return seeds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=seed_range, default=SEEDS,
                        help="first and last seed, as 21-40, for a run beside the bench's own seeds")
    args = parser.parse_args()
    try:
        status = run(args.corner, args.seeds)
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
