import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import blocks, corners, measure, model, ngspice, noise, training  # noqa: E402
from kalvex.blocks import RATE, UI, bit_time, pwl, read_table  # noqa: E402
from kalvex.prbs import nrz_points, prbs  # noqa: E402

SETTLE = 20
COMPARED = 254
SEARCH = 64
TAIL_BITS = 26

# bench transmitter: 450 mVppd into a matched load is 225 mV of EMF per side
AMPLITUDE = 0.225
RAMP = 25e-12 / 0.6
IDLE = 2e-9

# the bench releases rstb with the clock running. The divider takes its reset
# state only on the second ck0 rising edge, so rstb stays low for four or more,
# and ckdiv first rises on the third ck0 edge after the release
RESET = 0.8e-9

# bench clock, each side through 50 ohm: a sine at half the bit rate (6.25 GHz) of 0.6 Vppd about
# 0.35 V, as a clock generator or a CML clock tree gives it. A sine sets no
# breakpoints; the 20 ps trapezoid it replaced set four a period, each of
# which cut the time step to a few attoseconds, and they made half of the
# lane's time points. ckinn is 3 ps late and has two thirds of the swing of
# ckinp, as the block clock deck drives clk_buf. A kick source in series with
# each side holds both at CLOCK_MID through the operating point and lets go
# within KICK, because source stepping failed on the differential clk_buf
# where the inputs differed there
CLOCK_MID = blocks.CLOCK_MID
CLOCK_AMPLITUDE = blocks.CLOCK_SWING
KICK = 10e-12

# the receivers of clk_buf start from their dc bias, so the clock run reads ck0
# over a few periods after the data would start, once the buffer has settled.
# ck0 drifting by more than ARRIVAL_SPREAD over those periods fails the bench.
# It runs at the lane's own time step: 2 ps put ck0 0.44 ps earlier at tt
ARRIVAL_START = IDLE
ARRIVAL_PERIODS = 4
ARRIVAL_SPREAD = 1e-12

# ngspice caps the time step at the print step. 4 ps moved the lane's inner eye
# by 0.4 mV against 2 ps. An 8 ps step saved 21% but stopped with a time step
# too small at ff
LANE_STEP = 4e-12

# gmin stepping fails on the whole lane and takes about 27 s before source
# stepping finds the operating point, so the lane decks start with it. At ss
# models and 0 C source stepping alone failed, and after the failed gmin steps
# it succeeded, so a deck whose operating point fails runs once more with both
LANE_OPTIONS = ".options noopiter gminsteps=0\n"
FALLBACK_OPTIONS = ".options noopiter\n"

TAP_BITS = 6

# the lane's eye is read again with the sampling instants moved by up to half a UI
SCAN_STEP = 1e-12

# each slicer's clock and outputs, the ck0 half first
SLICER_NETS = {
    "de": ("ck0", "edp", "edn"),
    "ee": ("ck0", "eep", "een"),
    "do": ("ck180", "odp", "odn"),
    "eo": ("ck180", "eop", "eon"),
}
CK0_SLICERS = tuple(slicer for slicer, (clock, _, _) in SLICER_NETS.items() if clock == "ck0")

# decisions are read 1.5 UI after their clock edge, in the low phase, where
# the SR latch holds them and the next evaluation is half a UI away
READ_AFTER = 1.5

# at tt the demux words carry decisions 3 to 7 back from the last one before
# ckdiv rises, so a later ckdiv at ss or at 16 Gb/s stays within the lags
LAGS = 12

CURSOR_NAMES = (("hm1", -1), ("h0", 0), ("h1", 1), ("h2", 2))

# the ammeter in each leaf cell's supply, by cell, as the levels in spice/ name them
SUPPLIES = {
    "rx_term": ["xlane.xafe.vsupply_term"],
    "rx_bias": ["xlane.vsupply_bias"],
    "ctle": ["xlane.xafe.vsupply_ctle"],
    "gain_cell": ["xlane.xafe.xgain.vsupply_first", "xlane.xafe.xgain.vsupply_second"],
    "doc": ["xlane.xafe.xgain.vsupply_offset"],
    "summer": ["xlane.xeven.vsupply_sum", "xlane.xodd.vsupply_sum"],
    "strongarm": ["xlane.xeven.vsupply_data", "xlane.xeven.vsupply_error",
                  "xlane.xodd.vsupply_data", "xlane.xodd.vsupply_error"],
    "slicer_ref": ["xlane.xeven.vsupply_refe", "xlane.xodd.vsupply_refe"],
    "slicer_trim": ["xlane.xeven.vsupply_refd", "xlane.xodd.vsupply_refd"],
    "clk_buf": ["xlane.vsupply_clock"],
    "clk_div": ["xlane.vsupply_divider"],
    "demux": ["xlane.vsupply_data", "xlane.vsupply_error"],
}


def transmitter(bits, start, ui=UI):
    """Differential EMF points of NRZ bits with linear edges, zero before start."""
    return nrz_points(bits, start, ui, AMPLITUDE, RAMP)


def source_lines(points, delay, ui=UI):
    """Transmitter, channel and bench clock; ckinp rises through its middle at delay."""
    frequency = 1 / (2 * ui)
    phase = -360 * frequency * delay
    late = phase - 360 * frequency * blocks.CLOCK_SKEW
    minus_amplitude = blocks.CLOCK_RATIO * CLOCK_AMPLITUDE
    kick_plus = -CLOCK_AMPLITUDE * math.sin(math.radians(phase))
    kick_minus = minus_amplitude * math.sin(math.radians(late))
    kick = f"0 0 {KICK / 2:.4e} {KICK / 2:.4e} 1 2"
    plus = [(time, value) for time, value in points]
    minus = [(time, -value) for time, value in points]
    vdd = "{vdd}"
    return (
        pwl("vtxp", "txe_p", "0", plus)
        + pwl("vtxn", "txe_n", "0", minus)
        + "rtxp txe_p txp 50\nrtxn txe_n txn 50\n"
        + "xchannel txp txn padp padn channel\n"
        + f"vckp cke_p kick_p SIN({CLOCK_MID} {CLOCK_AMPLITUDE} {frequency:.6e} 0 0 {phase:.4f})\n"
        + f"vckn cke_n kick_n SIN({CLOCK_MID} {-minus_amplitude:.6g} {frequency:.6e} 0 0 {late:.4f})\n"
        + f"vkickp kick_p 0 pulse({kick_plus:.6g} {kick})\nvkickn kick_n 0 pulse({kick_minus:.6g} {kick})\n"
        + "rckp cke_p ckinp 50\nrckn cke_n ckinn 50\n"
        + "vbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\n"
        + f"vreset reset_source 0 PWL(0 0 {RESET:.4e} 0 {RESET + 20e-12:.4e} {vdd})\n"
        + "rreset reset_source rstb 100\n"
        + f"vdd vdd 0 {vdd}\n"
    )


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return ["vdd" if (value >> bit) & 1 else "0" for bit in range(width - 1, -1, -1)]


def signed_trim(value):
    magnitude = abs(value)
    if magnitude > 31:
        raise ValueError(f"trim {value} is beyond the range of 31 steps")
    return ["vdd" if value < 0 else "0"] + code_bits(magnitude, 5)


def lane_instance(codes):
    words = ["xlane", "padp", "padn", "ckinp", "ckinn", "vbg", "rstb"]
    words += code_bits(codes["ctle"], 3) + ["vdd" if codes.get("cal") else "0"]
    words += code_bits(codes["tap1"], TAP_BITS) + code_bits(abs(codes["tap2"]), TAP_BITS)
    words += ["vdd" if codes["tap2"] < 0 else "0"]
    for slicer in ("de", "ee", "do", "eo"):
        words += signed_trim(codes["trim"][slicer])
    words += code_bits(abs(codes["threshold"]), TAP_BITS) + ["vdd" if codes["threshold"] < 0 else "0"]
    words += [f"dout{bit}" for bit in range(7, -1, -1)] + [f"eout{bit}" for bit in range(7, -1, -1)]
    words += ["ckdiv", "vdd", "0", "rx_lane"]
    lines = [" ".join(words[index:index + 12]) for index in range(0, len(words), 12)]
    return "\n+ ".join(lines) + "\n"


def settled_arrival(time, wave, vdd, start, ui=UI):
    """Mean of the ck0 rising edges after start, referred to the first of them, and their spread."""
    edges = measure.crossings(time, wave, vdd / 2, rising=True)
    edges = edges[edges > start]
    if edges.size < 2:
        raise measure.MeasurementError(f"ck0 rose {edges.size} times after {1e9 * start:.2f} ns, not twice or more")
    cycles = np.round((edges - edges[0]) / (2 * ui))
    if np.any(np.diff(cycles) != 1):
        raise measure.MeasurementError("ck0 skipped or added an edge in the clock run")
    offsets = edges - edges[0] - 2 * ui * cycles
    return edges[0] + offsets.mean(), offsets.max() - offsets.min()


def clock_arrival(library_text, folder, vdd, ui=UI):
    """Settled ck0 arrival inside the lane with no clock delay, data held still."""
    stop = ARRIVAL_START + (ARRIVAL_PERIODS + 0.5) * 2 * ui
    deck = ["clock arrival\n", library_text, LANE_OPTIONS]
    deck.append(source_lines([(0.0, 0.0)], 0.0, ui))
    deck.append(lane_instance({"ctle": 0, "tap1": 0, "tap2": 0, "threshold": 0,
                               "trim": {"de": 0, "ee": 0, "do": 0, "eo": 0}}))
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {LANE_STEP:.1e} {stop:.4e}\nwrdata clock.txt v(xlane.ck0)\n.endc\n.end\n")
    run_with_fallback("".join(deck), folder)
    table = read_table(Path(folder) / "clock.txt", stop)
    arrival, spread = settled_arrival(table["time"], table["v(xlane.ck0)"], vdd, ARRIVAL_START, ui)
    if spread > ARRIVAL_SPREAD:
        raise measure.MeasurementError(
            f"ck0 moved {1e12 * spread:.2f} ps over the clock run's last edges, clk_buf has not settled")
    return arrival, spread


def lane(library_text, folder, vdd, codes, delay, bits, ui=UI):
    """Lane waveforms and the CPU seconds of the transient, operating point excluded."""
    deck = ["transistor lane\n", library_text, LANE_OPTIONS]
    deck.append(source_lines(transmitter(bits, IDLE, ui), delay, ui))
    deck.append(lane_instance(codes))
    stop = IDLE + (len(bits) + 2) * ui
    probes = ["v(xlane.xeven.yp)", "v(xlane.xeven.yn)", "v(xlane.xodd.yp)", "v(xlane.xodd.yn)",
              "v(xlane.ck0)", "v(xlane.ck180)", "v(ckdiv)", "v(rstb)", "i(vdd)"]
    probes += [f"v(xlane.{net})" for _, plus, minus in SLICER_NETS.values() for net in (plus, minus)]
    probes += [f"v(dout{bit})" for bit in range(8)] + [f"v(eout{bit})" for bit in range(8)]
    probes += [f"i(v.{path})" for paths in SUPPLIES.values() for path in paths]
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {LANE_STEP:.1e} {stop:.4e}\nwrdata lane.txt {' '.join(probes)}\n"
                "rusage trantime\n.endc\n.end\n")
    log = run_with_fallback("".join(deck), folder)
    return read_table(Path(folder) / "lane.txt", stop), transient_seconds(log)


def run_with_fallback(text, folder):
    """Run a lane deck, and once more with gmin stepping where its operating point failed."""
    try:
        return ngspice.run(text, folder)
    except ngspice.SimulationError:
        log = Path(folder) / "run.log"
        if not log.exists() or "Transient op failed" not in log.read_text():
            raise
    (Path(folder) / "run.log").rename(Path(folder) / "run.source_stepping.log")
    return ngspice.run(text.replace(LANE_OPTIONS, FALLBACK_OPTIONS, 1), folder)


def transient_seconds(log):
    for line in log.splitlines():
        if line.strip().startswith("Transient analysis time"):
            return float(line.split("=")[1])
    raise measure.MeasurementError("the lane run printed no transient analysis time")


def rising_edges(table, net, vdd):
    """Rising crossings of a net through vdd/2 after IDLE."""
    edges = measure.crossings(table["time"], table[f"v({net})"], vdd / 2, rising=True)
    return edges[edges > IDLE]


def capture_edges(table, vdd):
    """Rising edges of ckdiv after IDLE, one a demux word."""
    return rising_edges(table, "ckdiv", vdd)


def words(table, vdd, name):
    """Demux words captured on the rising edges of ckdiv, bit 0 earliest."""
    stream = []
    for edge in capture_edges(table, vdd):
        values = [measure.sample(table["time"], table[f"v({name}{bit})"], [edge])[0] for bit in range(8)]
        stream.extend(measure.levels(values, vdd).tolist())
    return np.array(stream, dtype=np.int8)


def slicer_decisions(table, vdd, ui=UI):
    """Each slicer's clock edges after IDLE and its decision at each, read while the SR latch holds it."""
    time = table["time"]
    decisions = {}
    for slicer, (clock, plus, minus) in SLICER_NETS.items():
        edges = rising_edges(table, f"xlane.{clock}", vdd)
        edges = edges[edges + READ_AFTER * ui <= time[-1]]
        if edges.size == 0:
            raise measure.MeasurementError(f"{clock} never rose after {1e9 * IDLE:.1f} ns")
        high = measure.levels(measure.sample(time, table[f"v(xlane.{plus})"], edges + READ_AFTER * ui), vdd)
        low = measure.levels(measure.sample(time, table[f"v(xlane.{minus})"], edges + READ_AFTER * ui), vdd)

        # outputs that are not complements hold no decision
        decided = np.where(high == 1 - low, high, measure.UNDECIDED).astype(np.int8)
        decisions[slicer] = edges, decided
    return decisions


def carries(bits, made, decided, lags=LAGS):
    """Whether every bit equals one decision, the same lag back from the last made before its word."""
    index = made[:, None] - 1 - np.arange(lags + 1)
    agree = (index >= 0) & (decided[np.maximum(index, 0)] == bits[:, None]) & (bits[:, None] != measure.UNDECIDED)
    return bool(np.any(np.all(agree, axis=0)))


def position_slicers(streams, captures, decisions, start, compared):
    """Slicers whose decisions each word position carries over the whole words of the window.

    A position carries a slicer when its bits match that slicer's decisions
    in every word at one lag. The data and error slicers of a half both
    match where they decided alike over the window, as they do when every
    one fires the error slicer. Slicers of both halves, or none, fail the
    measurement, because then the position's half is not decided.
    """
    captured = np.arange(math.ceil(start / 8), (start + compared) // 8)
    shortest = min(stream.size // 8 for stream in streams.values())
    if captured.size == 0 or captured[-1] >= min(shortest, captures.size):
        raise measure.MeasurementError(f"the window of {compared} bits at {start} holds no whole captured word")
    made = {slicer: np.searchsorted(edges, captures[captured]) for slicer, (edges, _) in decisions.items()}
    carried = {}
    for name, stream in streams.items():
        table = stream[:8 * shortest].reshape(-1, 8)[captured]
        for position in range(8):
            slicers = tuple(slicer for slicer, (_, decided) in decisions.items()
                            if carries(table[:, position], made[slicer], decided))
            halves = {slicer in CK0_SLICERS for slicer in slicers}
            if len(halves) != 1:
                raise measure.MeasurementError(
                    f"{name}{position} carries {' and '.join(slicers) or 'no slicer'} over the window")
            carried[(name, position)] = slicers
    return carried


def model_slicer(name, position):
    """Slicer that the model's slicer view puts at a word position of dout or eout."""
    kind = "d" if name == "dout" else "e"
    return kind + ("e" if position % 2 == model.CK0_PARITY else "o")


def position_mismatches(carried):
    """Positions that do not carry the model's slicer."""
    return sum(model_slicer(name, position) not in slicers for (name, position), slicers in carried.items())


def slicer_samples(table, vdd):
    """Summer output of each half at the rising edges of its own clock."""
    instants, values, halves = [], [], []
    for half, clock in (("even", "ck0"), ("odd", "ck180")):
        edges = rising_edges(table, f"xlane.{clock}", vdd)
        wave = table[f"v(xlane.x{half}.yp)"] - table[f"v(xlane.x{half}.yn)"]
        instants.extend(edges)
        values.extend(measure.sample(table["time"], wave, edges))
        halves.extend([half] * edges.size)
    return np.array(instants), np.array(values), np.array(halves)


def lane_cursors(samples, bits, weights):
    """Cursors h(-1)..h2 of the summer output, both halves together and each alone.

    The summer output holds the tap feedback, which follows the sent bits
    once the decisions are right, so the fit takes it into h1 and h2. The
    taps' signed weights are added back after the fit, so the cursors
    compare with the model's, which have no taps. In the joint fit each
    half keeps an offset of its own, because the two summers differ in theirs.
    """
    back = np.array([0.0, 0.0, weights[0], weights[1]])
    fits = {"joint": measure.fitted_cursors(samples["values"], samples["index"], bits, 1, 2, samples["halves"])}
    for half in ("even", "odd"):
        mine = samples["halves"] == half
        fits[half] = measure.fitted_cursors(samples["values"][mine], samples["index"][mine], bits, 1, 2)
    for fit in fits.values():
        fit["cursors"] = fit["cursors"] + back
    return fits


def cursor_gap(fitted, h, pre):
    """Largest distance between the lane's fitted h(-1), h0, h1 and the model's, fitted cursors from h(-1)."""
    fitted = np.asarray(fitted, dtype=float)
    h = np.asarray(h, dtype=float)
    if fitted.size < 3 or h.size < pre + 2 or pre < 1:
        raise measure.MeasurementError("too few cursors to compare h(-1), h0 and h1")
    gaps = np.abs(fitted[:3] - h[pre - 1:pre + 2])
    if not np.all(np.isfinite(gaps)):
        raise measure.MeasurementError("a cursor of the lane or the model is not finite")
    return float(gaps.max())


def reset_order(table, vdd):
    """First ckdiv rise after rstb is released, and the ck0 rising edges up to it."""
    time = table["time"]
    release = measure.crossings(time, table["v(rstb)"], vdd / 2, rising=True)
    if release.size != 1:
        raise measure.MeasurementError(f"rstb rose {release.size} times, not once")
    ckdiv = measure.crossings(time, table["v(ckdiv)"], vdd / 2, rising=True)
    ckdiv = ckdiv[ckdiv > release[0]]
    if ckdiv.size == 0:
        raise measure.MeasurementError("ckdiv never rose after rstb was released")
    ck0 = measure.crossings(time, table["v(xlane.ck0)"], vdd / 2, rising=True)
    edges = int(np.count_nonzero((ck0 > release[0]) & (ck0 < ckdiv[0])))
    return ckdiv[0] - release[0], edges


def energy_split(table, vdd, bit_rate, start, stop):
    """Average supply current and energy per bit of each cell, its instances summed."""
    split = {}
    for cell, paths in SUPPLIES.items():
        energy = 0.0
        for path in paths:
            column = f"i(v.{path})"
            if column not in table:
                raise measure.MeasurementError(f"the lane table has no column {column}")
            energy += measure.energy_per_bit(table["time"], table[column], vdd, bit_rate, start, stop)
        split[cell] = {"current": energy * bit_rate / vdd, "energy": energy}
    return split


def split_error_pct(split, energy):
    """How far the cells' energies fall from the lane's total, in percent of it."""
    if energy <= 0:
        raise measure.MeasurementError("the lane's energy per bit is not positive")
    total = sum(share["energy"] for share in split.values())
    return 100 * abs(total - energy) / energy


def clock_spacing(table, vdd):
    """Delay from each ck0 rise to the next ck180 rise, and the ck0 duty cycle, after reset."""
    time = table["time"]
    rising = measure.crossings(time, table["v(xlane.ck0)"], vdd / 2, rising=True)
    falling = measure.crossings(time, table["v(xlane.ck0)"], vdd / 2, rising=False)
    odd = measure.crossings(time, table["v(xlane.ck180)"], vdd / 2, rising=True)
    rising = rising[(rising > IDLE) & (rising < odd.max())]
    if rising.size < 10:
        raise measure.MeasurementError("too few ck0 edges after reset")
    spacing = np.array([odd[odd > edge][0] - edge for edge in rising])
    high = np.array([falling[falling > edge][0] - edge for edge in rising[:-1]])
    duty = high / np.diff(rising)
    return spacing, duty


def run(corner, wirescale, rate=RATE):
    ui = bit_time(rate)
    hand = ROOT / "build" / "lane" / (corner if rate == RATE else f"{corner}_{rate / 1e9:g}g")
    folder = Path(os.environ.get("SIGNOFF_DIR", hand))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corners.vdd(corner)
    text = blocks.library(corner, wirescale)

    # codes trained by the logic on the model of this corner
    start = ngspice.cpu_seconds()
    params = blocks.simulate(corner, folder / "blocks", wirescale, rate)
    after_blocks = ngspice.cpu_seconds()
    codes = training.train(params, folder / "training")
    after_training = ngspice.cpu_seconds()

    # noise at the summer output, front end at the trained CTLE code
    front_noise = noise.front_end(text, folder / "noise", vdd, codes["ctle"])
    after_noise = ngspice.cpu_seconds()

    # sampling phase: ck0 on the model's best phase
    arrival, spread = clock_arrival(text, folder / "clock", vdd, ui)
    delay = (IDLE + params["phase"] - arrival) % ui
    after_clock = ngspice.cpu_seconds()

    bits = prbs(7, SETTLE + COMPARED + TAIL_BITS)
    table, transient = lane(text, folder / "lane", vdd, codes, delay, bits, ui)
    after_lane = ngspice.cpu_seconds()

    # bits through the demux
    data = words(table, vdd, "dout")
    result = measure.compare(data, bits, SETTLE, COMPARED, SEARCH)
    errors = words(table, vdd, "eout")
    error_ones, misplaced = measure.misplaced_errors(data, errors, SETTLE + result["latency"], COMPARED)

    # slicer at each word position
    carried = position_slicers({"dout": data, "eout": errors}, capture_edges(table, vdd),
                               slicer_decisions(table, vdd, ui), SETTLE + result["latency"], COMPARED)

    # eye at the data slicer inputs, energy over the same bits
    instants, values, halves = slicer_samples(table, vdd)
    eye = measure.half_eyes(instants, values, halves, bits, SETTLE, COMPARED, SEARCH)
    energy = measure.energy_per_bit(table["time"], -table["i(vdd)"], vdd, 1 / ui, eye["start"], eye["stop"])
    split = energy_split(table, vdd, 1 / ui, eye["start"], eye["stop"])

    # the model's noiseless eye on the same bits, codes and phase
    model_eye = model.model_eye(params, bits, codes, params["phase"], SETTLE, COMPARED)
    model_error = model.model_error_pct(model_eye, eye["worst"])
    h = params["cursors"][str(codes["ctle"])]
    h_odd = params["cursors_odd"][str(codes["ctle"])]
    pre = params["pre"]

    # cursors of the summer output against the model's
    samples = eye["samples"]
    weights = [codes["tap1"] * params["tap_lsb"][0], codes["tap2"] * params["tap_lsb"][1]]
    fits = lane_cursors(samples, bits, weights)

    # eye with the sampling instants moved about the model's phase
    reach = round(ui / 2 / SCAN_STEP)
    offsets = np.arange(-reach, reach + 1) * SCAN_STEP
    waves = {half: table[f"v(xlane.x{half}.yp)"] - table[f"v(xlane.x{half}.yn)"] for half in ("even", "odd")}
    scan = measure.eye_scan(table["time"], waves, samples["instants"], samples["halves"], bits[samples["index"]],
                            offsets)
    peak = int(np.argmax(scan))

    # reset order and clock phases
    reset_delay, reset_edges = reset_order(table, vdd)
    spacing, duty = clock_spacing(table, vdd)

    # waveforms for the eye plot, kept in the run folder only
    order = np.argsort(instants, kind="stable")
    first = SETTLE + eye["offset"]
    np.savez_compressed(
        folder / "eye.npz", time=table["time"],
        even=table["v(xlane.xeven.yp)"] - table["v(xlane.xeven.yn)"],
        odd=table["v(xlane.xodd.yp)"] - table["v(xlane.xodd.yn)"],
        instants=instants[order], halves=halves[order],
        sent=np.array([bits[index - eye["offset"]] if 0 <= index - eye["offset"] < bits.size else -1
                       for index in range(instants.size)]),
        window=np.array([first, first + COMPARED]),
        corner=corner, eye_mv=1e3 * eye["worst"], errors=result["errors"], bits=result["bits"])
    print(f"{result['errors']} errors in {result['bits']} compared bits of PRBS7 at {corner}"
          f" (transistor lane, {SETTLE} settling bits first)")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {1e3 * eye['worst']:.2f}")
    print(f"eye_even_mv = {1e3 * eye['eyes']['even']:.2f}")
    print(f"eye_odd_mv = {1e3 * eye['eyes']['odd']:.2f}")
    print(f"energy_pj_per_bit = {1e12 * energy:.4f}")
    print(f"latency_bits = {result['latency']}")
    print(f"error_slicer_ones = {error_ones}")
    print(f"misplaced_error_bits = {misplaced}")
    for (name, position), slicers in carried.items():
        print(f"{name}{position}_ck0 = {int(slicers[0] in CK0_SLICERS)}")
    print(f"demux_position_mismatches = {position_mismatches(carried)}")
    print(f"demux_positions_both_kinds = {sum(len(slicers) > 1 for slicers in carried.values())}")
    print(f"ctle_code = {codes['ctle']}")
    print(f"tap1_code = {codes['tap1']}")
    print(f"tap2_code = {codes['tap2']}")
    print(f"threshold_code = {codes['threshold']}")
    print(f"level_code = {codes['level']}")
    print(f"level_full_scale = {1 if codes['status'] & training.LEVEL_FULL_SCALE else 0}")
    for slicer in model.SLICERS:
        print(f"trim_{slicer}_code = {codes['trim'][slicer]}")
    for name, index in CURSOR_NAMES:
        print(f"model_{name}_mv = {1e3 * h[pre + index]:.2f}")
    for name, index in CURSOR_NAMES:
        print(f"lsq_{name}_mv = {1e3 * fits['joint']['cursors'][1 + index]:.2f}")
    print(f"lsq_residual_mv = {1e3 * fits['joint']['residual']:.2f}")
    print(f"cursor_gap_mv = {1e3 * cursor_gap(fits['joint']['cursors'], h, pre):.2f}")
    for half in ("even", "odd"):
        for name, index in CURSOR_NAMES:
            print(f"lsq_{half}_{name}_mv = {1e3 * fits[half]['cursors'][1 + index]:.2f}")
        print(f"lsq_{half}_residual_mv = {1e3 * fits[half]['residual']:.2f}")
    for name, index in CURSOR_NAMES:
        print(f"model_odd_{name}_mv = {1e3 * h_odd[pre + index]:.2f}")
    print(f"tap1_weight_mv = {1e3 * weights[0]:.2f}")
    print(f"tap2_weight_mv = {1e3 * weights[1]:.2f}")
    print(f"h2_left_mv = {1e3 * abs(fits['joint']['cursors'][3] - weights[1]):.2f}")
    print(f"model_eye_mv = {1e3 * model_eye:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"noise_rms_mv = {1e3 * front_noise['rms']:.3f}")
    print(f"noise_band_change_pct = {front_noise['band_change_pct']:.2f}")
    for block, share in front_noise["shares"].items():
        print(f"noise_share_{block}_pct = {share:.2f}")
    print(f"main_cursor_over_noise = {noise.main_cursor_over_noise(h[pre], front_noise['rms']):.2f}")
    print(f"eye_peak_mv = {1e3 * scan[peak]:.2f}")
    print(f"eye_peak_offset_ps = {1e12 * offsets[peak]:.0f}")
    print(f"model_phase_ps = {1e12 * params['phase']:.2f}")
    print(f"eye_peak_phase_ps = {1e12 * (params['phase'] + offsets[peak]):.2f}")
    print(f"clock_delay_ps = {1e12 * delay:.2f}")
    print(f"ck0_arrival_spread_ps = {1e12 * spread:.3f}")
    print(f"rstb_to_ckdiv_ps = {1e12 * reset_delay:.1f}")
    print(f"ck0_edges_to_ckdiv = {reset_edges}")
    print(f"ck180_after_ck0_ps = {1e12 * spacing.mean():.2f}")
    print(f"ck180_after_ck0_min_ps = {1e12 * spacing.min():.2f}")
    print(f"ck180_after_ck0_max_ps = {1e12 * spacing.max():.2f}")
    print(f"ck0_duty_pct = {100 * duty.mean():.2f}")
    for cell, share in split.items():
        print(f"current_{cell}_ma = {1e3 * share['current']:.4f}")
    for cell, share in split.items():
        print(f"energy_{cell}_pj_per_bit = {1e12 * share['energy']:.5f}")
    print(f"energy_split_sum_pj_per_bit = {1e12 * sum(share['energy'] for share in split.values()):.4f}")
    print(f"energy_split_error_pct = {split_error_pct(split, energy):.3f}")
    print(f"cpu_seconds_per_bit = {transient / bits.size:.3f}")
    print(f"cpu_blocks_seconds = {after_blocks - start:.1f}")
    print(f"cpu_training_seconds = {after_training - after_blocks:.1f}")
    print(f"cpu_noise_seconds = {after_noise - after_training:.1f}")
    print(f"cpu_clock_seconds = {after_clock - after_noise:.1f}")
    print(f"cpu_lane_seconds = {after_lane - after_clock:.1f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wirescale", type=float, default=float(os.environ.get("SIGNOFF_WIRESCALE", 1.0)))
    parser.add_argument("--rate", type=float, default=RATE, help="bit rate in bit/s")
    args = parser.parse_args()
    try:
        status = run(args.corner, args.wirescale, args.rate)
    except (ngspice.SimulationError, measure.MeasurementError, training.TrainingError, OSError,
            ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
