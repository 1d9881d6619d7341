import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import corners, measure, ngspice  # noqa: E402
from kalvex.prbs import prbs  # noqa: E402

UI = 80e-12
SETTLE = 20
COMPARED = 254
SEARCH = 64
TAIL_BITS = 40

# bench transmitter: 450 mVppd into a matched load is 225 mV of EMF per side
AMPLITUDE = 0.225
RAMP = 25e-12 / 0.6
IDLE = 2e-9
RESET = 0.4e-9

# bench clock, each side through 50 ohm
CLOCK_LOW = 0.2
CLOCK_HIGH = 0.5
CLOCK_EDGE = 20e-12

# ngspice caps the time step at the print step. 4 ps moved a pulse response by
# about 1 mV against 1 ps, and the lane's inner eye by 0.4 mV against 2 ps
PULSE_STEP = 4e-12
LANE_STEP = 4e-12

LEVELS = ("gain_stage", "rx_afe", "dfe_half", "rx_lane")
TAP_BITS = 6


def library(corner, wirescale):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        text = f".include {header}\n.include {netlist}\n.param wirescale={wirescale}\n"
    else:
        from kalvex.handsim import library as hand_library

        text = hand_library(wirescale, corner)
    # the varactors and the flops' dynamic nodes have no dc path while the
    # clocks stand still, so the operating point needs 10 Gohm shunts and a
    # 100 uV tolerance
    text += ".options rshunt=1e10 vntol=1e-4\n"
    for level in LEVELS:
        text += f".include {ROOT / 'spice' / (level + '.sp')}\n"
    text += f".include {ROOT / 'channel' / 'channel.sp'}\n"
    return text


def pwl(name, plus, minus, points):
    pairs = " ".join(f"{time:.6e} {value:.5f}" for time, value in points)
    words = pairs.split(" ")
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return f"{name} {plus} {minus} PWL(" + "\n+ ".join(lines) + ")\n"


def transmitter(bits, start):
    """Differential EMF points of NRZ bits with linear edges, zero before start."""
    points = [(0.0, 0.0), (start, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = AMPLITUDE if bit else -AMPLITUDE
        edge = start + index * UI
        if target != level:
            points.append((edge + RAMP, target))
            level = target
        points.append((edge + UI, level))
    return points


def source_lines(points, delay):
    plus = [(time, value) for time, value in points]
    minus = [(time, -value) for time, value in points]
    vdd = "{vdd}"
    return (
        pwl("vtxp", "txe_p", "0", plus)
        + pwl("vtxn", "txe_n", "0", minus)
        + "rtxp txe_p txp 50\nrtxn txe_n txn 50\n"
        + "xchannel txp txn padp padn channel\n"
        + f"vckp cke_p 0 PULSE({CLOCK_LOW} {CLOCK_HIGH} {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE}"
        + f" {UI - CLOCK_EDGE:.4e} {2 * UI:.4e})\n"
        + f"vckn cke_n 0 PULSE({CLOCK_LOW} {CLOCK_HIGH} {delay + UI:.4e} {CLOCK_EDGE} {CLOCK_EDGE}"
        + f" {UI - CLOCK_EDGE:.4e} {2 * UI:.4e})\n"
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
    words += code_bits(codes["tap1"], TAP_BITS) + code_bits(codes["tap2"], TAP_BITS)
    for slicer in ("de", "ee", "do", "eo"):
        words += signed_trim(codes["trim"][slicer])
    words += code_bits(abs(codes["threshold"]), TAP_BITS) + ["vdd" if codes["threshold"] < 0 else "0"]
    words += [f"dout{bit}" for bit in range(7, -1, -1)] + [f"eout{bit}" for bit in range(7, -1, -1)]
    words += ["ckdiv", "vdd", "0", "rx_lane"]
    lines = [" ".join(words[index:index + 12]) for index in range(0, len(words), 12)]
    return "\n+ ".join(lines) + "\n"


def read_table(path, stop):
    """Columns of a wrdata file, which must reach the end of the transient."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path} holds no usable table")
    if data[-1, 0] < 0.999 * stop:
        raise measure.MeasurementError(f"{path} ends at {data[-1, 0]:.3e} s, before {stop:.3e} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def weights(library_text, folder, vdd):
    """Tap weight per LSB of each tap and the threshold step, from one operating point."""
    half = "vdd 0 " + " ".join(["0"] * 12)
    lines = [
        "tap and threshold weights\n",
        library_text,
        f"vdd vdd 0 {{vdd}}\nvbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\nvcm cm 0 0.5\n",
        "xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias\n",
    ]
    for tap, index in (("tap1", 0), ("tap2", 6)):
        for sign, bits in (("up", "vdd 0"), ("down", "0 vdd")):
            codes = ["0"] * 12
            codes[index] = "vdd"
            d1 = bits if tap == "tap1" else "0 vdd"
            d2 = bits if tap == "tap2" else "0 vdd"
            lines.append(
                f"x{tap}{sign} cm cm {tap}{sign}p {tap}{sign}n {d1} {d2} {' '.join(codes)} nb_sum vdd 0 summer\n"
            )
    lines.append(f"xthreshold {' '.join(['0'] * 6)} vdd 0 0 0 0 0 0 thp thn nb_ref vdd 0 slicer_ref\n")
    lines.append(
        ".control\nop\n"
        "print v(tap1upp)-v(tap1upn) v(tap1downp)-v(tap1downn) v(tap2upp)-v(tap2upn)"
        " v(tap2downp)-v(tap2downn) v(thp)-v(thn)\n.endc\n.end\n"
    )
    log = ngspice.run("".join(lines), folder)
    values = {}
    for line in log.splitlines():
        if "=" in line and line.strip().startswith("v("):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    try:
        tap1 = (values["v(tap1downp)-v(tap1downn)"] - values["v(tap1upp)-v(tap1upn)"]) / 2 / 32
        tap2 = (values["v(tap2downp)-v(tap2downn)"] - values["v(tap2upp)-v(tap2upn)"]) / 2 / 32
        step = values["v(thp)-v(thn)"] / 32
    except KeyError as missing:
        raise measure.MeasurementError(f"weight run printed no {missing}") from None
    for name, value in (("tap 1", tap1), ("tap 2", tap2), ("threshold", step)):
        if not value > 0:
            raise measure.MeasurementError(f"{name} weight {value:.3e} V is not positive")
    return tap1, tap2, step


def pulse_responses(library_text, folder, vdd, codes):
    """Summer output for one transmitted UI at each CTLE code, taps off and clocks stopped."""
    start = 0.5e-9
    stop = start + 3e-9
    points = [(0.0, 0.0), (start, 0.0), (start + RAMP, AMPLITUDE), (start + UI, AMPLITUDE),
              (start + UI + RAMP, 0.0)]
    deck = ["pulse response\n", library_text]
    deck.append(pwl("vtxp", "txe_p", "0", points))
    deck.append(pwl("vtxn", "txe_n", "0", [(time, -value) for time, value in points]))
    deck.append("rtxp txe_p txp 50\nrtxn txe_n txn 50\nxchannel txp txn padp padn channel\n")
    deck.append("vdd vdd 0 {vdd}\nvbg vbg_source 0 0.4\nrbg vbg_source vbg 1k\n")
    deck.append("vcode2 c2 0 0\nvcode1 c1 0 0\nvcode0 c0 0 0\n")
    deck.append("xbias vbg nb_ctle nb_gain nb_doc nb_sum nb_ref vdd 0 rx_bias\n")
    deck.append("xafe padp padn sp sn c2 c1 c0 0 nb_ctle nb_gain nb_doc vdd 0 rx_afe\n")
    # one summer loaded by its two slicers, held in reset, with a fixed reference
    zeros = " ".join(["0"] * 12)
    deck.append("vref ref 0 0.5\n")
    deck.append(f"xsum sp sn yp yn 0 vdd 0 vdd {zeros} nb_sum vdd 0 summer\n")
    deck.append("xdata yp yn ref ref 0 dp dn vdd 0 strongarm\nxerror yp yn ref ref 0 ep en vdd 0 strongarm\n")
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n")
    for code in codes:
        for bit, name in ((4, "vcode2"), (2, "vcode1"), (1, "vcode0")):
            deck.append(f"alter {name} dc = {vdd if code & bit else 0}\n")
        deck.append(f"tran {PULSE_STEP:.1e} {stop:.4e}\n")
        deck.append(f"wrdata pulse{code}.txt v(yp) v(yn)\n")
    deck.append(".endc\n.end\n")
    ngspice.run("".join(deck), folder)
    responses = {}
    for code in codes:
        table = read_table(Path(folder) / f"pulse{code}.txt", stop)
        responses[code] = (table["time"] - start, table["v(yp)"] - table["v(yn)"])
    return responses


def cursors(time, wave):
    """Main cursor instant and the cursors one UI apart around it."""
    baseline = wave[time < 0].mean() if (time < 0).any() else wave[0]
    wave = wave - baseline
    peak = time[np.argmax(wave)]
    offsets = np.arange(-2, 16)
    values = measure.sample(time, wave, peak + offsets * UI)
    return peak, dict(zip(offsets.tolist(), values.tolist()))


def choose(responses, tap1_lsb, tap2_lsb, step):
    """CTLE code, tap codes and threshold from the pulse responses.

    The estimate takes the code whose eye after two ideal taps is widest:
    h0 less every cursor that the taps cannot cancel and the taps' rounding.
    The error slicers sit at half the data level, where every one fires them
    and no zero can, so an error bit paired with the wrong data bit shows.
    """
    best = None
    for code, (time, wave) in responses.items():
        peak, values = cursors(time, wave)
        tap1 = int(np.clip(round(values[1] / tap1_lsb), 0, 2 ** TAP_BITS - 1))
        tap2 = int(np.clip(round(values[2] / tap2_lsb), 0, 2 ** TAP_BITS - 1))
        residual = sum(abs(value) for offset, value in values.items() if offset not in (0, 1, 2))
        residual += abs(values[1] - tap1 * tap1_lsb) + abs(values[2] - tap2 * tap2_lsb)
        eye = values[0] - residual
        choice = {"ctle": code, "tap1": tap1, "tap2": tap2, "peak": peak, "h0": values[0],
                  "h1": values[1], "h2": values[2], "estimate": eye,
                  "threshold": int(np.clip(round(values[0] / 2 / step), 0, 2 ** TAP_BITS - 1))}
        if best is None or eye > best["estimate"]:
            best = choice
    return best


def clock_arrival(library_text, folder):
    """First rising crossing of ck0 inside the lane with no clock delay, data held still."""
    deck = ["clock arrival\n", library_text]
    deck.append(source_lines([(0.0, 0.0)], 0.0))
    deck.append(lane_instance({"ctle": 0, "tap1": 0, "tap2": 0, "threshold": 0,
                               "trim": {"de": 0, "ee": 0, "do": 0, "eo": 0}}))
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\ntran 2p 1.6n\n"
                "wrdata clock.txt v(xlane.ck0)\n.endc\n.end\n")
    ngspice.run("".join(deck), folder)
    table = read_table(Path(folder) / "clock.txt", 1.6e-9)
    return table


def lane(library_text, folder, vdd, codes, delay, bits):
    deck = ["transistor lane\n", library_text]
    deck.append(source_lines(transmitter(bits, IDLE), delay))
    deck.append(lane_instance(codes))
    stop = IDLE + (len(bits) + 2) * UI
    probes = ["v(xlane.xeven.yp)", "v(xlane.xeven.yn)", "v(xlane.xodd.yp)", "v(xlane.xodd.yn)",
              "v(xlane.ck0)", "v(xlane.ck180)", "v(ckdiv)", "i(vdd)"]
    probes += [f"v(dout{bit})" for bit in range(8)] + [f"v(eout{bit})" for bit in range(8)]
    deck.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {LANE_STEP:.1e} {stop:.4e}\nwrdata lane.txt {' '.join(probes)}\n.endc\n.end\n")
    ngspice.run("".join(deck), folder)
    return read_table(Path(folder) / "lane.txt", stop)


def words(table, vdd, name):
    """Demux words captured on the rising edges of ckdiv, bit 0 earliest."""
    edges = measure.crossings(table["time"], table["v(ckdiv)"], vdd / 2, rising=True)
    edges = edges[edges > IDLE]
    stream = []
    for edge in edges:
        values = [measure.sample(table["time"], table[f"v({name}{bit})"], [edge])[0] for bit in range(8)]
        stream.extend(measure.levels(values, vdd).tolist())
    return np.array(stream, dtype=np.int8)


def slicer_samples(table, vdd):
    """Summer output at every sampling instant, even and odd interleaved in time."""
    samples = []
    for half, clock in (("even", "ck0"), ("odd", "ck180")):
        instants = measure.crossings(table["time"], table[f"v(xlane.{clock})"], vdd / 2, rising=True)
        instants = instants[instants > IDLE]
        wave = table[f"v(xlane.x{half}.yp)"] - table[f"v(xlane.x{half}.yn)"]
        values = measure.sample(table["time"], wave, instants)
        samples.extend(zip(instants, values, [half] * len(instants)))
    samples.sort()
    return samples


def run(corner, wirescale):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners.corners()[corner]["vdd"]))
    text = library(corner, wirescale)

    # codes from the transistor pulse response at this corner
    tap1_lsb, tap2_lsb, step = weights(text, folder / "weights", vdd)
    responses = pulse_responses(text, folder / "pulse", vdd, range(8))
    codes = choose(responses, tap1_lsb, tap2_lsb, step)
    codes["trim"] = {"de": 0, "ee": 0, "do": 0, "eo": 0}

    # sampling phase: put the clock edges on the pulse peak
    clock = clock_arrival(text, folder / "clock")
    arrival = measure.crossings(clock["time"], clock["v(xlane.ck0)"], vdd / 2, rising=True)
    arrival = arrival[arrival > RESET]
    if arrival.size == 0:
        raise measure.MeasurementError("ck0 never rose in the clock run")
    delay = (IDLE + codes["peak"] - arrival[0]) % UI

    bits = prbs(7, SETTLE + COMPARED + TAIL_BITS)
    table = lane(text, folder / "lane", vdd, codes, delay, bits)

    # bits through the demux
    data = words(table, vdd, "dout")
    result = measure.compare(data, bits, SETTLE, COMPARED, SEARCH)
    errors = words(table, vdd, "eout")
    window = slice(SETTLE + result["latency"], SETTLE + result["latency"] + COMPARED)
    error_ones = int(np.count_nonzero(errors[window] == 1))
    misplaced = int(np.count_nonzero((errors[window] == 1) & (data[window] != 1)))

    # eye at the data slicer inputs
    samples = slicer_samples(table, vdd)
    decided = np.array([1 if value > 0 else 0 for _, value, _ in samples], dtype=np.int8)
    offset, _ = measure.align(decided, bits, SETTLE, COMPARED, SEARCH)
    eyes = []
    for half in ("even", "odd"):
        chosen = [(value, bits[index - offset]) for index, (_, value, name) in enumerate(samples)
                  if name == half and SETTLE + offset <= index < SETTLE + offset + COMPARED]
        values, sent = zip(*chosen)
        eyes.append(measure.inner_eye(values, sent))

    # energy over the compared bits
    start = samples[SETTLE + offset][0]
    stop = samples[min(SETTLE + offset + COMPARED, len(samples) - 1)][0]
    energy = measure.energy_per_bit(table["time"], -table["i(vdd)"], vdd, 1 / UI, start, stop)

    # waveforms for the eye plot, kept in the run folder only
    np.savez_compressed(
        folder / "eye.npz", time=table["time"],
        even=table["v(xlane.xeven.yp)"] - table["v(xlane.xeven.yn)"],
        odd=table["v(xlane.xodd.yp)"] - table["v(xlane.xodd.yn)"],
        instants=np.array([instant for instant, _, _ in samples]),
        halves=np.array([name for _, _, name in samples]),
        sent=np.array([bits[index - offset] if 0 <= index - offset < bits.size else -1
                       for index in range(len(samples))]),
        window=np.array([SETTLE + offset, SETTLE + offset + COMPARED]),
        corner=corner, eye_mv=1e3 * measure.worst(eyes), errors=result["errors"], bits=result["bits"])
    print(f"{result['errors']} errors in {result['bits']} compared bits of PRBS7 at {corner}"
          f" (transistor lane, {SETTLE} settling bits first)")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {1e3 * measure.worst(eyes):.2f}")
    print(f"energy_pj_per_bit = {1e12 * energy:.4f}")
    print(f"latency_bits = {result['latency']}")
    print(f"error_slicer_ones = {error_ones}")
    print(f"misplaced_error_bits = {misplaced}")
    print(f"ctle_code = {codes['ctle']}")
    print(f"tap1_code = {codes['tap1']}")
    print(f"tap2_code = {codes['tap2']}")
    print(f"threshold_code = {codes['threshold']}")
    print(f"cursor_h0_mv = {1e3 * codes['h0']:.2f}")
    print(f"cursor_h1_mv = {1e3 * codes['h1']:.2f}")
    print(f"cursor_h2_mv = {1e3 * codes['h2']:.2f}")
    print(f"clock_delay_ps = {1e12 * delay:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wirescale", type=float, default=1.0)
    args = parser.parse_args()
    try:
        status = run(args.corner, args.wirescale)
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
