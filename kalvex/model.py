import json
import math

import numpy as np
from scipy.special import ndtr

from kalvex import measure

SLICERS = ("de", "ee", "do", "eo")
# the demux puts the ck0 half (de, ee) at the odd word positions and the
# ck180 half (do, eo) at the even ones, bit 0 earliest
CK0_PARITY = 1
TAP_CODES = 64
# tap 1 is unsigned, tap 2 takes either sign
TAP_LOWEST = (0, 1 - TAP_CODES)
TRIM_RANGE = 31
THRESHOLD_RANGE = 63
REQUIRED = ("ui", "cursors", "pre", "tap_lsb", "threshold_lsb", "trim_lsb", "offset", "front_offset",
            "cal_step", "loop_tau", "cal_leak", "noise_rms", "jitter_rms")
HALF_TABLES = ("cursors_odd", "slopes", "slopes_odd")

# post-cursors are kept until the pulse's tail stays below the floor, at most the bound
TAIL_FLOOR = 0.05e-3
POST_BOUND = 64

# the noise's transform must fall below double precision by the grid's highest frequency
TRANSFORM_FLOOR = 1e-16


class ParameterError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    if positive and not value > 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    return float(value)


def _slicer_table(value, name):
    if not isinstance(value, dict) or set(value) != set(SLICERS):
        raise ParameterError(f"{name} must give exactly the slicers {', '.join(SLICERS)}")
    return {slicer: _number(value[slicer], f"{name}.{slicer}") for slicer in SLICERS}


def check_params(raw):
    """Parameters in the receiver's own types, or ParameterError on anything missing or garbled."""
    if not isinstance(raw, dict):
        raise ParameterError("parameters must be a JSON object")
    missing = [key for key in REQUIRED if key not in raw]
    if missing:
        raise ParameterError(f"parameters lack {', '.join(missing)}")
    params = dict(raw)

    for key in ("ui", "loop_tau"):
        params[key] = _number(raw[key], key, positive=True)
    for key in ("threshold_lsb", "front_offset", "cal_step", "cal_leak", "noise_rms", "jitter_rms"):
        params[key] = _number(raw[key], key)
    if params["noise_rms"] < 0 or params["jitter_rms"] < 0:
        raise ParameterError("noise_rms and jitter_rms cannot be negative")

    pre = raw["pre"]
    if isinstance(pre, bool) or not isinstance(pre, int) or pre < 0:
        raise ParameterError(f"pre must be a whole number of cursors, not {pre!r}")
    params["pre"] = pre

    taps = raw["tap_lsb"]
    if not isinstance(taps, list) or len(taps) != 2:
        raise ParameterError("tap_lsb must list tap 1 and tap 2")
    params["tap_lsb"] = np.array([_number(value, "tap_lsb") for value in taps])

    params["trim_lsb"] = _slicer_table(raw["trim_lsb"], "trim_lsb")
    params["offset"] = _slicer_table(raw["offset"], "offset")

    params["cursors"] = _cursor_table(raw["cursors"], "cursors", pre)

    # each half's own cursors and slopes, where the block simulations give them
    for key in HALF_TABLES:
        if key in raw:
            table = _cursor_table(raw[key], key, pre)
            if {code: values.size for code, values in table.items()} != \
                    {code: values.size for code, values in params["cursors"].items()}:
                raise ParameterError(f"{key} must give the same codes and cursor counts as cursors")
            params[key] = table
    params["cal_jump"] = _number(raw.get("cal_jump", 0.0), "cal_jump")
    return params


def _cursor_table(table, name, pre):
    if not isinstance(table, dict) or not table:
        raise ParameterError(f"{name} must hold at least one CTLE code")
    result = {}
    for key, values in table.items():
        if key not in {str(code) for code in range(8)}:
            raise ParameterError(f"{name} has {key!r}, which is no CTLE code")
        if not isinstance(values, list) or len(values) <= pre:
            raise ParameterError(f"{name} of code {key} do not reach the main cursor")
        result[int(key)] = np.array([_number(value, f"{name}[{key}]") for value in values])
    return result


def load_params(path):
    with open(path) as handle:
        try:
            raw = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
    return check_params(raw)


def _codes(codes, cursors):
    try:
        ctle, tap1, tap2 = codes["ctle"], codes["tap1"], codes["tap2"]
        trim, threshold, cal = codes["trim"], codes["threshold"], codes["cal"]
    except (KeyError, TypeError) as missing:
        raise ValueError(f"codes lack {missing}") from None
    for name, value, low, high in (("ctle", ctle, 0, 7), ("tap1", tap1, TAP_LOWEST[0], TAP_CODES - 1),
                                   ("tap2", tap2, TAP_LOWEST[1], TAP_CODES - 1),
                                   ("threshold", threshold, -THRESHOLD_RANGE, THRESHOLD_RANGE)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"{name} code {value!r} is outside {low}..{high}")
    if ctle not in cursors:
        raise ValueError(f"the parameters hold no cursors for CTLE code {ctle}")
    if not isinstance(trim, dict) or set(trim) != set(SLICERS):
        raise ValueError(f"trim must give exactly the slicers {', '.join(SLICERS)}")
    for slicer in SLICERS:
        value = trim[slicer]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or abs(value) > TRIM_RANGE:
            raise ValueError(f"trim {slicer} code {value!r} is outside -31..31")
    if not isinstance(cal, (bool, np.bool_)):
        raise ValueError(f"cal must be a bool, not {cal!r}")
    return int(ctle), int(tap1), int(tap2), trim, int(threshold), bool(cal)


class Receiver:
    """Slicer decisions of both halves, bit by bit, with state kept across calls.

    Each call takes whole words, so the bits at CK0_PARITY of a call go to
    the ck0 half (slicers de and ee) and the others to the ck180 half (do
    and eo), as the demux delivers them. Decisions come out `latency` bits
    after their own bit, because a pre-cursor needs bits that arrive later.
    The latency is the pre-cursor count rounded up to even, so every
    decision stays in its own half. The ck180 half takes `cursors_odd` and
    jitter moves each sample along the half's `slopes`, where the
    parameters hold them. Without them both halves take `cursors` and no
    jitter is drawn, so the noise sequence of a seed stays the same.
    """

    def __init__(self, params, seed=1):
        self.params = params
        self.rng = np.random.default_rng(seed)
        pre = params["pre"]
        self.latency = pre + pre % 2
        self.span = max(len(values) for values in params["cursors"].values())
        self.sent = np.zeros(self.span + self.latency)
        self.decisions = [-1.0, -1.0]
        self.loop_offset = 0.0
        self.cal = False
        self.halves = (params["cursors"], params.get("cursors_odd", params["cursors"]))
        slopes = params.get("slopes")
        self.slopes = None if slopes is None else (slopes, params.get("slopes_odd", slopes))

    def run(self, bits, codes):
        params = self.params
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size % 2 or not np.isin(bits, (0, 1)).all():
            raise ValueError("bits must be a one-dimensional, even-length array of 0 and 1")
        ctle, tap1, tap2, trim, threshold, cal = _codes(codes, params["cursors"])
        count = bits.size

        # received sample of every bit whose pre-cursors have arrived, each half at its own phase
        history = np.concatenate([self.sent, 2.0 * bits - 1.0])
        self.sent = history[-self.sent.size:]
        pre = params["pre"]
        last = history.size - 1 - self.latency
        first = last - count + 1

        def sampled(tables):
            values = np.empty(count)
            for start, table in zip((CK0_PARITY, 1 - CK0_PARITY), tables):
                values[start::2] = np.convolve(history, table[ctle])[first + pre:last + pre + 1][start::2]
            return values

        x = sampled(self.halves)
        noise = self.rng.normal(0.0, params["noise_rms"], count)
        if self.slopes is not None and params["jitter_rms"] > 0:
            x += self.rng.normal(0.0, params["jitter_rms"], count) * sampled(self.slopes)
        if cal:
            x = params["cal_leak"] * x

        # offset jumps when cal changes, then the loop settles with loop_tau
        if cal != self.cal:
            self.loop_offset += params["cal_jump"] if cal else -params["cal_jump"]
            self.cal = cal
        target = params["cal_step"] if cal else 0.0
        decay = np.exp(-np.arange(count) * params["ui"] / params["loop_tau"])
        offset = params["front_offset"] + target + (self.loop_offset - target) * decay
        self.loop_offset = target + (self.loop_offset - target) * math.exp(-count * params["ui"] / params["loop_tau"])

        y = x + offset + noise
        w1 = tap1 * params["tap_lsb"][0]
        w2 = tap2 * params["tap_lsb"][1]
        points = {}
        for slicer in SLICERS:
            points[slicer] = params["offset"][slicer] + trim[slicer] * params["trim_lsb"][slicer]
        thresholds = threshold * params["threshold_lsb"]

        # decisions in time order, each fed back through the taps
        data = np.zeros(count, dtype=np.int8)
        error = np.zeros(count, dtype=np.int8)
        previous, before = self.decisions
        for index, sample in enumerate(y.tolist()):
            half = "e" if index % 2 == CK0_PARITY else "o"
            sample -= w1 * previous + w2 * before
            decision = 1 if sample > points["d" + half] else 0
            data[index] = decision
            error[index] = 1 if sample > points["e" + half] + thresholds else 0
            before, previous = previous, 2.0 * decision - 1.0
        self.decisions = [previous, before]
        return data, error


# link budget


def cursors(step, pulse, phase, ui, pre, post):
    """Pulse response at phase + k UI, k = -pre..post."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ParameterError("a pulse response must be a finite waveform")
    instants = phase + np.arange(-pre, post + 1) * ui
    if instants.min() < 0 or instants.max() > (pulse.size - 1) * step:
        raise ParameterError(f"cursors at phase {phase:.3e} s fall outside the pulse response")
    return np.interp(instants, np.arange(pulse.size) * step, pulse)


def slopes(step, pulse, phase, ui, pre, post):
    """Slope of the pulse response at each cursor, in volts per second."""
    return cursors(step, np.gradient(np.asarray(pulse, dtype=float), step), phase, ui, pre, post)


def residual(h, pre, weights):
    """Cursors left after the taps, the main cursor taken out.

    Each tap weight keeps its measured sign, so a tap fed back the wrong way
    adds to its cursor.
    """
    left = np.array(h, dtype=float)
    for index, weight in enumerate(weights, start=1):
        if pre + index < left.shape[-1]:
            left[..., pre + index] -= weight
    return np.delete(left, pre, axis=-1)


def peak_distortion_eye(h, pre, weights):
    """Inner eye for the worst pattern: twice the main cursor less every residual cursor."""
    h = np.asarray(h, dtype=float)
    return float(2 * (h[pre] - np.abs(residual(h, pre, weights)).sum()))


def grid_step(noise_rms):
    """Voltage step of the statistical eye: a third of the noise, and at least a third of 1 mV."""
    return max(noise_rms, 1e-3) / 3


def voltage_grid(span, step):
    count = int(math.ceil(span / step))
    return np.arange(-count, count + 1) * step


def isi_pdf(residual_cursors, grid, noise_rms=0.0):
    """Density of sum r_k s_k + n, with s_k = +1 or -1 equally likely and n normal noise, as probability per grid bin.

    Its transform at the grid's frequencies is the product of every cursor's
    two-point transform cos(omega r_k), the noise's exp(-(omega sigma)^2 / 2)
    and the bin's sinc, so no point is moved onto the grid and each bin holds
    the probability of its whole width. Leading axes of the cursors are
    separate densities.
    """
    residual_cursors = np.atleast_2d(np.asarray(residual_cursors, dtype=float))
    step = grid[1] - grid[0]
    if np.abs(residual_cursors).sum(axis=1).max() + step > -grid[0]:
        raise ParameterError("the voltage grid is narrower than the intersymbol interference")
    frequency = 2 * np.pi * np.fft.rfftfreq(grid.size, step)
    noise = np.exp(-(frequency * noise_rms) ** 2 / 2)
    transform = np.ones((residual_cursors.shape[0], frequency.size))
    if noise[-1] < TRANSFORM_FLOOR:
        for cursor in residual_cursors.T:
            transform *= np.cos(np.outer(cursor, frequency))
        return _density(transform * noise * np.sinc(frequency * step / (2 * np.pi)), grid)

    # noise narrower than about three bins would leave the exact product ringing, so
    # each point is split between its two nearest bins instead, which keeps the mean
    # but adds variance, and the noise is convolved bin by bin
    for cursor in residual_cursors.T:
        shift = np.abs(cursor) / step
        whole = np.floor(shift)
        fraction = (shift - whole)[:, None]
        transform *= ((1 - fraction) * np.cos(np.outer(whole * step, frequency))
                      + fraction * np.cos(np.outer((whole + 1) * step, frequency)))
    return convolve(_density(transform, grid), gaussian(grid, noise_rms))


def _density(transform, grid):
    density = np.fft.irfft(transform, n=grid.size)
    return np.maximum(np.roll(density, grid.size // 2, axis=1), 0.0)


def convolve(density, kernel):
    """Each row of a density convolved with a centred kernel of odd length, on the same grid."""
    density = np.atleast_2d(density)
    size = density.shape[1] + kernel.size - 1
    full = np.fft.irfft(np.fft.rfft(density, size) * np.fft.rfft(kernel, size)[None, :], size)
    reach = kernel.size // 2
    return np.maximum(full[:, reach:reach + density.shape[1]], 0.0)


def gaussian(grid, rms):
    """A normal density of the given rms on the grid's step, as probability per bin."""
    step = grid[1] - grid[0]
    if rms == 0:
        return np.array([1.0])
    reach = int(math.ceil(9 * rms / step))
    levels = np.arange(-reach, reach + 1) * step
    return np.diff(ndtr(np.append(levels - step / 2, levels[-1] + step / 2) / rms))


def ber(density, grid, main, thresholds):
    """Error probability at each threshold: a one below it or a zero above it, equally likely.

    `density` is the intersymbol interference and noise about zero, one row
    for each main cursor in `main`, and the rows are averaged.
    """
    density = np.atleast_2d(density)
    main = np.atleast_1d(np.asarray(main, dtype=float))
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    below = np.cumsum(density, axis=1)
    above = np.cumsum(density[:, ::-1], axis=1)[:, ::-1]
    step = grid[1] - grid[0]
    # bin n holds the probability of grid[n] +- step/2
    edges_below = grid + step / 2
    edges_above = grid - step / 2
    # tails fall exponentially between bins, so they are interpolated in their logarithm
    floor = 1e-300
    below = np.log(np.maximum(below, floor))
    above = np.log(np.maximum(above, floor))
    errors = np.zeros(thresholds.size)
    for row, level in enumerate(main):
        ones = np.exp(np.interp(thresholds - level, edges_below, below[row], left=np.log(floor), right=0.0))
        zeros = np.exp(np.interp(thresholds + level, edges_above, above[row], left=0.0, right=np.log(floor)))
        errors += 0.5 * (ones + zeros)
    return np.where(errors > 2 * floor, errors, 0.0) / main.size


def jitter_nodes(jitter_rms, count=33, reach=8.0):
    """Timing offsets and their weights for averaging over Gaussian jitter."""
    if jitter_rms == 0:
        return np.zeros(1), np.ones(1)
    nodes = np.linspace(-reach, reach, count)
    weights = np.exp(-nodes ** 2 / 2)
    return nodes * jitter_rms, weights / weights.sum()


def statistical_eye(h, slope, pre, weights, noise_rms, jitter_rms, resolution, thresholds):
    """Error probability at each threshold at one sampling phase, noise and jitter included.

    Jitter moves every cursor along its own slope, so each timing offset
    has its own intersymbol interference density.
    """
    h = np.asarray(h, dtype=float)
    slope = np.asarray(slope, dtype=float)
    offsets, shares = jitter_nodes(jitter_rms)
    moved = h[None, :] + offsets[:, None] * slope[None, :]
    left = residual(moved, pre, weights)
    grid = voltage_grid(np.abs(left).sum(axis=1).max() + 12 * noise_rms + 2 * resolution, resolution)
    density = isi_pdf(left, grid, noise_rms)
    errors = np.zeros(np.size(thresholds))
    for row, share in enumerate(shares):
        errors += share * ber(density[row], grid, moved[row, pre], thresholds)
    return errors


def eye_height(thresholds, errors, probability):
    """Vertical opening: the span of thresholds around the best one where the error probability is at most p."""
    thresholds = np.asarray(thresholds, dtype=float)
    errors = np.asarray(errors, dtype=float)
    return _opening(thresholds, errors, probability)


def eye_width(phases, errors, probability):
    """Horizontal opening: the span of phases around the best one where the error probability is at most p."""
    return _opening(np.asarray(phases, dtype=float), np.asarray(errors, dtype=float), probability)


def eye_edges(axis, errors, probability):
    """Both edges of the opening around the best point where the error probability is at most p, or None if closed."""
    axis = np.asarray(axis, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if axis.shape != errors.shape or axis.size < 3 or not np.all(np.diff(axis) > 0):
        raise ParameterError("an eye needs an increasing axis and one error figure at each point")
    if not np.all(np.isfinite(errors)) or (errors < 0).any():
        raise ParameterError("error probabilities must be finite and not negative")
    best = int(np.argmin(errors))
    if errors[best] > probability:
        return None
    logs = np.log10(np.maximum(errors, 1e-300))
    target = math.log10(probability)
    edges = []
    for direction in (-1, 1):
        index = best
        while 0 <= index + direction < axis.size and errors[index + direction] <= probability:
            index += direction
        if not 0 <= index + direction < axis.size:
            raise ParameterError("the eye reaches the end of its axis, so its edge is not found")
        outside = index + direction
        edges.append(float(np.interp(target, [logs[index], logs[outside]], [axis[index], axis[outside]])
                           if logs[outside] != logs[index] else axis[index]))
    return edges[0], edges[1]


def _opening(axis, errors, probability):
    edges = eye_edges(axis, errors, probability)
    return 0.0 if edges is None else edges[1] - edges[0]


def wander_rms(amplitude, ui, tau):
    """Baseline wander of random data through a first-order high-pass of time constant tau."""
    if not tau > 0 or not ui > 0:
        raise ParameterError("wander needs a positive bit time and time constant")
    return abs(amplitude) * math.sqrt(ui / (2 * tau))


def pulses(params):
    """Time step and waveform of the pulse response of each CTLE code."""
    table = params.get("pulse")
    if not isinstance(table, dict) or not table:
        raise ParameterError("the parameters hold no pulse responses")
    result = {}
    for key, entry in table.items():
        try:
            step = _number(entry["step"], f"pulse[{key}].step", positive=True)
            wave = np.array([_number(value, f"pulse[{key}]") for value in entry["wave"]])
        except (KeyError, TypeError):
            raise ParameterError(f"pulse response of code {key} lacks its step or waveform") from None
        result[int(key)] = (step, wave)
    return result


def phases_of(params, phase):
    """Sampling phases of the even and odd halves."""
    return phase, phase + params["spacing"] - params["ui"]


def tap_codes(h, pre, tap_lsb):
    """Tap codes that cancel the first two post-cursors, rounded and clipped to the DAC range."""
    if not all(abs(lsb) > 0 for lsb in tap_lsb):
        raise ParameterError("a tap step of zero cancels nothing")
    return [int(np.clip(round(h[pre + index] / lsb), lowest, TAP_CODES - 1))
            for index, (lsb, lowest) in enumerate(zip(tap_lsb, TAP_LOWEST), start=1)]


class Budget:
    """Statistical eye of one CTLE code's pulse response, both halves, at given noise and jitter."""

    def __init__(self, params, code, noise_rms=None, jitter_rms=None):
        self.params = params
        self.step, self.pulse = pulses(params)[code]
        self.ui = params["ui"]
        self.noise_rms = params["noise_rms"] if noise_rms is None else noise_rms
        self.jitter_rms = params["jitter_rms"] if jitter_rms is None else jitter_rms
        self.pre, self.post = params["pre"], len(params["cursors"][code]) - params["pre"] - 1
        self.peak = self.step * int(np.argmax(self.pulse))
        self.codes = [0, 0]
        self.weights = [0.0, 0.0]
        self.resolution = grid_step(self.noise_rms)

    def taps(self, phase):
        h = cursors(self.step, self.pulse, phase, self.ui, self.pre, self.post)
        self.codes = tap_codes(h, self.pre, self.params["tap_lsb"])
        self.weights = [code * lsb for code, lsb in zip(self.codes, self.params["tap_lsb"])]
        return self.codes

    def hold(self, codes):
        """Taps held at given codes, such as those that the logic trained, each weight with its measured sign."""
        codes = list(codes)
        if len(codes) != 2 or any(isinstance(code, bool) or not isinstance(code, (int, np.integer))
                                  or not lowest <= code < TAP_CODES for code, lowest in zip(codes, TAP_LOWEST)):
            raise ParameterError(f"tap codes must be whole numbers, tap 1 0..{TAP_CODES - 1} and tap 2 "
                                 f"{TAP_LOWEST[1]}..{TAP_CODES - 1}, not {codes!r}")
        self.codes = [int(code) for code in codes]
        self.weights = [code * lsb for code, lsb in zip(self.codes, self.params["tap_lsb"])]
        return self.codes

    def half_errors(self, phase, thresholds):
        """Error probability at each threshold, even half then odd half."""
        found = []
        for half in phases_of(self.params, phase):
            h = cursors(self.step, self.pulse, half, self.ui, self.pre, self.post)
            slope = slopes(self.step, self.pulse, half, self.ui, self.pre, self.post)
            found.append(statistical_eye(h, slope, self.pre, self.weights, self.noise_rms, self.jitter_rms,
                                         self.resolution, thresholds))
        return found

    def errors(self, phase, thresholds):
        """Error probability at each threshold, the worse half at each."""
        return np.maximum(*self.half_errors(phase, thresholds))

    def thresholds(self):
        reach = np.abs(self.pulse).max() + 0.01
        return np.arange(-reach, reach, self.resolution / 2)

    def height(self, phase, probability):
        thresholds = self.thresholds()
        return eye_height(thresholds, self.errors(phase, thresholds), probability)

    def half_heights(self, phase, probability):
        """Eye height of the even half and of the odd half alone."""
        thresholds = self.thresholds()
        return [eye_height(thresholds, errors, probability) for errors in self.half_errors(phase, thresholds)]

    def peak_distortion(self, phase):
        return min(peak_distortion_eye(cursors(self.step, self.pulse, half, self.ui, self.pre, self.post),
                                       self.pre, self.weights) for half in phases_of(self.params, phase))


def bathtub(budget, phases):
    """Error probability with the decision threshold at zero, at each sampling phase."""
    return np.array([budget.errors(phase, [0.0])[0] for phase in phases])


def search_phases(budget, count):
    """Phases one UI wide around the pulse peak."""
    return budget.peak + (np.arange(count) - count // 2) * budget.ui / count


def best_phase(budget, phases, probability):
    """Phase of the widest eye at a probability, with tap codes trained at each phase."""
    heights = []
    for phase in phases:
        budget.taps(phase)
        heights.append(budget.height(phase, probability))
    index = int(np.argmax(heights))
    return float(phases[index]), float(heights[index])


def post_window(step, pulse, ui, floor=TAIL_FLOOR, bound=POST_BOUND):
    """Post-cursors to keep so that every later one lies below the floor at any phase within half a UI of the peak.

    The pulse must be long enough to show its tail below the floor, and to
    hold the window at every phase that the phase search and the bathtub
    may take.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ParameterError("a pulse response must be a finite waveform")
    end = (pulse.size - 1) * step
    peak = step * int(np.argmax(pulse))
    above = np.nonzero(np.abs(pulse) >= floor)[0]
    last = step * above[-1] if above.size else peak
    if last > end - ui:
        raise ParameterError(f"the pulse response ends before its tail falls below {1e3 * floor:g} mV")
    count = max(int(math.ceil((last - peak + ui / 2) / ui)), 2)
    if count > bound:
        raise ParameterError(f"the tail stays above {1e3 * floor:g} mV for {count} post-cursors, beyond {bound}")
    if peak + (count + 1.5) * ui > end:
        raise ParameterError(f"the pulse response ends before its window of {count} post-cursors")
    return count


def parameters(blocks, pre, post=None, probability=1e-12, search=16):
    """Receiver parameters from block figures: the CTLE code and phase of the widest eye, and every code's cursors there.

    Without a given post-cursor count, every code keeps the longest window
    that any code's tail needs.
    """
    if post is None:
        post = max(post_window(step, wave, blocks["ui"]) for step, wave in pulses(blocks).values())
    params = dict(blocks)
    params["pre"] = pre
    params["cursors"] = {key: [0.0] * (pre + post + 1) for key in blocks["pulse"]}
    params = check_params(params)
    choices = {}
    for code in sorted(pulses(params)):
        budget = Budget(params, code)
        choices[code] = best_phase(budget, search_phases(budget, search), probability)
    code = max(choices, key=lambda key: (choices[key][1], -key))
    phase = choices[code][0]

    # refine the phase of the chosen code
    budget = Budget(params, code)
    phase, _ = best_phase(budget, phase + (np.arange(9) - 4) * params["ui"] / (4 * search), probability)

    result = dict(blocks)
    result["pre"] = pre
    result["phase"] = phase
    result["ctle"] = code
    even, odd = phases_of(params, phase)
    tables = {"cursors": (cursors, even), "cursors_odd": (cursors, odd), "slopes": (slopes, even),
              "slopes_odd": (slopes, odd)}
    for name, (sample, instant) in tables.items():
        result[name] = {str(key): sample(step, wave, instant, params["ui"], pre, post).tolist()
                        for key, (step, wave) in pulses(params).items()}
    check_params(result)
    return result


def wander_loss(budget, phase, amplitude, taus, probability):
    """Eye height at a probability lost to the wander of high-passes that filter the same data.

    The wanders of the high-passes add linearly, because each is the same
    data low-passed, and the sum adds to the noise in quadrature.
    """
    noise = budget.noise_rms
    wander = sum(wander_rms(amplitude, budget.ui, tau) for tau in taus)
    clean = budget.height(phase, probability)
    budget.noise_rms = math.hypot(noise, wander)
    try:
        return clean - budget.height(phase, probability)
    finally:
        budget.noise_rms = noise


def margins(params, offset_allowance=10e-3, taps=None):
    """The link budget at the parameters' own CTLE code and phase.

    The taps are held at the given codes, or else at the post-cursors over
    the tap steps, rounded and clipped.
    """
    params = check_params(params)
    code, phase = params["ctle"], params["phase"]
    budget = Budget(params, code)
    if taps is None:
        budget.taps(phase)
    else:
        budget.hold(taps)
    step, wave = pulses(params)[code]
    amplitude = wave.sum() * step / params["ui"]
    coupling = 1 / (2 * math.pi * params["coupling_corner"])
    loop = 1 / (2 * math.pi * params["loop_corner"])

    # wander of both high-passes goes into the noise of every statistical figure
    figures = {"coupling_wander_rms": wander_rms(amplitude, params["ui"], coupling),
               "loop_wander_rms": wander_rms(amplitude, params["ui"], loop)}
    figures["wander"] = (wander_loss(budget, phase, amplitude, [coupling, loop], 1e-12)
                         - wander_loss(budget, phase, amplitude, [coupling], 1e-12))
    budget.noise_rms = math.hypot(budget.noise_rms, figures["coupling_wander_rms"] + figures["loop_wander_rms"])

    figures["peak_distortion_eye"] = budget.peak_distortion(phase)
    for name, probability in (("eye_1e5", 1e-5), ("eye_1e12", 1e-12)):
        figures[name] = max(budget.height(phase, probability) - params["sensitivity"], 0.0)
    figures["vertical_margin"] = figures["eye_1e12"] - offset_allowance

    phases = phase + np.arange(-48, 49) * params["ui"] / 64
    figures["phases"] = phases
    figures["bathtub"] = bathtub(budget, phases)
    figures["timing_margin"] = eye_width(phases, figures["bathtub"], 1e-12) / params["ui"]

    h = cursors(budget.step, budget.pulse, phase, params["ui"], params["pre"], budget.post)
    figures.update({"h0": h[params["pre"]], "h1": h[params["pre"] + 1], "h2": h[params["pre"] + 2],
                    "tap1": budget.codes[0], "tap2": budget.codes[1], "amplitude": amplitude})
    return figures


# agreement with the transistor lane


def received(params, bits, codes, phase):
    """Noiseless summer output at every bit's sampling instant, taps fed back from the sent bits.

    Even bits are sampled at `phase` after their own start and odd bits at
    phase + spacing - UI. The line is idle before the first bit and after
    the last.
    """
    params = check_params(params)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 3 or not np.isin(bits, (0, 1)).all():
        raise ParameterError("bits must be a one-dimensional array of 0 and 1")
    ui = params["ui"]
    step, wave = pulses(params)[codes["ctle"]]
    weights = [codes["tap1"] * params["tap_lsb"][0], codes["tap2"] * params["tap_lsb"][1]]
    sent = 2.0 * bits - 1.0
    feedback = weights[0] * np.concatenate([[0.0], sent[:-1]]) + weights[1] * np.concatenate([[0.0, 0.0], sent[:-2]])
    samples = np.empty(bits.size)
    for start, half in enumerate(phases_of(params, phase)):
        pre = int(half // ui)
        post = int(((wave.size - 1) * step - half) // ui)
        h = cursors(step, wave, half, ui, pre, post)
        signal = np.convolve(sent, h)[pre:pre + bits.size]
        samples[start::2] = (signal - feedback)[start::2]
    return samples


def model_eye(params, bits, codes, phase, first, count):
    """Inner eye of the noiseless model over bits first..first+count, the worse of the two halves."""
    samples = received(params, bits, codes, phase)
    if first < 0 or first + count > len(bits):
        raise ParameterError("the compared window lies outside the bits")
    eyes = []
    for start in (0, 1):
        index = np.arange(first, first + count)
        index = index[index % 2 == start]
        eyes.append(measure.inner_eye(samples[index], np.asarray(bits)[index]))
    return measure.worst(eyes)


def model_error_pct(model_eye_height, transistor_eye_height):
    """Model eye height against the transistor lane's, in percent of the latter."""
    if not transistor_eye_height > 0:
        raise ParameterError("the transistor eye is closed, so no agreement can be stated")
    return 100 * abs(model_eye_height - transistor_eye_height) / transistor_eye_height
