import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Fibonacci PRBS bits, x^7 + x^6 + 1 or x^31 + x^28 + 1, from an all-ones register."""
    first, second = TAPS[order]
    state = (1 << order) - 1 if seed is None else seed
    if state == 0:
        raise ValueError("a PRBS register of all zeros never leaves zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[index] = bit
    return bits


def nrz_points(bits, start, ui, amplitude, ramp, rest=0.0):
    """EMF points of one side for NRZ bits with linear edges, at rest before start.

    Every point of a PWL source is a breakpoint where ngspice cuts its time
    step, so points stand only where an edge starts or ends.
    """
    points = [(0.0, rest), (start, rest)]
    level = rest
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        edge = start + index * ui
        if target != level:
            if points[-1][0] < edge:
                points.append((edge, level))
            points.append((edge + ramp, target))
            level = target
    points.append((start + len(bits) * ui, level))
    return points
