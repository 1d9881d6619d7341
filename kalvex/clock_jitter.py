import math
from pathlib import Path

import numpy as np

from kalvex import blocks, measure, ngspice, noise

# each stage of a chain as (input, output, the edge of the output that makes the rising
# clock edge, own devices). The two differential stages are shared by both chains, with
# their nodes as (plus, minus) pairs; the second stage owns the keeper between its outputs
RECEIVER = ("xbuf.n1tp", "xbuf.n1tn", "xbuf.n1pp", "xbuf.n1pn", "xbuf.n1np", "xbuf.n1nn", "xbuf.r1", "xbuf.r2")
SECOND = ("xbuf.n2tp", "xbuf.n2tn", "xbuf.n2pp", "xbuf.n2pn", "xbuf.n2np", "xbuf.n2nn", "xbuf.r3", "xbuf.r4",
          "xbuf.n5p", "xbuf.n5n", "xbuf.n6p", "xbuf.n6n")
CHAINS = {
    "ck0": (
        (("ckinp", "ckinn"), ("xbuf.bp", "xbuf.bn"), False, RECEIVER),
        (("xbuf.bp", "xbuf.bn"), ("xbuf.cp", "xbuf.cn"), True, SECOND),
        ("xbuf.cp", "xbuf.dp", False, ("xbuf.n3pp", "xbuf.n3pn")),
        ("xbuf.dp", "ck0", True, ("xbuf.n4pp", "xbuf.n4pn")),
    ),
    "ck180": (
        (("ckinn", "ckinp"), ("xbuf.bn", "xbuf.bp"), False, RECEIVER),
        (("xbuf.bn", "xbuf.bp"), ("xbuf.cn", "xbuf.cp"), True, SECOND),
        ("xbuf.cn", "xbuf.dn", False, ("xbuf.n3np", "xbuf.n3nn")),
        ("xbuf.dn", "ck180", True, ("xbuf.n4np", "xbuf.n4nn", "xbuf.n7p", "xbuf.n7n")),
    ),
}

# the servo holds a stage output at vdd/2 in the operating point only: its
# integrator's 1 F leaves the loop gain far below one from 1 Hz up. At ff the
# stage 3 PMOS holds dp so hard that 1e-6 A/V left ck0 6 mV short of vdd/2
SERVO = ("vservo{name} servo_mid{name} 0 {{vdd/2}}\n"
         "gsense{name} 0 servo{name} {output} servo_mid{name} 1\n"
         "rservo{name} servo{name} 0 1e9\ncservo{name} servo{name} 0 1\n"
         "ginject{name} {input} 0 servo{name} 0 1e-4\n")

HELD = 1e-3

# the servo's gain stalls Newton's first iterations, so the operating point starts with gmin stepping
OPTIONS = ".options noopiter\n"


class JitterError(measure.MeasurementError):
    pass


def differential(node):
    return not isinstance(node, str)


def quiet_deck(library_text, ui):
    """The clock deck with both clock inputs at their mid level in the operating point, and no analyses."""
    lines = []
    for line in blocks.clock_deck(library_text, ui).splitlines(keepends=True):
        if line.startswith(".control"):
            break
        if line.startswith("vckp "):
            line = line.replace(" pulse(", f" dc {blocks.CLOCK_MID} ac 1 pulse(")
        if line.startswith("vckn "):
            line = line.replace(" pulse(", f" dc {blocks.CLOCK_MID} pulse(")
        lines.append(line)
    return "".join(lines)


def stage_deck(library_text, ui, index, chain):
    """Both chains' stage `index` at its crossing, noise at the given chain's stage output.

    With both clock inputs at one level the two differential stages rest
    balanced, their outputs crossing, so they need no help. The inverters
    after them rest wherever the common mode of cp and cn puts them, so each
    is held at vdd/2 on its own by a DC servo into its input, both chains at
    once, because their inputs share the keepers.
    """
    text = [quiet_deck(library_text, ui)]
    output = CHAINS[chain][index][1]
    if not differential(output):
        for name, stages in CHAINS.items():
            source, held, _, _ = stages[index]
            text.append(SERVO.format(name=name, input=source, output=held))
    text.append(noise.OPTIONS + OPTIONS)
    text.append(".control\nop\n")
    if differential(output):
        text.append(f"print v({output[0]}) v({output[1]})\n")
        probe = f"v({output[0]},{output[1]})"
    else:
        text.append(f"print v({output})\n")
        probe = f"v({output})"
    text.append(f"noise {probe} vckp dec {noise.POINTS_PER_DECADE} {noise.BAND[0]:.4e} {noise.BAND[1]:.4e} 1\n")
    text.append("setplot noise2\nprint all\n.endc\n.end\n")
    return "".join(text)


def own_noise(log, devices):
    """rms output noise of the listed devices alone, from the noise summary."""
    _, contributions = noise.device_totals(log)
    found = {}
    for device, value in contributions.items():
        path = noise.instance_path(device)
        if path in devices:
            found[path] = value
    missing = [device for device in devices if device not in found]
    if missing:
        raise JitterError(f"the noise summary gives no {', '.join(missing)}")
    return math.sqrt(sum(value ** 2 for value in found.values()))


def held_level(log, node, vdd):
    """The operating point of a stage output: a single node at vdd/2, or a pair at one level."""
    if differential(node):
        values = blocks.printed(log, [f"v({name})" for name in node])
        split = values[f"v({node[0]})"] - values[f"v({node[1]})"]
        if abs(split) > HELD:
            raise JitterError(f"{node[0]} and {node[1]} rest {1e3 * split:.2f} mV apart, not balanced")
        return values[f"v({node[0]})"]
    values = blocks.printed(log, [f"v({node})"])
    level = values[f"v({node})"]
    if abs(level - vdd / 2) > HELD:
        raise JitterError(f"the servo left {node} at {level:.4f} V, not vdd/2")
    return level


def stage_wave(table, node, vdd):
    """A stage output from the transient and the level at which it crosses."""
    if differential(node):
        return table[f"v({node[0]})"] - table[f"v({node[1]})"], 0.0
    return table[f"v({node})"], vdd / 2


def slew(time, wave, level, rising, after):
    """Mean magnitude of the slope where a waveform crosses a level in one direction, after a time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = measure.crossings(time, wave, level, rising=rising)
    instants = instants[instants > after]
    if instants.size < 3:
        raise JitterError("too few crossings to measure the slew")
    slope = np.interp(instants, time, np.gradient(wave, time))
    if np.any(slope * (1 if rising else -1) <= 0):
        raise JitterError("a crossing has a slope of the wrong sign")
    return float(np.mean(np.abs(slope)))


def chain_jitter(noises, slews):
    """rms jitter of a chain: each stage's noise over its slew, stages in quadrature."""
    noises = np.asarray(noises, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if noises.shape != slews.shape or noises.size == 0:
        raise JitterError("each stage needs one noise and one slew")
    if np.any(noises < 0) or np.any(slews <= 0) or not np.all(np.isfinite(noises / slews)):
        raise JitterError("stage noise must be positive and slews above zero")
    return float(math.sqrt(np.sum((noises / slews) ** 2)))


def simulate(library_text, folder, vdd, ui=blocks.UI):
    """rms jitter of ck0 and ck180 from clk_buf's own noise, the worse of the two and every stage's part."""
    folder = Path(folder)
    nodes = []
    for stages in CHAINS.values():
        for stage in stages:
            for node in (stage[1] if differential(stage[1]) else (stage[1],)):
                if "." in node and f"v({node})" not in nodes:
                    nodes.append(f"v({node})")
    ngspice.run(blocks.clock_deck(library_text, ui, nodes), folder / "transient")
    table = blocks.read_table(folder / "transient" / "clock.txt", blocks.CLOCK_STOP)

    result = {"stages": {}}
    shared = {}
    for chain, stages in CHAINS.items():
        noises, slews = [], []
        for index, (_, output, rising, devices) in enumerate(stages):
            # a differential stage is the same in both chains, so its noise is run once
            key = (index, frozenset(output) if differential(output) else output)
            if key not in shared:
                log = ngspice.run(stage_deck(library_text, ui, index, chain), folder / f"{chain}_stage{index + 1}")
                held_level(log, output, vdd)
                shared[key] = own_noise(log, devices)
            noises.append(shared[key])
            wave, level = stage_wave(table, output, vdd)
            slews.append(slew(table["time"], wave, level, rising, blocks.CLOCK_SETTLED))
            name = output if not differential(output) else f"{output[0]}-{output[1]}"
            result["stages"][name] = {"noise": noises[-1], "slew": slews[-1], "jitter": noises[-1] / slews[-1]}
        result[chain] = chain_jitter(noises, slews)
    result["rms"] = max(result["ck0"], result["ck180"])
    return result
