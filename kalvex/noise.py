import math
import re
from pathlib import Path

import numpy as np

from kalvex import blocks, measure, ngspice

# the output density falls as 1/f above the summer's pole, so the band runs to
# 1 THz. A second run a decade wider at each end checks that the band holds
# the noise (`band_change_pct`)
BAND = (1e6, 1e12)
WIDE_BAND = (1e5, 1e13)
POINTS_PER_DECADE = 20

# KLU breaks .noise in ngspice, so the front end is solved with Sparse 1.3
OPTIONS = ".options sparse\n"

# blocks by instance path in the deck below
BLOCKS = (
    ("transmitter", ("rtxp", "rtxn")),
    ("channel", ("xchannel.",)),
    ("termination", ("xafe.xterm.",)),
    ("ctle", ("xafe.xctle.",)),
    ("first_gain_cell", ("xafe.xgain.xfirst.",)),
    ("second_gain_cell", ("xafe.xgain.xsecond.",)),
    ("offset_loop", ("xafe.xgain.xoffset.",)),
    ("summers", ("xsum.", "xsum_odd.")),
    ("slicers", ("xdata.", "xerror.", "xdata_odd.", "xerror_odd.")),
    ("bias", ("xbias.", "rbg")),
)

# the devices' noise against ngspice's total, and the integrated spectrum against both
TOLERANCE = 0.01

SUMMARY_LINE = re.compile(r"^\s*onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")


class NoiseError(measure.MeasurementError):
    pass


def deck(library_text, vdd, code, band=BAND, wide_band=WIDE_BAND, points=POINTS_PER_DECADE):
    """The pulse deck's front end at one CTLE code, with noise at the even summer's output.

    The transmitter is one source, vtxp, and vtxn is its negative copy, so
    the analysis has a single input. The first run gives the figure and the
    noise summary, the second one only the spectrum over the wider band.
    """
    text = ["front end noise\n", library_text, OPTIONS, blocks.supplies()]
    text.append("vtxp txe_p 0 dc 0 ac 1\netxn txe_n 0 txe_p 0 -1\n")
    text.append(blocks.channel_to_summers(vdd, code))
    text.append(".control\nset wr_singlescale\nset wr_vecnames\n")
    text.append(f"noise v(yp,yn) vtxp dec {points} {band[0]:.4e} {band[1]:.4e} 1\n")
    text.append("setplot noise1\nwrdata density.txt onoise_spectrum\nsetplot noise2\nprint all\n")
    text.append(f"noise v(yp,yn) vtxp dec {points} {wide_band[0]:.4e} {wide_band[1]:.4e}\n")
    text.append("setplot noise3\nwrdata wide.txt onoise_spectrum\n.endc\n.end\n")
    return "".join(text)


def read_density(path):
    """Frequency and output noise density in V/sqrt(Hz) from a wrdata file of the noise run."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if names[:2] != ["frequency", "onoise_spectrum"] or data.shape[0] < 2 or data.shape[1] < 2:
        raise NoiseError(f"{path} holds no output noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} holds a spectrum that is not finite, positive and rising in frequency")
    return frequency, density


def output_noise_rms(frequency, density, band=None):
    """rms of a noise density over a band, its power integrated by the trapezoid rule.

    Without a band the whole spectrum is taken. Inside it the power is
    interpolated linearly, so a band edge need not fall on a point.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low, high = band if band else (frequency[0], frequency[-1])
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    grid = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    values = np.interp(grid, frequency, power)
    return math.sqrt(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def band_change_pct(frequency, density, band=BAND):
    """How much the rms noise grows from the band to the whole of a wider spectrum, in percent."""
    inside = output_noise_rms(frequency, density, band)
    if not inside > 0:
        raise NoiseError("the output noise is zero over the band")
    return 100 * (output_noise_rms(frequency, density) / inside - 1)


def summary(log):
    """Every onoise_total line of the noise summary as (name, V rms), the total's name None."""
    entries = []
    for line in log.splitlines():
        found = SUMMARY_LINE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError as error:
            raise NoiseError(f"unreadable noise summary line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise summary value is not finite and positive: {line.strip()}")
        entries.append((found.group(1), value))
    return entries


def owner(name, names):
    """The device whose source a summary name is (n.x.n1_id belongs to n.x.n1), or None."""
    leaf = name.rsplit(".", 1)[-1]
    stem = name[:len(name) - len(leaf)]
    for index, letter in enumerate(leaf):
        if letter == "_" and stem + leaf[:index] in names:
            return stem + leaf[:index]
    return None


def device_totals(log):
    """ngspice's total output noise and each device's, in V rms, from the noise summary.

    The summary lists each device and then its sources (thermal, flicker and
    the model's own) as the device's name with a suffix. For the OSDI
    transistors ngspice 45 prints a device line that is not their noise
    (thousands of volts) and repeats some source names, while the sources
    themselves add up to the total, so a device with sources is counted by
    the root sum of squares of its sources.
    """
    entries = summary(log)
    totals = [value for name, value in entries if name is None]
    if len(totals) != 1:
        raise NoiseError(f"the noise run printed onoise_total {len(totals)} times, not once")
    total = totals[0]
    names = {name for name, _ in entries if name is not None}
    own, sources = {}, {}
    for name, value in entries:
        if name is None:
            continue
        device = owner(name, names)
        if device:
            sources[device] = sources.get(device, 0.0) + value ** 2
        else:
            own[name] = value
    if not own:
        raise NoiseError("the noise run printed no device's contribution")
    devices = {name: math.sqrt(sources[name]) if name in sources else value for name, value in own.items()}
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not total > 0 or abs(summed ** 2 - total ** 2) > TOLERANCE * total ** 2:
        raise NoiseError(f"the devices' noise ({summed:.4g} V) does not add up to the total ({total:.4g} V)")
    return total, devices


def instance_path(device):
    """Instance path of a device as the summary names it (r.xafe.xterm.r1 is xafe.xterm.r1)."""
    first, dot, rest = device.partition(".")
    return rest if dot and len(first) == 1 else device


def block_of(device, groups=BLOCKS):
    path = instance_path(device)
    for block, prefixes in groups:
        if any(path == prefix or path.startswith(prefix) for prefix in prefixes):
            return block
    raise NoiseError(f"device {device} belongs to no block")


def block_shares(devices, groups=BLOCKS):
    """Share of the output noise power of each block in percent."""
    power = {block: 0.0 for block, _ in groups}
    for device, value in devices.items():
        power[block_of(device, groups)] += value ** 2
    total = sum(power.values())
    if not total > 0:
        raise NoiseError("the devices carry no noise power")
    return {block: 100 * value / total for block, value in power.items()}


def main_cursor_over_noise(main_cursor, noise_rms):
    if not noise_rms > 0 or not math.isfinite(noise_rms):
        raise NoiseError("the rms noise is not a positive number")
    return main_cursor / noise_rms


def front_end(library_text, folder, vdd, code):
    """rms output noise of the front end at one CTLE code, its band check and the blocks' shares."""
    folder = Path(folder)
    log = ngspice.run(deck(library_text, vdd, code), folder)
    frequency, density = read_density(folder / "density.txt")
    rms = output_noise_rms(frequency, density)
    total, devices = device_totals(log)
    if abs(rms - total) > TOLERANCE * total:
        raise NoiseError(f"the integrated spectrum ({rms:.4g} V) and ngspice's total ({total:.4g} V) differ")
    wide_frequency, wide_density = read_density(folder / "wide.txt")
    return {"rms": rms, "band_change_pct": band_change_pct(wide_frequency, wide_density),
            "shares": block_shares(devices)}


def rms_figure(value, name="an rms"):
    """A noise or jitter figure, which must be a finite number of at least zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise NoiseError(f"{name} figure must be a finite number of at least zero, not {value!r}")
    return value


def quadrature(*parts):
    """Root sum of squares of independent rms figures."""
    return math.sqrt(sum(rms_figure(part) ** 2 for part in parts))


def governing(simulated, specified):
    """The figure that the budget takes: the simulated one, or the specification's where that is larger."""
    return max(rms_figure(simulated, "the simulated"), rms_figure(specified, "the specified"))
