import math
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.special import ndtr

from kalvex import blocks, measure, ngspice, noise

SLICERS = 8
CYCLES = 16
# input levels around the offset, in units of the first estimate of the noise
LEVELS = (-1.5, -0.9, -0.3, 0.3, 0.9, 1.5)
SEED = 7

# the lane's slicers see the summer's output common mode through 200 ohm a side
COMMON_MODE = 0.5
SOURCE_RESISTANCE = 200

# the noise sequence and the transient share one step, so the sequence reaches 250 GHz
STEP = 2e-12
BAND = noise.BAND
POINTS_PER_DECADE = 10

# the levels are placed by the input-referred noise up to this frequency, which came within
# 2% of the fitted noise at tt and ss and 16% at ff; the fit itself does not depend on it
GUESS_BANDWIDTH = 50e9


class SlicerNoiseError(measure.MeasurementError):
    pass


def density_deck(cells_text, vdd):
    """StrongARM with the clock high at the input common mode, noise at its integrating nodes.

    With the clock held high the operating point discharges xp and xn to
    about 25 mV, which leaves the input pair in triode and its gain near
    zero. Both nodes are held at half the supply through 1 MH instead, so
    the pair conducts as it does while it integrates, and the inductors are
    open over the band.
    """
    off = " ".join(["0"] * 6)
    text = ["strongarm input-referred noise\n", cells_text, noise.OPTIONS, blocks.supplies()]
    text.append(f"vcm cm 0 {COMMON_MODE}\nvinp sourcep cm dc 0 ac 0.5\neinn sourcen cm sourcep cm -1\n")
    text.append(f"rinp sourcep inp {SOURCE_RESISTANCE} noisy=0\nrinn sourcen inn {SOURCE_RESISTANCE} noisy=0\n")
    text.append(f"xref {off} refp refn nb_ref vdd 0 slicer_trim\n")
    text.append("vck ck 0 {vdd}\nvhold hold 0 {vdd/2}\nlholdp hold xslicer.xp 1e6\nlholdn hold xslicer.xn 1e6\n")
    text.append("xslicer inp inn refp refn ck qp qn vdd 0 strongarm\n")
    text.append("cqp qp 0 '12f*cscale*wirescale'\ncqn qn 0 '12f*cscale*wirescale'\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\n")
    text.append(f"noise v(xslicer.xp,xslicer.xn) vinp dec {POINTS_PER_DECADE} {BAND[0]:.4e} {BAND[1]:.4e}\n")
    text.append("setplot noise1\nwrdata density.txt inoise_spectrum\n.endc\n.end\n")
    return "".join(text)


def input_density(cells_text, folder, vdd):
    """Frequency and input-referred noise density of the StrongARM, V/sqrt(Hz)."""
    folder = Path(folder)
    ngspice.run(density_deck(cells_text, vdd), folder)
    path = folder / "density.txt"
    if not path.exists():
        raise SlicerNoiseError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if names[:2] != ["frequency", "inoise_spectrum"] or data.shape[0] < 2:
        raise SlicerNoiseError(f"{path} holds no input noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise SlicerNoiseError(f"{path} holds a spectrum that is not finite, positive and rising in frequency")
    return frequency, density


def shaped_noise(frequency, density, count, step, rng, columns=1):
    """Gaussian sequences whose one-sided density follows the given one.

    White noise is filtered in the frequency domain. The density is
    interpolated in log-log between its points and held at its end values
    outside them. The mean of each sequence is taken out, because noise
    slower than the run is an offset that the fit takes up.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    bins = np.fft.rfftfreq(count, step)
    shape = np.zeros(bins.size)
    inside = bins > 0
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    white = rng.standard_normal((columns, count))
    return np.fft.irfft(np.fft.rfft(white, axis=1) * shape / math.sqrt(2 * step), n=count, axis=1)


def band_rms(frequency, density, high):
    """rms of the density from its first point to `high`."""
    return noise.output_noise_rms(frequency, density, (frequency[0], min(high, frequency[-1])))


def schedule(levels, cycles, rng):
    """Level index of every cycle: each level `cycles` times, in a seeded order."""
    order = np.repeat(np.arange(len(levels)), cycles)
    rng.shuffle(order)
    return order


def transient_deck(cells_text, source_file, slicers, stop, ui):
    """Parallel StrongARMs on one slicer_trim and rx_bias, each driven by its own column of the source file."""
    off = " ".join(["0"] * 6)
    text = ["slicer noise by decisions\n", cells_text, ".option noopiter noinit\n", blocks.supplies()]
    text.append(f"xref {off} refp refn nb_ref vdd 0 slicer_trim\n")
    outputs = " ".join(f"%v(sourcep{index}) %v(sourcen{index})" for index in range(slicers))
    text.append(f"asource [{outputs}] noisy_inputs\n")
    scales = " ".join(["1"] * (2 * slicers))
    zeros = " ".join(["0"] * (2 * slicers))
    text.append(f".model noisy_inputs filesource (file=\"{source_file}\" amploffset=[{zeros}] amplscale=[{scales}]"
                " timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")
    width = blocks.picoseconds(ui - blocks.SLICER_EDGE)
    text.append(f"vclock clock_source 0 pulse(0 {{vdd}} {ui - 7.5e-12:.4e} 15p 15p {width} {2 * ui:.4e})\n")
    text.append("rclock clock_source ck 100\n")
    for index in range(slicers):
        text.append(f"rinp{index} sourcep{index} inp{index} {SOURCE_RESISTANCE}\n"
                    f"rinn{index} sourcen{index} inn{index} {SOURCE_RESISTANCE}\n")
        text.append(f"xslicer{index} inp{index} inn{index} refp refn ck qp{index} qn{index} vdd 0 strongarm\n")
        text.append(f"cqp{index} qp{index} 0 '12f*cscale*wirescale'\ncqn{index} qn{index} 0 '12f*cscale*wirescale'\n")
    splits = " ".join(f"v(xslicer{index}.outp)-v(xslicer{index}.outn)" for index in range(slicers))
    text.append(".control\nset wr_singlescale\nset wr_vecnames\n")
    text.append(f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}\n")
    text.append(f"wrdata splits.txt {splits}\n.endc\n.end\n")
    return "".join(text)


def probit(levels, ones, counts):
    """Mean and rms of a Gaussian decision noise from counts of ones at each input level.

    The fit maximises the binomial likelihood of P(one) = Phi((x - mean) / rms),
    and the standard errors come from the inverse Fisher information.
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if levels.size < 3 or levels.shape != ones.shape or levels.shape != counts.shape:
        raise SlicerNoiseError("a probit fit needs at least three levels, each with its count")
    if np.any(counts <= 0) or np.any(ones < 0) or np.any(ones > counts):
        raise SlicerNoiseError("decision counts are not credible")
    share = ones / counts
    resolved = (share == 0) | (share == 1)
    if resolved.all():
        raise SlicerNoiseError("every level was decided the same way every time, so the noise is not resolved")
    if not (share < 0.5).any() or not (share > 0.5).any():
        raise SlicerNoiseError("the levels do not straddle the offset")
    spread = levels.max() - levels.min()

    def cost(point):
        z = (levels - point[0]) / math.exp(point[1])
        low = np.clip(ndtr(z), 1e-300, 1.0)
        high = np.clip(ndtr(-z), 1e-300, 1.0)
        return -float(np.sum(ones * np.log(low) + (counts - ones) * np.log(high)))

    middle = float(np.interp(0.5, np.maximum.accumulate(share), levels))
    start = np.array([middle, math.log(spread / 4)])
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise SlicerNoiseError(f"the probit fit did not converge: {result.message}")
    mean, rms = float(result.x[0]), math.exp(result.x[1])
    if rms > 10 * spread:
        raise SlicerNoiseError(f"the fitted noise ({rms:.3g} V) is far wider than the levels")

    z = (levels - mean) / rms
    density = np.exp(-z ** 2 / 2) / math.sqrt(2 * math.pi)
    weight = counts * density ** 2 / np.clip(ndtr(z) * ndtr(-z), 1e-300, None)
    gradient = np.stack([np.full(z.size, -1 / rms), -z / rms])
    information = (gradient * weight) @ gradient.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise SlicerNoiseError("the probit fit is singular") from None
    return {"mean": mean, "rms": rms, "mean_error": math.sqrt(covariance[0, 0]),
            "rms_error": math.sqrt(covariance[1, 1])}


def count_ones(splits, order, slicers):
    """Ones and decisions at each level from the latch splits, one row per cycle."""
    splits = np.asarray(splits, dtype=float)
    if splits.shape != (order.size, slicers) or not np.all(np.isfinite(splits)):
        raise SlicerNoiseError("the latch splits do not match the schedule")
    levels = int(order.max()) + 1
    ones = np.zeros(levels)
    counts = np.zeros(levels)
    for cycle, level in enumerate(order):
        ones[level] += np.count_nonzero(splits[cycle] > 0)
        counts[level] += slicers
    return ones, counts


def simulate(cells_text, folder, vdd, offset=0.0, ui=blocks.UI, slicers=SLICERS, cycles=CYCLES, seed=SEED):
    """Input-referred rms noise of the data slicer from seeded decisions, with its standard error."""
    folder = Path(folder)
    frequency, density = input_density(cells_text, folder / "density", vdd)
    guess = band_rms(frequency, density, GUESS_BANDWIDTH)
    levels = offset + guess * np.asarray(LEVELS)

    rng = np.random.default_rng(seed)
    order = schedule(levels, cycles, rng)
    period = 2 * ui
    stop = (order.size + 1) * period
    count = int(round(stop / STEP)) + 1
    time = np.arange(count) * STEP
    sequences = shaped_noise(frequency, density, count, STEP, rng, slicers)

    # each cycle's level is held from the middle of the clock's low phase before its edge
    edges = ui + np.arange(order.size) * period
    level_index = np.searchsorted(edges - ui / 2, time, side="right") - 1
    applied = np.where(level_index >= 0, levels[order[np.clip(level_index, 0, None)]], levels[order[0]])
    differential = applied[None, :] + sequences
    columns = [time]
    for index in range(slicers):
        columns += [COMMON_MODE + differential[index] / 2, COMMON_MODE - differential[index] / 2]
    run_folder = folder / "decisions"
    run_folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(run_folder / "inputs.txt", np.column_stack(columns), fmt="%.6e")

    ngspice.run(transient_deck(cells_text, "inputs.txt", slicers, stop, ui), run_folder)
    table = blocks.read_table(run_folder / "splits.txt", stop)
    names = [name for name in table if name != "time"]
    if len(names) != slicers:
        raise SlicerNoiseError(f"the run wrote {len(names)} latch splits for {slicers} slicers")
    instants = edges + ui - blocks.DECISION_MARGIN
    splits = np.column_stack([measure.sample(table["time"], table[name], instants) for name in names])
    ones, counts = count_ones(splits, order, slicers)
    fit = probit(levels, ones, counts)
    return {"rms": fit["rms"], "rms_error": fit["rms_error"], "mean": fit["mean"], "levels": levels.tolist(),
            "ones": ones.tolist(), "counts": counts.tolist(), "guess": guess,
            "density_1ghz": float(np.interp(1e9, frequency, density))}
