import math
import os
import re
import selectors
import subprocess
import time
from pathlib import Path

import numpy as np

from kalvex import measure, ngspice

TRIM_LIMIT = 31

# one clock edge from the operating point; the split of the latch nodes is read
# early, while it is still nearly linear in the input, and late, when its sign
# is the decision
CLOCK_START = 10e-12
CLOCK_EDGE = 15e-12
EARLY = 40e-12
LATE = 75e-12
STEP = 2e-12

TOLERANCE = 40e-6
NEAR = 0.1e-3
RANGE = 0.25
EVALUATIONS = 40


class Session:
    """One ngspice process in pipe mode, kept for every run of one deck."""

    def __init__(self, deck, folder, timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        ngspice.spiceinit(self.folder)
        (self.folder / "run.sp").write_text(deck)
        self.timeout = timeout
        self.count = 0
        self.pending = ""
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.send([])

    def send(self, lines):
        self.count += 1
        marker = f"finished_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SimulationError(f"ngspice has ended, see {self.folder / 'run.log'}") from None
        deadline = time.monotonic() + self.timeout
        while not self.answered(marker):
            if not self.selector.select(max(0.0, deadline - time.monotonic())):
                raise ngspice.SimulationError(f"ngspice gave no answer in {self.timeout} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                raise ngspice.SimulationError(f"ngspice has ended, see {self.folder / 'run.log'}")
            text = chunk.decode(errors="replace")
            self.log.write(text)
            self.pending += text
        lines = self.pending.splitlines(keepends=True)
        index = [line.strip() for line in lines].index(marker)
        output = lines[:index]
        self.pending = "".join(lines[index + 1:])
        text = "".join(output)
        for word in ("Timestep too small", "aborted", "Error", "error:"):
            if word in text:
                self.log.flush()
                raise ngspice.SimulationError(f"ngspice reported '{word}', see {self.folder / 'run.log'}")
        return text

    def answered(self, marker):
        lines = self.pending.splitlines(keepends=True)
        return any(line.strip() == marker for line in lines if line.endswith("\n"))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def values(text, names):
    """Figures printed as `name = number` by meas, print or echo."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasurementError(f"'{line.strip()}' holds no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError(f"no figure printed for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
    return found


def source(library_text, folder):
    """Common mode and differential output resistance of the summer, taps cleared."""
    zeros = " ".join(["0"] * 12)
    deck = (
        "summer output\n" + library_text
        + "vdd vdd 0 {vdd}\nvbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\nvcm cm 0 0.5\n"
        + "xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias\n"
        + f"xsum cm cm yp yn vdd 0 vdd 0 {zeros} nb_sum vdd 0 summer\n"
        + "itest yn yp dc 0\n"
        + ".control\nop\nlet common = (v(yp) + v(yn)) / 2\nprint common\n"
        + "tf v(yp,yn) itest\nlet resistance = transfer_function\nprint resistance\n.endc\n.end\n"
    )
    log = ngspice.run(deck, folder)
    found = values(log, ("common", "resistance"))
    if not 0.2 < found["common"] < 0.7 or not 50 < found["resistance"] < 2000:
        raise measure.MeasurementError(
            f"summer output at {found['common']:.3f} V and {found['resistance']:.0f} ohm is not credible")
    return found["common"], found["resistance"] / 2


def device(name, drain, gate, source, bulk, model, fins):
    junction = f"{fins} * 1.458e-15"
    perimeter = f"{fins} * 54e-9 + 108e-9"
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins}"
            f" asej='{junction}' adej='{junction}' psej='{perimeter}' pdej='{perimeter}'\n")


def deck(title, library_text, strongarm, reference, common, resistance, data=True):
    """One slicer fed like the summer output and loaded like the data or error slicer of the lane.

    reference names a slicer_trim for the data slicer and a slicer_ref for
    the error slicer. The threshold sources stay in the deck either way.
    """
    trims = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
    thresholds = " ".join(f"thr{bit}" for bit in range(5, -1, -1))
    lines = [f"{title}\n", library_text, ".option noopiter noinit reltol=1e-5\n"]
    lines.append("vdd vdd 0 {vdd}\nvbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\n")
    lines.append("xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias\n")
    if data:
        lines.append(f"xref {trims} refp refn nb_ref vdd 0 {reference}\n")
    else:
        lines.append(f"xref {trims} {thresholds} thr_neg refp refn nb_ref vdd 0 {reference}\n")
    lines.append(f"xslicer inp inn refp refn ck qp qn vdd 0 {strongarm}\n")

    # codes, altered between runs
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 dc 0\nvthr{bit} thr{bit} 0 dc 0\n")
    lines.append("vthr_neg thr_neg 0 dc 0\n")

    # summer output and its route
    lines.append(f"vcm cm 0 dc {common:.6f}\n")
    lines.append("vinp sourcep cm dc 0\nvinn sourcen cm dc 0\n")
    lines.append(f"rinp sourcep inp {resistance:.3f}\nrinn sourcen inn {resistance:.3f}\n")
    lines.append("cinp inp 0 '6f*cscale*wirescale'\ncinn inn 0 '6f*cscale*wirescale'\n")

    # clock through 100 ohm with 15 ps edges
    lines.append(f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_START:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} 65p 160p)\n")
    lines.append("rclock clock_source ck 100\n")

    # data slicer: 60 um of route, both summers' 64-fin tap-pair gates and a demux flop on qp
    # error slicer: 30 um of route and a demux flop on qp
    if data:
        lines.append("cqp qp 0 '12f*cscale*wirescale'\ncqn qn 0 '12f*cscale*wirescale'\n")
        for tap in ("ntap1", "ntap2"):
            lines.append(device(f"{tap}p", "tapd", "qp", "taps", "0", "nmos_lvt", 64))
            lines.append(device(f"{tap}n", "tapd", "qn", "taps", "0", "nmos_lvt", 64))
        lines.append("rtapd vdd tapd '137*rscale'\nrtaps taps 0 '400*rscale'\n")
    else:
        lines.append("cqp qp 0 '6f*cscale*wirescale'\ncqn qn 0 '6f*cscale*wirescale'\n")
    lines.append(device("nflopp", "flop", "qp", "vdd", "vdd", "pmos_lvt", 2))
    lines.append(device("nflopn", "flop", "qp", "0", "0", "nmos_lvt", 2))

    # the output latch holds its last bit through the clock's low phase, but
    # from the operating point it would start balanced and resolve at random
    # during the decision, which moved the decision point by millivolts
    lines.append(".param previous=0\n.ic v(qp)={previous*vdd} v(qn)={(1-previous)*vdd}\n")
    lines.append(".end\n")
    return "".join(lines)


class Slicer:
    """Decisions of one slicer deck, with the input differential and codes altered."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.evaluations = 0
        self.trace = open(session.folder / "decisions.txt", "w")
        self.trace.write("trim threshold input_mV early_V late_V\n")
        self.trim = self.threshold = 0
        self.state = 0
        self.retries = 0

    def previous(self, bit):
        """Output latch state left by the previous decision; the codes are set again after the reset."""
        if bit != self.state:
            self.session.send([f"alterparam previous={bit}", "reset"])
            self.state = bit
            self.codes(self.trim, self.threshold)

    def codes(self, trim_code=None, threshold_code=None):
        lines = []
        if trim_code is not None:
            if abs(trim_code) > TRIM_LIMIT:
                raise ValueError(f"trim {trim_code} is beyond {TRIM_LIMIT} steps")
            for bit in range(5):
                lines.append(f"alter vtrim{bit} dc = {self.vdd if (abs(trim_code) >> bit) & 1 else 0}")
            lines.append(f"alter vtrim5 dc = {self.vdd if trim_code < 0 else 0}")
            self.trim = trim_code
        if threshold_code is not None:
            if abs(threshold_code) > 63:
                raise ValueError(f"threshold {threshold_code} is beyond 63 steps")
            for bit in range(6):
                lines.append(f"alter vthr{bit} dc = {self.vdd if (abs(threshold_code) >> bit) & 1 else 0}")
            lines.append(f"alter vthr_neg dc = {self.vdd if threshold_code < 0 else 0}")
            self.threshold = threshold_code
        self.session.send(lines)

    def __call__(self, differential):
        self.evaluations += 1

        # gmin stepping fails now and then at ff on one exact input, so a
        # failed run is repeated 1 uV either side, far inside the tolerance
        for nudge in (0.0, 1e-6, -1e-6):
            try:
                return self.decide(differential + nudge)
            except ngspice.SimulationError as error:
                if "Timestep too small" not in str(error) or nudge < 0:
                    raise
                self.retries += 1

    def decide(self, differential):
        text = self.session.send([
            f"alter vinp dc = {differential / 2:.9e}",
            f"alter vinn dc = {-differential / 2:.9e}",
            f"tran {STEP:.3e} {LATE + STEP:.4e}",
            "let split = v(xslicer.outp) - v(xslicer.outn)",
            f"meas tran early find split at={EARLY:.4e}",
            f"meas tran late find split at={LATE:.4e}",
            "destroy all",
        ])
        found = values(text, ("early", "late"))
        self.trace.write(f"{self.trim} {self.threshold} {1e3 * differential:.6f} {found['early']:.6e} {found['late']:.6e}\n")
        self.trace.flush()
        return found["early"], found["late"]


def flip(evaluate, guess=0.0, step=1e-3, tolerance=TOLERANCE, limit=RANGE, evaluations=EVALUATIONS, around=None):
    """Input differential at which the decision turns from zero to one.

    evaluate(v) gives the latch split early and late after the clock edge. The
    sign of the late split is the decision, which must rise with v. A secant on
    the early split, which stays nearly linear over tens of millivolts, finds
    the flip to about 0.1 mV. Illinois regula falsi on the late split then
    closes a bracket around it. Where the flip is already known to within
    `around`, a bracket of that width is tried first.
    """
    state = {"runs": 0, "below": None, "above": None}

    def probe(value):
        if abs(value) > limit:
            raise measure.MeasurementError(f"no decision flip within {1e3 * limit:.0f} mV")
        if state["runs"] >= evaluations:
            raise measure.MeasurementError(f"no flip to {1e6 * tolerance:.0f} uV in {evaluations} runs")
        state["runs"] += 1
        early, late = evaluate(value)
        if not (math.isfinite(early) and math.isfinite(late)):
            raise measure.MeasurementError(f"split at {value:.6e} V is not finite")
        point = (value, early, late)
        if late > 0:
            if state["above"] is None or value < state["above"][0]:
                state["above"] = point
        elif state["below"] is None or value > state["below"][0]:
            state["below"] = point
        below, above = state["below"], state["above"]
        if below is not None and above is not None and above[0] <= below[0]:
            raise measure.MeasurementError("the decision does not rise with the input")
        return early, late

    reach = 0.25e-3
    if around is not None:
        probe(guess - around)
        probe(guess + around)
        if state["below"] is not None and state["above"] is not None:
            return illinois(probe, state, tolerance)

    # secant on the early split
    previous = guess
    early_previous, late = probe(previous)
    value = previous - math.copysign(step, early_previous)
    early, late = probe(value)
    last_width = math.inf
    while True:
        below, above = state["below"], state["above"]
        if below is not None and above is not None:
            # inside a bracket: regula falsi on the early split, halving it
            # whenever the last step did not
            width = above[0] - below[0]
            if width <= 4 * reach:
                break
            slow = width > 0.5 * last_width
            last_width = width
            if below[1] < 0 < above[1] and not slow:
                target = below[0] + width * (-below[1]) / (above[1] - below[1])
            else:
                target = below[0] + width / 2
            target = min(max(target, below[0] + 0.05 * width), above[0] - 0.05 * width)
        else:
            slope = (early - early_previous) / (value - previous)
            jump = 16 * max(step, abs(value - previous))
            target = value - early / slope if slope > 0 else value - math.copysign(jump, early)
            target = min(max(target, value - jump), value + jump)
        if abs(target - value) <= 0.05e-3:
            break
        previous, early_previous = value, early
        value = target
        early, late = probe(value)

    # bracket around the secant's answer
    while True:
        below, above = state["below"], state["above"]
        if below is not None and above is not None and above[0] - below[0] <= 4 * reach:
            break
        if late > 0:
            candidate = value - reach
            if below is not None:
                candidate = max(candidate, below[0])
        else:
            candidate = value + reach
            if above is not None:
                candidate = min(candidate, above[0])
        reach *= 2
        probe(candidate)

    return illinois(probe, state, tolerance)


def illinois(probe, state, tolerance):
    """Regula falsi on the late split inside a bracket, halving the weight of an end kept twice."""
    weight_below = weight_above = 1.0
    last = None
    while state["above"][0] - state["below"][0] > tolerance:
        below, above = state["below"], state["above"]
        low, high = below[2] * weight_below, above[2] * weight_above
        value = below[0] + (above[0] - below[0]) * (-low) / (high - low)
        margin = 0.01 * (above[0] - below[0])
        value = min(max(value, below[0] + margin), above[0] - margin)
        _, late = probe(value)
        side = "above" if late > 0 else "below"
        if side == last:
            if side == "above":
                weight_below *= 0.5
            else:
                weight_above *= 0.5
        else:
            weight_below = weight_above = 1.0
        last = side

    below, above = state["below"], state["above"]
    return below[0] + (above[0] - below[0]) * (-below[2]) / (above[2] - below[2])


# offset and sensitivity of a slicer clocked at the bit rate

# grid of distances from zero, each tried with both signs
LEVELS = (0.01e-3, 0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3)

# every tried input follows a lead of the other sign this far from the middle, so an input counts as
# resolved only where it turned the latch over. At ss a small input leaves the latch holding its last
# decision at full swing, which after a lead of the same sign would pass for a resolved one
LEAD = 5e-3

# each closer run tries these shares of the half-width either side of the middle of the band left by
# the runs before, from the highest input that gave a zero to the lowest that gave a one
SHARES = tuple(0.5 ** power for power in range(-1, 7))
CLOSER_RUNS = 3

RESOLVED = 0.8


class AllResolved(measure.MeasurementError):
    pass


def led(distances, middle=0.0):
    """Inputs at each distance above and below the middle, each after a lead of the other sign."""
    levels = []
    for distance in distances:
        levels += [middle - LEAD, middle + distance, middle + LEAD, middle - distance]
    return levels


def tried(inputs, latch):
    """The tried inputs and their latch splits, the leads left out."""
    inputs, latch = checked(inputs, latch)
    return inputs[1::2], latch[1::2]


def checked(inputs, latch):
    inputs = np.asarray(inputs, dtype=float)
    latch = np.asarray(latch, dtype=float)
    if inputs.size != latch.size or inputs.size < 4:
        raise measure.MeasurementError("slicer samples differ in length or are too few")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(latch)):
        raise measure.MeasurementError("slicer samples are not finite")
    return inputs, latch


def band(inputs, latch):
    """The highest input that gave a zero and the lowest that gave a one."""
    ones, zeros = inputs[latch > 0], inputs[latch <= 0]
    if ones.size == 0 or zeros.size == 0:
        raise measure.MeasurementError("every decision has one sign, so the offset lies outside the search")
    return zeros.max(), ones.min()


def figures(inputs, latch, vdd):
    """Offset and sensitivity from the tried inputs of every run.

    Near the offset the latch's history decides as much as the input, so a
    one can be found below a zero. The offset is the middle of the band
    from the lowest input that gave a one to the highest that gave a zero,
    whether the band is a gap or an overlap. An input is resolved when the
    split stands 80% of the supply on its own side of the offset, and the
    sensitivity is the distance of the nearest resolved input above every
    unresolved one. A search in which every input resolved has not found
    the sensitivity, so it fails.
    """
    inputs, latch = checked(inputs, latch)
    low, high = band(inputs, latch)
    offset = (low + high) / 2
    size = np.abs(inputs - offset)
    resolved = np.sign(inputs - offset) * latch > RESOLVED * vdd
    if resolved.all():
        raise AllResolved("every input was resolved, so the search found no sensitivity")
    floor = size[~resolved].max()
    candidates = size[resolved & (size > floor)]
    if candidates.size == 0:
        raise measure.MeasurementError("the slicer resolved no input in time")
    return {"offset": float(offset), "sensitivity": float(candidates.min()), "unresolved": float(floor)}


def offset_and_sensitivity(decide, vdd):
    """Offset and sensitivity from a grid about zero, then runs ever closer to the band where ones and zeros meet.

    decide(levels, name) runs one clock cycle for each level in turn and
    gives the inputs and the latch splits read at the decision time.
    """
    inputs, latch = tried(*decide(led(LEVELS), "grid"))
    last = None
    for run in range(1, CLOSER_RUNS + 1):
        low, high = band(inputs, latch)

        # the same band would give the same run again
        if last == (low, high):
            break
        last = (low, high)
        middle, half = (low + high) / 2, abs(high - low) / 2
        more_inputs, more_latch = tried(*decide(led([share * half for share in SHARES], middle), f"closer{run}"))
        inputs = np.concatenate([inputs, more_inputs])
        latch = np.concatenate([latch, more_latch])
    try:
        return figures(inputs, latch, vdd)
    except AllResolved:
        raise AllResolved(f"every input was resolved in the grid and {CLOSER_RUNS} closer runs, "
                          "so the search found no sensitivity") from None
