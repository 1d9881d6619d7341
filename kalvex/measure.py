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
    never taken as a match.
    """
    received = _bits(received, "received bits", undecided=True)
    sent = _bits(sent, "sent bits")
    best = None
    for latency in range(search + 1):
        start = settle + latency
        if start + compared > received.size:
            break
        window = received[start:start + compared]
        reference = sent[settle:settle + compared]
        errors = int(np.count_nonzero(window != reference))
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise MeasurementError(
            f"{received.size} received bits are too few for {settle} settling and {compared} compared bits"
        )
    return best


def compare(received, sent, settle, compared, search):
    """Errors over the compared bits, at the best latency."""
    latency, errors = align(received, sent, settle, compared, search)
    return {"latency": latency, "errors": errors, "bits": compared}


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
