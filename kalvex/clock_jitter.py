import math
from pathlib import Path

import numpy as np

from kalvex import blocks, measure, ngspice, noise

# each stage of a chain as (input node, output node, the edge of the output that makes the
# rising clock edge, own devices); the second stage owns the keeper that drives its output
CHAINS = {
    "ck0": (
        ("xbuf.ap", "xbuf.bp", False, ("xbuf.n1pp", "xbuf.n1pn", "xbuf.r1")),
        ("xbuf.bp", "xbuf.cp", True, ("xbuf.n2pp", "xbuf.n2pn", "xbuf.n6p", "xbuf.n6n")),
        ("xbuf.cp", "xbuf.dp", False, ("xbuf.n3pp", "xbuf.n3pn")),
        ("xbuf.dp", "ck0", True, ("xbuf.n4pp", "xbuf.n4pn")),
    ),
    "ck180": (
        ("xbuf.an", "xbuf.bn", False, ("xbuf.n1np", "xbuf.n1nn", "xbuf.r2")),
        ("xbuf.bn", "xbuf.cn", True, ("xbuf.n2np", "xbuf.n2nn", "xbuf.n5p", "xbuf.n5n")),
        ("xbuf.cn", "xbuf.dn", False, ("xbuf.n3np", "xbuf.n3nn")),
        ("xbuf.dn", "ck180", True, ("xbuf.n4np", "xbuf.n4nn")),
    ),
}

# the servo holds a stage output at vdd/2 in the operating point only: its
# integrator's 1 F leaves the loop gain far below one from 1 mHz up
SERVO = ("vservo{name} servo_mid{name} 0 {{vdd/2}}\n"
         "gsense{name} 0 servo{name} {output} servo_mid{name} 1\n"
         "rservo{name} servo{name} 0 1e9\ncservo{name} servo{name} 0 1\n"
         "ginject{name} {input} 0 servo{name} 0 1e-6\n")

HELD = 1e-3

# the servo's gain stalls Newton's first iterations, so the operating point starts with gmin stepping
OPTIONS = ".options noopiter\n"


class JitterError(measure.MeasurementError):
    pass


def quiet_deck(library_text, ui):
    """The clock deck with neither its initial conditions nor its analyses."""
    lines = []
    for line in blocks.clock_deck(library_text, ui).splitlines(keepends=True):
        if line.startswith(".control"):
            break
        if line.startswith("vckp "):
            line = line.replace(" pulse(", " ac 1 pulse(")
        if not line.lower().startswith(".ic"):
            lines.append(line)
    return "".join(lines)


def stage_deck(library_text, ui, index, chain):
    """Both chains' stage `index` held at its crossing, noise at the given chain's stage output.

    A single operating point with every stage at its crossing does not
    exist: the receivers self-bias at their own trip points, and the one-fin
    imbalance of the second stage then rails cp, cn and everything after
    them. Each stage is therefore held at vdd/2 on its own by a DC servo
    into its input, both chains at once, because their outputs cross
    together and share the keepers.
    """
    text = [quiet_deck(library_text, ui)]
    for name, stages in CHAINS.items():
        source, output, _, _ = stages[index]
        text.append(SERVO.format(name=name, input=source, output=output))
    output = CHAINS[chain][index][1]
    text.append(noise.OPTIONS + OPTIONS)
    text.append(".control\nop\n")
    text.append(f"print v({output})\n")
    text.append(f"noise v({output}) vckp dec {noise.POINTS_PER_DECADE} {noise.BAND[0]:.4e} {noise.BAND[1]:.4e} 1\n")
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
    values = blocks.printed(log, [f"v({node})"])
    level = values[f"v({node})"]
    if abs(level - vdd / 2) > HELD:
        raise JitterError(f"the servo left {node} at {level:.4f} V, not vdd/2")
    return level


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
    probes = [f"v({stage[1]})" for stages in CHAINS.values() for stage in stages if "." in stage[1]]
    ngspice.run(blocks.clock_deck(library_text, ui, probes), folder / "transient")
    table = blocks.read_table(folder / "transient" / "clock.txt", blocks.CLOCK_STOP)

    result = {"stages": {}}
    for chain, stages in CHAINS.items():
        noises, slews = [], []
        for index, (_, output, rising, devices) in enumerate(stages):
            log = ngspice.run(stage_deck(library_text, ui, index, chain), folder / f"{chain}_stage{index + 1}")
            held_level(log, output, vdd)
            noises.append(own_noise(log, devices))
            slews.append(slew(table["time"], table[f"v({output})"], vdd / 2, rising, blocks.CLOCK_SETTLED))
            result["stages"][output] = {"noise": noises[-1], "slew": slews[-1], "jitter": noises[-1] / slews[-1]}
        result[chain] = chain_jitter(noises, slews)
    result["rms"] = max(result["ck0"], result["ck180"])
    return result
