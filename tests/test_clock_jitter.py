import math

import numpy as np
import pytest

from kalvex import clock_jitter, measure


def test_stages_add_in_quadrature():
    assert clock_jitter.chain_jitter([3e-3, 4e-3], [1e10, 1e10]) == pytest.approx(5e-13)
    assert clock_jitter.chain_jitter([3.5e-3], [3.5e10]) == pytest.approx(1e-13)
    with pytest.raises(measure.MeasurementError):
        clock_jitter.chain_jitter([1e-3, 1e-3], [1e10])
    with pytest.raises(measure.MeasurementError):
        clock_jitter.chain_jitter([1e-3], [0.0])
    with pytest.raises(measure.MeasurementError):
        clock_jitter.chain_jitter([], [])


def test_slew_of_a_sine_at_its_middle():
    time = np.arange(0, 6e-9, 0.1e-12)
    wave = 0.35 + 0.35 * np.sin(2 * math.pi * 6.25e9 * time)
    peak = 0.35 * 2 * math.pi * 6.25e9
    assert clock_jitter.slew(time, wave, 0.35, True, 3e-9) == pytest.approx(peak, rel=1e-4)
    assert clock_jitter.slew(time, wave, 0.35, False, 3e-9) == pytest.approx(peak, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        clock_jitter.slew(time, wave, 0.35, True, 5.9e-9)


def test_own_noise_takes_the_listed_devices():
    log = ("onoise_total = 5.0e-03\n"
           "onoise_total_n.xbuf.n1pp = 1.0e+03\n"
           "onoise_total_n.xbuf.n1pp_id = 3.0e-03\n"
           "onoise_total_r.xbuf.r1 = 0.0e+00\n"
           "onoise_total_r.xbuf.r1_thermal = 0.0e+00\n"
           "onoise_total_n.xbuf.n1pn = 4.0e-03\n"
           "onoise_total_rckp = 0.0e+00\n")
    assert clock_jitter.own_noise(log, ("xbuf.n1pp", "xbuf.r1")) == pytest.approx(3e-3)
    assert clock_jitter.own_noise(log, ("xbuf.n1pp", "xbuf.n1pn")) == pytest.approx(5e-3)
    with pytest.raises(measure.MeasurementError, match="xbuf.n2pp"):
        clock_jitter.own_noise(log, ("xbuf.n2pp",))


def test_held_level_must_be_half_the_supply():
    assert clock_jitter.held_level("v(xbuf.cp) = 3.500009e-01\n", "xbuf.cp", 0.7) == pytest.approx(0.35, abs=1e-5)
    with pytest.raises(measure.MeasurementError, match="servo"):
        clock_jitter.held_level("v(xbuf.cp) = 6.9e-01\n", "xbuf.cp", 0.7)
    with pytest.raises(measure.MeasurementError):
        clock_jitter.held_level("", "xbuf.cp", 0.7)


def test_every_chain_has_four_stages_ending_on_a_rising_clock():
    for name, stages in clock_jitter.CHAINS.items():
        assert len(stages) == 4
        assert stages[-1][1] == name and stages[-1][2]
        for before, after in zip(stages, stages[1:]):
            assert after[0] == before[1]
            assert after[2] != before[2]
