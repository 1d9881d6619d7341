import csv
import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


UNDECIDED = -1


def _bits(values, name, undecided=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    allowed = (0, 1, UNDECIDED) if undecided else (0, 1)
    if not np.isin(array, allowed).all():
        raise MeasurementError(f"{name} holds values other than {allowed}")
    return array.astype(np.int8)


def levels(voltages, vdd):
    """Logic levels of sampled outputs.

    A sample between 30% and 70% of the supply is neither level and comes
    back as UNDECIDED, which every comparison counts as an error.
    """
    voltages = np.asarray(voltages, dtype=float)
    if not np.all(np.isfinite(voltages)):
        raise MeasurementError("sampled outputs hold values that are not finite")
    bits = np.full(voltages.shape, UNDECIDED, dtype=np.int8)
    bits[voltages >= 0.7 * vdd] = 1
    bits[voltages <= 0.3 * vdd] = 0
    return bits


def align(received, sent, settle, compared, search):
    """Latency in bits at which the received stream best matches what was sent.

    Bit i of the received stream is compared with bit i - latency of the sent
    one. Only a latency up to `search` is tried, and an inverted stream is
    never taken as a match. A window that runs past the end of either stream
    is compared as far as it goes, and each bit it lacks ranks as an error.
    Returns the latency, the errors and the bits actually compared.
    """
    received = _bits(received, "received bits", undecided=True)
    sent = _bits(sent, "sent bits")
    reference = sent[settle:settle + compared]
    best = None
    for latency in range(search + 1):
        start = settle + latency
        window = received[start:start + compared]
        length = min(window.size, reference.size)
        if length == 0:
            break
        errors = int(np.count_nonzero(window[:length] != reference[:length]))
        rank = errors + compared - length
        if best is None or rank < best[0]:
            best = (rank, latency, errors, length)
    if best is None:
        raise MeasurementError(
            f"{received.size} received bits leave none to compare after {settle} settling bits"
        )
    return best[1], best[2], best[3]


def compare(received, sent, settle, compared, search):
    """Errors over the compared bits at the best latency, and how many bits were compared."""
    latency, errors, bits = align(received, sent, settle, compared, search)
    return {"latency": latency, "errors": errors, "bits": bits}


def sample(time, wave, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise MeasurementError("waveform and time base differ in length or are too short")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time base is not increasing")
    if not np.all(np.isfinite(wave)):
        raise MeasurementError("waveform holds values that are not finite")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def crossings(time, wave, level, rising=True):
    """Instants at which a waveform crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def inner_eye(samples, bits):
    """Lowest one less the highest zero at the sampling instants.

    A negative figure means the eye is closed at this threshold.
    """
    samples = np.asarray(samples, dtype=float)
    bits = _bits(bits, "bits")
    if samples.size != bits.size:
        raise MeasurementError("samples and bits differ in length")
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasurementError("an eye needs both ones and zeros")
    return float(samples[bits == 1].min() - samples[bits == 0].max())


def worst(figures):
    """The smallest of several eye figures, whatever their order."""
    values = list(figures)
    if not values:
        raise MeasurementError("no figure to take the worst of")
    return min(values)


def energy_per_bit(time, current, vdd, bit_rate, start, stop):
    """Energy drawn from a supply per bit, from its current over a window.

    The current is that delivered by the supply, positive out of its positive
    terminal (ngspice reports the opposite sign for a voltage source).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("energy window lies outside the simulated time")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasurementError("energy window holds too few points")
    charge = np.trapezoid(current[keep], time[keep])
    average = charge / (time[keep][-1] - time[keep][0])
    if average <= 0:
        raise MeasurementError("the supply delivers no current; check the sign")
    return average * vdd / bit_rate


def half_eyes(instants, values, halves, sent, settle, compared, search):
    """Inner eye of each half over the compared window.

    The samples of both halves are put in time order and decided at zero.
    The decisions are aligned to the sent bits, and every sample in the
    compared window is paired with the bit that was sent for it. The halves
    must alternate, so a lost or doubled clock edge fails the measurement.
    The compared samples come back in time order, each with the index of
    its sent bit.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    halves = np.asarray(halves)
    if not instants.size or instants.ndim != 1 or values.shape != instants.shape or halves.shape != instants.shape:
        raise MeasurementError("sample instants, values and halves differ in shape or are empty")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(values))):
        raise MeasurementError("samples hold values that are not finite")
    order = np.argsort(instants, kind="stable")
    instants, values, halves = instants[order], values[order], halves[order]
    names = sorted(set(halves.tolist()))
    if len(names) != 2:
        raise MeasurementError(f"samples come from {len(names)} halves, not two")
    if np.any(halves[1:] == halves[:-1]):
        raise MeasurementError("the two halves do not alternate")
    decided = (values > 0).astype(np.int8)
    sent = _bits(sent, "sent bits")
    offset, errors, bits = align(decided, sent, settle, compared, search)
    first = settle + offset
    if bits < compared or first + compared >= instants.size:
        raise MeasurementError(f"samples cover {bits} of {compared} compared bits, with none after them")
    window = slice(first, first + compared)
    reference = sent[settle:settle + compared]
    eyes = {name: inner_eye(values[window][halves[window] == name], reference[halves[window] == name])
            for name in names}
    samples = {"instants": instants[window], "values": values[window], "halves": halves[window],
               "index": np.arange(settle, settle + compared)}
    return {"offset": offset, "errors": errors, "eyes": eyes, "worst": worst(eyes.values()),
            "start": float(instants[first]), "stop": float(instants[first + compared]), "samples": samples}


def fitted_cursors(samples, index, sent, pre, post, groups=None):
    """Least-squares cursors h(-pre)..h(post) of samples taken on a sent stream.

    Sample n is taken as the sum over j of h(j) s(index[n] - j), plus the
    offset of its group, where s is the sent bit as +1 or -1. Without groups
    every sample shares one offset. Returns the cursors, the offset of each
    group and the rms of what the fit leaves.
    """
    samples = np.asarray(samples, dtype=float)
    index = np.asarray(index)
    groups = np.zeros(samples.shape) if groups is None else np.asarray(groups)
    signs = 2.0 * _bits(sent, "sent bits") - 1.0
    if not samples.size or samples.ndim != 1 or index.shape != samples.shape or groups.shape != samples.shape:
        raise MeasurementError("samples, bit indices and groups differ in shape or are empty")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples hold values that are not finite")
    if index.min() - post < 0 or index.max() + pre >= signs.size:
        raise MeasurementError("the cursors reach beyond the sent bits")

    names = np.unique(groups)
    columns = [signs[index - j] for j in range(-pre, post + 1)]
    columns += [(groups == name).astype(float) for name in names]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the sent bits do not tell every cursor and offset apart")
    solution = np.linalg.lstsq(design, samples, rcond=None)[0]
    left = samples - design @ solution
    return {"cursors": solution[:pre + post + 1],
            "offsets": dict(zip(names.tolist(), solution[pre + post + 1:].tolist())),
            "residual": float(np.sqrt(np.mean(left ** 2)))}


def eye_scan(time, waves, instants, halves, bits, offsets):
    """Worse inner eye of the halves with every sampling instant moved by each offset.

    Sample n is read from the waveform of halves[n] at instants[n] plus the
    offset, and is paired with bits[n].
    """
    instants = np.asarray(instants, dtype=float)
    halves = np.asarray(halves)
    bits = _bits(bits, "bits")
    if instants.shape != halves.shape or bits.shape != halves.shape:
        raise MeasurementError("instants, halves and bits differ in shape")
    if set(halves.tolist()) != set(waves):
        raise MeasurementError(f"samples come from halves {sorted(set(halves.tolist()))}, not {sorted(waves)}")
    eyes = []
    for offset in offsets:
        eyes.append(worst(inner_eye(sample(time, wave, instants[halves == name] + offset), bits[halves == name])
                          for name, wave in waves.items()))
    return np.array(eyes)


def misplaced_errors(data, errors, start, compared):
    """Error-slicer ones in a window, and those paired with a data bit that is not one.

    An error bit that is neither level counts as misplaced.
    """
    data = _bits(data, "data bits", undecided=True)
    errors = _bits(errors, "error bits", undecided=True)
    if start < 0 or start + compared > min(data.size, errors.size):
        raise MeasurementError(
            f"the window of {compared} bits at {start} runs past {data.size} data and {errors.size} error bits"
        )
    data = data[start:start + compared]
    errors = errors[start:start + compared]
    ones = int(np.count_nonzero(errors == 1))
    misplaced = int(np.count_nonzero((errors == UNDECIDED) | ((errors == 1) & (data != 1))))
    return ones, misplaced


def run_values(path, columns=("row", "where", "value")):
    """Each row's value at each place of a signoff run's values.csv, keyed by (row, where)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise MeasurementError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} is {line['value']}")
            table[(line["row"], line["where"])] = value
    return table
