import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from kalvex import corners, measure, model, ngspice
from kalvex import slicer as search

ROOT = corners.ROOT
RATE = 12.5e9
UI = 1 / RATE
LEVELS = ("gain_stage", "rx_afe", "dfe_half", "rx_lane")
TAP_BITS = 6

# bench transmitter: 450 mVppd into a matched load is 225 mV of EMF per side
AMPLITUDE = 0.225
RAMP = 25e-12 / 0.6

# ngspice caps the time step at the print step, and 4 ps moved a pulse response by about 1 mV against 1 ps
PULSE_STEP = 4e-12
PULSE_START = 0.5e-9

# long enough for the model's post-cursor window to reach its bound of 64 UI at 12.5 Gb/s
PULSE_STOP = 6.5e-9

# one mismatch draw on the CTLE's input and dummy pairs, 160 fins each
MISMATCH_SEED = 1
MISMATCH_SIGMA = 15e-3
CTLE_PAIRS = {"n1": 160, "n2": 160, "n28": 160, "n29": 160}

# pre-cursors kept before the main one; the post-cursors run until the tail falls below 0.05 mV
PRE = 3

# the slicer clock is flat high for a UI less its 15 ps edge, and the latch is read 5 ps before the clock's midfall
SLICER_EDGE = 15e-12
DECISION_MARGIN = 5e-12
# 1 ps gave the offset and sensitivity of 0.25 ps to four digits at tt in 40% of the CPU time
SLICER_STEP = 1e-12

# the CTLE has settled this long after cal switches
SWITCH_SETTLED = 20e-9

# settling run in small-signal time constants of the offset loop, and how often it may be
# doubled when the offset has not come within 1/e of its jump
SETTLING_TIME_CONSTANTS = 8
SETTLING_EXTENSIONS = 3

# integrator inputs and outputs of the offset loop, which hold its state across the switch of cal
LOOP_STATE = ("xp", "xn", "bp", "bn")

# full-scale codes whose decision points give the threshold and trim steps
THRESHOLD_CODE = 63
TRIM_CODE = 31

NOISE_RMS = 1.5e-3
JITTER_RMS = 1e-12


def bit_time(rate):
    """UI of a bit rate in bit/s, or ValueError for a rate that is not a positive finite number."""
    if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate) or not rate > 0:
        raise ValueError(f"the bit rate must be a positive number of bit/s, not {rate!r}")
    return 1 / rate


def picoseconds(time):
    return f"{round(time * 1e12, 3):g}p"


def cells(corner, wirescale=1.0):
    """Models, corner and every cell, from signoff when it runs the bench, else by hand."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return f".include {header}\n.include {netlist}\n.param wirescale={wirescale}\n"
    from kalvex.handsim import library as hand_library

    return hand_library(wirescale, corner)


def library(corner, wirescale=1.0):
    """The cells with the levels above them and the channel, and the options that the larger decks need."""
    text = cells(corner, wirescale)
    for level in LEVELS:
        text += f".include {ROOT / 'spice' / (level + '.sp')}\n"
    text += f".include {ROOT / 'channel' / 'channel.sp'}\n"
    return text


def pwl(name, plus, minus, points):
    pairs = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    words = pairs.split(" ")
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return f"{name} {plus} {minus} PWL(" + "\n+ ".join(lines) + ")\n"


def read_table(path, stop):
    """Columns of a wrdata file, which must reach the end of the transient."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path} holds no usable table")
    if data[-1, 0] < 0.999 * stop:
        raise measure.MeasurementError(f"{path} ends at {data[-1, 0]:.3e} s, before {stop:.3e} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(log, names):
    """Figures that a deck printed as `name = number`, every one of them required."""
    values = {}
    for line in log.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise measure.MeasurementError(f"the run printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def supplies():
    return "vdd vdd 0 {vdd}\nvbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\n" \
           "xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias\n"


def codes(value, width):
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1))


def weights(library_text, folder):
    """Signed tap weights from one operating point.

    Tap k moves the summer output by -w_k for s = +1 (dXp high), so w_k is
    positive when the tap cancels a positive post-cursor.
    """
    deck = ["tap weights\n", library_text, supplies(), "vcm cm 0 0.5\n"]
    full = codes(32, TAP_BITS)
    off = codes(0, TAP_BITS)
    for tap in ("tap1", "tap2"):
        for sign, feedback in (("up", "vdd 0"), ("down", "0 vdd")):
            d1 = feedback if tap == "tap1" else "0 vdd"
            d2 = feedback if tap == "tap2" else "0 vdd"
            taps = f"{full} {off}" if tap == "tap1" else f"{off} {full}"
            deck.append(f"x{tap}{sign} cm cm {tap}{sign}p {tap}{sign}n {d1} {d2} {taps} nb_sum vdd 0 summer\n")
    names = ["tap1up", "tap1down", "tap2up", "tap2down"]
    deck.append(".control\nop\n")
    deck += [f"let {name} = v({name}p)-v({name}n)\n" for name in names]
    deck.append(f"print {' '.join(names)}\n.endc\n.end\n")
    values = printed(ngspice.run("".join(deck), folder), names)
    return {"tap_lsb": [(values["tap1down"] - values["tap1up"]) / 64, (values["tap2down"] - values["tap2up"]) / 64]}


def decision_points(cells_text, folder, vdd):
    """refp - refn and the decision point at the slicer input at both full-scale threshold and trim codes.

    The error slicer deck of the threshold bench is used, with the summer's
    own output common mode and resistance as the driver. Every decision
    point is the flip after a zero, so the latch's hysteresis drops out of
    each step.
    """
    common, resistance = search.source(cells_text, Path(folder) / "source")
    text = search.deck("threshold and trim steps at the slicer input", cells_text, "strongarm", "slicer_ref",
                      common, resistance, data=False)
    references, flips = {}, {}
    ratio = 1.0
    with search.Session(text, Path(folder) / "slicer") as session:
        slicer = search.Slicer(session, vdd)
        for kind, full in (("threshold", THRESHOLD_CODE), ("trim", TRIM_CODE)):
            for code in (full, -full):
                slicer.codes(trim_code=code if kind == "trim" else 0, threshold_code=code if kind == "threshold" else 0)
                found = session.send(["op", "let difference = v(refp) - v(refn)", "print difference", "destroy all"])
                reference = search.values(found, ("difference",))["difference"]
                references[kind, code] = reference

                # each search starts from the share of refp - refn found so far, and a negative
                # code first tries a narrow bracket there, because the pair is symmetric
                around = search.NEAR if code < 0 else None
                flips[kind, code] = search.flip(slicer, guess=ratio * reference, around=around)
                if reference:
                    ratio = flips[kind, code] / reference
    return {"references": references, "flips": flips, "decisions": slicer.evaluations,
            "common": common, "resistance": resistance}


def referred_steps(references, flips, threshold_code=THRESHOLD_CODE, trim_code=TRIM_CODE):
    """Threshold and trim steps at the slicer input, and the share of refp - refn that reaches it.

    Each step is the span of decision points between the two full-scale
    codes of one DAC over the codes between them, the mean step of both
    signs. A step keeps its measured sign.
    """
    result = {}
    for kind, code in (("threshold", threshold_code), ("trim", trim_code)):
        ends = [(kind, code), (kind, -code)]
        for key in ends:
            for name, table in (("decision point", flips), ("reference", references)):
                if key not in table:
                    raise measure.MeasurementError(f"no {name} at {kind} code {key[1]}")
                value = table[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise measure.MeasurementError(f"{name} at {kind} code {key[1]} is not a finite number")
        span = references[ends[0]] - references[ends[1]]
        if not abs(span) > 0:
            raise measure.MeasurementError(f"refp - refn does not move between {kind} codes {code} and {-code}")
        step = (flips[ends[0]] - flips[ends[1]]) / (2 * code)
        result[f"{kind}_lsb"] = step
        result[f"{kind}_ratio"] = step * 2 * code / span
    return result


def summer_loads():
    """Both summers on the gain stage's output with the lane's routes, each loaded by its two slicers.

    The slicers are held in reset with a fixed reference and the taps are at
    zero. The even summer's output (yp, yn) is the one that is measured.
    """
    zeros = " ".join(["0"] * 12)
    route = "'max(0.15f, 0.2f*{length})*cscale*wirescale'"
    text = f"csp sp 0 {route.format(length=60)}\ncsn sn 0 {route.format(length=60)}\n"
    for half in ("", "_odd"):
        text += (f"xsum{half} sp sn yp{half} yn{half} 0 vdd 0 vdd {zeros} nb_sum vdd 0 summer\n"
                 f"xdata{half} yp{half} yn{half} ref ref 0 dp{half} dn{half} vdd 0 strongarm\n"
                 f"xerror{half} yp{half} yn{half} ref ref 0 ep{half} en{half} vdd 0 strongarm\n"
                 f"cyp{half} yp{half} 0 {route.format(length=30)}\ncyn{half} yn{half} 0 {route.format(length=30)}\n")
    return text


def channel_to_summers(vdd, code, cal=False):
    """Channel from the transmitter's nodes txe_p and txe_n to both loaded summers, at one CTLE code."""
    text = "rtxp txe_p txp 50\nrtxn txe_n txn 50\nxchannel txp txn padp padn channel\n"
    for bit, name in ((4, "vcode2 c2"), (2, "vcode1 c1"), (1, "vcode0 c0")):
        text += f"{name} 0 {vdd if code & bit else 0}\n"
    text += f"xafe padp padn sp sn c2 c1 c0 {'vdd' if cal else '0'} nb_ctle nb_gain nb_doc vdd 0 rx_afe\n"
    return text + "vref ref 0 0.5\n" + summer_loads()


def pulse_responses(library_text, folder, vdd, ctle_codes, cal=False, ui=UI):
    """Summer output for one transmitted UI at each CTLE code, less its level before the pulse.

    The gain stage carries both summers and the lane's routes, as in the
    lane (see `summer_loads`). With `cal` the CTLE's dummy pair takes
    the current, so only the data that leaks past it is left. Each code is a
    deck of its own, because ngspice died by a signal in the fifth of eight
    transients run from one session.
    """
    points = [(0.0, 0.0), (PULSE_START, 0.0), (PULSE_START + RAMP, AMPLITUDE), (PULSE_START + ui, AMPLITUDE),
              (PULSE_START + ui + RAMP, 0.0)]
    responses = {}
    for code in ctle_codes:
        deck = ["pulse response\n", library_text, supplies()]
        deck.append(pwl("vtxp", "txe_p", "0", points))
        deck.append(pwl("vtxn", "txe_n", "0", [(time, -value) for time, value in points]))
        deck.append(channel_to_summers(vdd, code, cal))
        deck.append(".control\nset wr_singlescale\nset wr_vecnames\n")
        deck.append(f"tran {PULSE_STEP:.1e} {PULSE_STOP:.4e}\n")
        deck.append(f"wrdata pulse{code}.txt v(yp) v(yn)\n")
        deck.append(".endc\n.end\n")
        code_folder = Path(folder) / f"code{code}"
        ngspice.run("".join(deck), code_folder)
        table = read_table(code_folder / f"pulse{code}.txt", PULSE_STOP)
        time = table["time"] - PULSE_START
        wave = table["v(yp)"] - table["v(yn)"]
        responses[code] = (time, wave - wave[time < 0].mean())
    return responses


def uniform(time, wave, step=1e-12):
    """A pulse response resampled on an even time step from its own start."""
    grid = np.arange(0.0, time[-1], step)
    return step, measure.sample(time, wave, grid)


def leak_share(normal, leaked):
    """Share of the data that passes during cal, from the cursors with cal released and set.

    The leaked pulse comes through gate-drain coupling and need not be a
    scaled copy of the normal one. The share is the ratio of the cursors'
    root sum of squares, which keeps the spread of the leaked data, with
    the sign of their correlation.
    """
    normal = np.asarray(normal, dtype=float)
    leaked = np.asarray(leaked, dtype=float)
    if normal.shape != leaked.shape or normal.ndim != 1 or normal.size < 2:
        raise measure.MeasurementError("the cursors with and without cal differ in shape or are too few")
    if not np.all(np.isfinite(normal)) or not np.all(np.isfinite(leaked)):
        raise measure.MeasurementError("the cursors with and without cal are not finite")
    size = np.linalg.norm(normal)
    if not size > 0:
        raise measure.MeasurementError("the pulse response without cal is flat, so no share can be taken")
    sign = -1.0 if normal @ leaked < 0 else 1.0
    return float(sign * np.linalg.norm(leaked) / size)


def cal_leak(library_text, folder, vdd, params):
    """Leak share at the chosen CTLE code and sampling phase, from one pulse response with cal set."""
    code = params["ctle"]
    time, wave = pulse_responses(library_text, folder, vdd, [code], cal=True, ui=params["ui"])[code]
    step, leaked = uniform(time, wave)
    normal = params["cursors"][str(code)]
    pre = params["pre"]
    post = len(normal) - pre - 1
    return leak_share(normal, model.cursors(step, leaked, params["phase"], params["ui"], pre, post))


def coupling_corner(library_text, folder):
    """Low -3 dB corner of the channel's AC coupling, into the termination and CTLE input."""
    deck = ["channel ac coupling\n", library_text, supplies()]
    deck.append("vtxp txe_p 0 dc 0 ac 0.5\nvtxn txe_n 0 dc 0 ac -0.5\nrtxp txe_p txp 50\nrtxn txe_n txn 50\n")
    deck.append("xchannel txp txn padp padn channel\nxterm padp padn inp inn vdd 0 rx_term\n")
    deck.append("xctle inp inn cp cn 0 0 0 0 nb_ctle vdd 0 ctle\nrloadp vdd cp 1e6\nrloadn vdd cn 1e6\n")
    deck.append(".control\nac dec 40 100 1e7\nlet response = db(v(inp)-v(inn))\n"
                "meas ac reference find response at=1e6\nlet edge = reference - 3\n"
                "meas ac coupling_corner when response=edge rise=1\nprint coupling_corner\n.endc\n.end\n")
    return printed(ngspice.run("".join(deck), folder), ["coupling_corner"])["coupling_corner"]


def mismatch():
    """delvtrand of the CTLE's input and dummy pairs, from one seeded draw."""
    rng = np.random.default_rng(MISMATCH_SEED)
    return {device: float(rng.normal(0.0, MISMATCH_SIGMA / math.sqrt(fins))) for device, fins in CTLE_PAIRS.items()}


def offset_deck(library_text, shifts, analyses):
    deck = ["offset loop\n", library_text, supplies()]
    deck.append("vcal cal 0 0\n")
    deck.append("vpadp padp_source 0 0.5\nvpadn padn_source 0 0.5\nrpadp padp_source padp 50\nrpadn padn_source padn 50\n")
    deck.append("xafe padp padn sp sn 0 0 0 cal nb_ctle nb_gain nb_doc vdd 0 rx_afe\n")
    deck.append("vref ref 0 0.5\n")
    deck.append(summer_loads())
    deck.append(".control\n")
    deck += [f"alter @n.xafe.xctle.{device}[delvtrand] = {value:.6e}\n" for device, value in shifts.items()]
    deck.append(analyses)
    deck.append(".endc\n.end\n")
    return "".join(deck)


def offset_loop(library_text, folder, vdd):
    """Offset at the summer output with cal released and set, the loop's closed-loop corner and state."""
    shifts = mismatch()
    state = [f"state_{node}" for node in LOOP_STATE]
    analyses = (
        "op\nlet front_offset = v(yp)-v(yn)\n"
        + "".join(f"let state_{node} = v(xafe.xgain.xoffset.{node})\n" for node in LOOP_STATE)
        + f"print front_offset {' '.join(state)}\n"
        "ac dec 40 10 1e9\nlet response = db(v(yp)-v(yn))\n"
        "meas ac reference find response at=1e8\nlet edge = reference - 3\n"
        "meas ac loop_corner when response=edge rise=1\nprint loop_corner\n"
        f"alter vcal dc = {vdd}\nop\nlet cal_offset = v(yp)-v(yn)\nprint cal_offset\n"
    )
    deck = offset_deck(library_text, shifts, analyses).replace(
        "vpadp padp_source 0 0.5", "vpadp padp_source 0 dc 0.5 ac 0.5").replace(
        "vpadn padn_source 0 0.5", "vpadn padn_source 0 dc 0.5 ac -0.5")
    values = printed(ngspice.run(deck, folder), ["front_offset", *state, "loop_corner", "cal_offset"])
    values["state"] = {node: values.pop(f"state_{node}") for node in LOOP_STATE}
    values["mismatch"] = shifts
    return values


class Unsettled(measure.MeasurementError):
    pass


def cal_settling(library_text, folder, vdd, loop):
    """Summer output after cal is set: the offset right after the switch, and the loop's settling time.

    The run starts with cal set and the integrator's nodes held at their
    voltages with cal released, which is the state that the switch finds.
    Switching cal inside the run stalled it on the bias loop.
    """
    held = ".ic " + " ".join(f"v(xafe.xgain.xoffset.{node})={value:.9g}" for node, value in loop["state"].items()) + "\n"
    stop = SETTLING_TIME_CONSTANTS / (2 * math.pi * loop["loop_corner"])
    for extension in range(SETTLING_EXTENSIONS + 1):
        step = stop / 1600
        analyses = ("set wr_singlescale\nset wr_vecnames\n"
                    f"tran 1e-11 {stop:.4e} 0 {step:.3e}\nwrdata settling.txt v(yp) v(yn)\n")
        deck = offset_deck(library_text, mismatch(), analyses).replace("vcal cal 0 0\n", f"vcal cal 0 {vdd}\n{held}")
        ngspice.run(deck, folder)
        table = read_table(Path(folder) / "settling.txt", stop)
        try:
            return settling(table["time"], table["v(yp)"] - table["v(yn)"], loop["cal_offset"])
        except Unsettled as error:
            if extension == SETTLING_EXTENSIONS:
                raise Unsettled(f"{error} of {stop * 1e6:.0f} us, after {SETTLING_EXTENSIONS} extensions") from None
        stop *= 2
        print(f"offset settling run extended to {stop * 1e6:.0f} us in {folder}", file=sys.stderr)


def settling(time, offset, final):
    """Offset just after the switch and the time for its distance from the final value to fall by e.

    The CTLE settles within a few ns, so the offset 20 ns after the switch
    is taken as the step that the loop then removes.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if time.size != offset.size or time.size < 10 or not np.all(np.isfinite(offset)):
        raise measure.MeasurementError("the settling run is too short or not finite")
    if time[-1] <= SWITCH_SETTLED:
        raise measure.MeasurementError("the settling run ends before the CTLE has settled")
    jump = float(measure.sample(time, offset, [SWITCH_SETTLED])[0])
    distance = np.abs(offset - final)
    limit = abs(jump - final) * math.exp(-1)
    if not limit > 0:
        raise measure.MeasurementError("the offset does not move when cal changes")
    after = time >= SWITCH_SETTLED
    inside = np.nonzero(distance[after] <= limit)[0]
    if inside.size == 0:
        raise Unsettled("the offset loop did not settle within the run")
    index = np.nonzero(after)[0][inside[0]]
    tau = float(np.interp(limit, [distance[index], distance[index - 1]], [time[index], time[index - 1]]))
    return {"jump": jump, "loop_tau": tau}


def slicer(library_text, folder, vdd, ui=UI):
    """Data slicer offset with no mismatch, and the smallest input that it resolves in a UI less 5 ps.

    The slicer is loaded by both tap pairs of a summer and its route, and
    takes its reference from a slicer_trim at code zero. The input goes
    through 200 ohm a side, the summer's output resistance.
    """
    def decide(levels, name):
        return slicer_decisions(library_text, Path(folder) / name, vdd, levels, ui)

    return search.offset_and_sensitivity(decide, vdd)


def slicer_decisions(library_text, folder, vdd, levels, ui=UI):
    """Input and latch split a UI less 5 ps after the clock edge, one clock cycle for each level in turn."""
    period = 2 * ui
    first = 200e-12
    points_plus, points_minus = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, level in enumerate(levels):
        edge = first + index * period
        for time in (edge - period / 2 + 10e-12, edge + period / 2):
            points_plus.append((time, level / 2))
            points_minus.append((time, -level / 2))
    stop = first + len(levels) * period
    off = " ".join(["0"] * 6)
    deck = ["slicer offset and sensitivity\n", library_text, supplies(), "vcm cm 0 0.5\n"]
    deck.append(pwl("vinp", "sourcep", "cm", points_plus) + pwl("vinn", "sourcen", "cm", points_minus))
    deck.append("rinp sourcep inp 200\nrinn sourcen inn 200\n")
    width = picoseconds(ui - SLICER_EDGE)
    deck.append(f"vclock clock_source 0 pulse(0 {{vdd}} {first - 7.5e-12:.4e} 15p 15p {width} {period:.4e})\n")
    deck.append("rclock clock_source ck 100\n")
    deck.append(f"xref {off} refp refn nb_ref vdd 0 slicer_trim\n")
    deck.append("xslicer inp inn refp refn ck qp qn vdd 0 strongarm\n")
    deck.append(f"xload cm cm loadp loadn qp qn qp qn {' '.join(['vdd'] * 12)} nb_sum vdd 0 summer\n")
    deck.append("croutep qp 0 'max(0.15f, 0.2f*60)*cscale*wirescale'\n")
    deck.append("crouten qn 0 'max(0.15f, 0.2f*60)*cscale*wirescale'\n")
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {SLICER_STEP:.3e} {stop:.4e}\nwrdata slicer.txt v(inp) v(inn) v(xslicer.outp) v(xslicer.outn)\n"
                ".endc\n.end\n")
    ngspice.run("".join(deck), folder)
    table = read_table(Path(folder) / "slicer.txt", stop)
    edges = first + np.arange(len(levels)) * period
    time = table["time"]
    inputs = measure.sample(time, table["v(inp)"] - table["v(inn)"], edges)
    latch = measure.sample(time, table["v(xslicer.outp)"] - table["v(xslicer.outn)"],
                           edges + ui - DECISION_MARGIN)
    return inputs, latch


CLOCK_STOP = 6e-9
CLOCK_SETTLED = 3e-9

# bench clock as a real source gives it: ckinn 3 ps late and at two thirds of the swing of ckinp
CLOCK_MID = 0.35
CLOCK_SWING = 0.15
CLOCK_SKEW = 3e-12
CLOCK_RATIO = 2 / 3


def clock_sources(ui=UI):
    """Imperfect bench clock at half the bit rate, each side through 50 ohm, ckinp rising at 0."""
    width = picoseconds(ui - 20e-12)
    period = picoseconds(2 * ui)
    low, high = CLOCK_MID - CLOCK_SWING, CLOCK_MID + CLOCK_SWING
    swing = CLOCK_RATIO * CLOCK_SWING
    return (f"vckp ckp_source 0 pulse({low:.4g} {high:.4g} 0 20p 20p {width} {period})\n"
            f"vckn ckn_source 0 pulse({CLOCK_MID + swing:.4g} {CLOCK_MID - swing:.4g} {picoseconds(CLOCK_SKEW)}"
            f" 20p 20p {width} {period})\n"
            "rckp ckp_source ckinp 50\nrckn ckn_source ckinn 50\n")


def clock_deck(library_text, ui=UI, probes=()):
    """clk_buf on the imperfect bench clock with the lane's clock loads, ck0, ck180 and any probes written to clock.txt."""
    stop = CLOCK_STOP
    deck = ["clock spacing\n", library_text]
    deck.append("vbuf vddbuf 0 {vdd}\nvbench vddbench 0 {vdd}\n")
    deck.append(clock_sources(ui))
    deck.append("xbuf ckinp ckinn ck0 ck180 vddbuf 0 clk_buf\n")
    # gate replicas: ck0 carries two strongarms, 18 demux flops and 5 divider flops, ck180 two strongarms and 2 flops
    deck.append("nload0n 0 ck0 0 0 nmos_lvt l=20n nfin=190\nnload0p vddbench ck0 vddbench vddbench pmos_lvt l=20n nfin=190\n"
                "nload180n 0 ck180 0 0 nmos_lvt l=20n nfin=100\n"
                "nload180p vddbench ck180 vddbench vddbench pmos_lvt l=20n nfin=100\n")
    deck.append("cck0 ck0 0 'max(0.15f, 0.2f*100)*cscale*wirescale'\n"
                "cck180 ck180 0 'max(0.15f, 0.2f*100)*cscale*wirescale'\n")
    vectors = " ".join(["v(ck0)", "v(ck180)", *probes])
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran 0.5p {stop:.3e}\nwrdata clock.txt {vectors}\n.endc\n.end\n")
    return "".join(deck)


def clock_spacing(library_text, folder, vdd, ui=UI):
    """Mean time from each ck0 rising edge to the next ck180 rising edge, clock at half the bit rate."""
    ngspice.run(clock_deck(library_text, ui), folder)
    table = read_table(Path(folder) / "clock.txt", CLOCK_STOP)
    ck0 = measure.crossings(table["time"], table["v(ck0)"], vdd / 2, rising=True)
    ck180 = measure.crossings(table["time"], table["v(ck180)"], vdd / 2, rising=True)
    return spacing(ck0[ck0 > CLOCK_SETTLED], ck180)


def spacing(ck0, ck180):
    """Mean delay from each ck0 rising edge to the first ck180 rising edge after it."""
    ck0 = np.asarray(ck0, dtype=float)
    ck180 = np.asarray(ck180, dtype=float)
    delays = []
    for edge in ck0:
        later = ck180[ck180 > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise measure.MeasurementError("too few clock edges to measure the spacing")
    return float(np.mean(delays))


def simulate(corner, folder, wirescale=1.0, rate=RATE):
    """Every block simulation of the model at one corner and bit rate, and the parameters built from them."""
    ui = bit_time(rate)
    folder = Path(folder)
    vdd = corners.vdd(corner)
    text = library(corner, wirescale)

    steps = weights(text, folder / "weights")
    points = decision_points(cells(corner, wirescale), folder / "steps", vdd)
    referred = referred_steps(points["references"], points["flips"])
    responses = pulse_responses(text, folder / "pulse", vdd, range(8), ui=ui)
    coupling = coupling_corner(text, folder / "coupling")
    loop = offset_loop(text, folder / "offset", vdd)
    cal = cal_settling(text, folder / "settling", vdd, loop)
    decision = slicer(text, folder / "slicer", vdd, ui)
    clock = clock_spacing(text, folder / "clock", vdd, ui)

    pulse = {}
    for code, (time, wave) in responses.items():
        step, values = uniform(time, wave)
        pulse[str(code)] = {"step": step, "wave": values.tolist()}
    blocks = {
        "ui": ui, "pulse": pulse, "tap_lsb": steps["tap_lsb"], "threshold_lsb": referred["threshold_lsb"],
        "trim_lsb": {name: referred["trim_lsb"] for name in model.SLICERS},
        "threshold_ratio": referred["threshold_ratio"], "trim_ratio": referred["trim_ratio"],
        "offset": {name: decision["offset"] for name in model.SLICERS},
        "sensitivity": decision["sensitivity"], "front_offset": loop["front_offset"],
        "cal_step": loop["cal_offset"] - loop["front_offset"], "loop_tau": cal["loop_tau"],
        # the leak needs the chosen code and phase, so it is measured once they are known
        "cal_jump": cal["jump"] - loop["front_offset"], "cal_leak": 0.0,
        "coupling_corner": coupling, "loop_corner": loop["loop_corner"], "spacing": clock,
        "mismatch": loop["mismatch"], "noise_rms": NOISE_RMS, "jitter_rms": JITTER_RMS, "corner": corner,
    }
    params = model.parameters(blocks, PRE)
    params["cal_leak"] = cal_leak(text, folder / "leak", vdd, params)
    model.check_params(params)
    return params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wirescale", type=float, default=1.0)
    parser.add_argument("--rate", type=float, default=RATE)
    parser.add_argument("--output", type=Path)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "blocks" / args.corner))
    try:
        params = simulate(args.corner, folder, args.wirescale, args.rate)
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"block simulations failed: {error}", file=sys.stderr)
        raise SystemExit(1)
    output = args.output or folder / "params.json"
    output.write_text(json.dumps(params, indent=1))
    print(f"parameters written to {output}")


if __name__ == "__main__":
    main()
