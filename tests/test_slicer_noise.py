import math

import numpy as np
import pytest

from kalvex import measure, slicer_noise


def decisions(mean, rms, levels, count, seed):
    rng = np.random.default_rng(seed)
    levels = np.asarray(levels, dtype=float)
    ones = np.array([np.count_nonzero(level + rng.normal(0.0, rms, count) > mean) for level in levels])
    return ones, np.full(levels.size, count)


def test_probit_recovers_a_seeded_synthetic_slicer():
    levels = np.array([-1.5, -0.9, -0.3, 0.3, 0.9, 1.5]) * 1.2e-3
    ones, counts = decisions(-0.4e-3, 1.3e-3, levels, 4000, seed=11)
    fit = slicer_noise.probit(levels, ones, counts)
    assert abs(fit["rms"] - 1.3e-3) < 3 * fit["rms_error"]
    assert abs(fit["mean"] + 0.4e-3) < 3 * fit["mean_error"]
    assert fit["rms_error"] / fit["rms"] < 0.03


def test_probit_standard_error_matches_the_spread_of_seeds():
    levels = np.array([-1.5, -0.9, -0.3, 0.3, 0.9, 1.5]) * 1e-3
    fits = [slicer_noise.probit(levels, *decisions(0.0, 1e-3, levels, 128, seed)) for seed in range(40)]
    spread = np.std([fit["rms"] for fit in fits], ddof=1)
    stated = np.mean([fit["rms_error"] for fit in fits])
    assert 0.7 < spread / stated < 1.4
    assert 0.04 < stated / 1e-3 < 0.09


def test_probit_refuses_unresolved_or_one_sided_counts():
    levels = [-1e-3, 0.0, 1e-3]
    with pytest.raises(measure.MeasurementError, match="not resolved"):
        slicer_noise.probit(levels, [0, 0, 100], [100, 100, 100])
    with pytest.raises(measure.MeasurementError, match="straddle"):
        slicer_noise.probit(levels, [60, 80, 100], [100, 100, 100])
    with pytest.raises(measure.MeasurementError):
        slicer_noise.probit(levels[:2], [10, 90], [100, 100])
    with pytest.raises(measure.MeasurementError):
        slicer_noise.probit(levels, [10, 50, 120], [100, 100, 100])


def test_shaped_noise_follows_a_flat_density():
    step = 2e-12
    sequence = slicer_noise.shaped_noise([1e6, 1e12], [5e-9, 5e-9], 20000, step, np.random.default_rng(3), 4)
    assert sequence.shape == (4, 20000)
    assert np.std(sequence) == pytest.approx(5e-9 * math.sqrt(1 / (2 * step)), rel=0.03)
    assert np.abs(sequence.mean(axis=1)).max() < 1e-12


def test_shaped_noise_is_seeded():
    first = slicer_noise.shaped_noise([1e6, 1e12], [1e-8, 1e-9], 1000, 2e-12, np.random.default_rng(5))
    second = slicer_noise.shaped_noise([1e6, 1e12], [1e-8, 1e-9], 1000, 2e-12, np.random.default_rng(5))
    assert np.array_equal(first, second)


def test_schedule_and_counts():
    order = slicer_noise.schedule(range(6), 16, np.random.default_rng(1))
    assert np.bincount(order).tolist() == [16] * 6
    splits = np.where(order[:, None] >= 3, 0.5, -0.5) * np.ones((order.size, 8))
    ones, counts = slicer_noise.count_ones(splits, order, 8)
    assert ones.tolist() == [0, 0, 0, 128, 128, 128]
    assert counts.tolist() == [128] * 6
    with pytest.raises(measure.MeasurementError):
        slicer_noise.count_ones(splits[:, :7], order, 8)
    splits[0, 0] = math.nan
    with pytest.raises(measure.MeasurementError):
        slicer_noise.count_ones(splits, order, 8)
