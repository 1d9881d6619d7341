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
            # an inverter after a differential stage takes the output on its own side
            output = before[1] if isinstance(before[1], str) or not isinstance(after[0], str) else before[1][0]
            assert after[0] == output
            assert after[2] != before[2]


def test_differential_stages_are_shared_by_both_chains():
    for index in (0, 1):
        plus = clock_jitter.CHAINS["ck0"][index]
        minus = clock_jitter.CHAINS["ck180"][index]
        assert minus[1] == plus[1][::-1] and minus[3] == plus[3]
    assert clock_jitter.CHAINS["ck0"][0][0] == ("ckinp", "ckinn")


def test_balanced_pair_passes_and_split_pair_fails():
    log = "v(xbuf.bp) = 4.500100e-01\nv(xbuf.bn) = 4.500000e-01\n"
    assert clock_jitter.held_level(log, ("xbuf.bp", "xbuf.bn"), 0.7) == pytest.approx(0.45001)
    with pytest.raises(measure.MeasurementError, match="apart"):
        clock_jitter.held_level("v(xbuf.bp) = 0.6\nv(xbuf.bn) = 0.1\n", ("xbuf.bp", "xbuf.bn"), 0.7)


def test_stage_decks_hold_only_the_inverters():
    receiver = clock_jitter.stage_deck("", 80e-12, 0, "ck0")
    assert "ginject" not in receiver
    assert "noise v(xbuf.bp,xbuf.bn) vckp" in receiver
    driver = clock_jitter.stage_deck("", 80e-12, 3, "ck180")
    assert "ginjectck0 xbuf.dp 0" in driver and "ginjectck180 xbuf.dn 0" in driver
    assert "noise v(ck180) vckp" in driver
    # both clock inputs rest at one level, so the differential stages balance
    for line in receiver.splitlines():
        if line.startswith(("vckp ", "vckn ")):
            assert " dc 0.35 " in line
