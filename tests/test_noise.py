import math
from pathlib import Path

import numpy as np
import pytest

from kalvex import blocks, measure, noise

CASES = Path(__file__).parent / "cases" / "noise"


def write_density(path, frequency, density, names=("frequency", "onoise_spectrum")):
    lines = [" ".join(names)] + [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def test_flat_density_gives_its_root_bandwidth():
    frequency = np.logspace(6, 12, 121)
    density = np.full(frequency.size, 10e-9)
    assert noise.output_noise_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e12 - 1e6))
    assert noise.output_noise_rms(frequency, density, (1e8, 1e10)) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e8))


def test_band_edges_between_points_are_interpolated():
    # power rising linearly from 0 to 1 V^2/Hz over 0 to 10 Hz is integrated exactly
    frequency = np.array([0.0, 4.0, 10.0])
    density = np.sqrt(frequency / 10)
    assert noise.output_noise_rms(frequency, density) == pytest.approx(math.sqrt(5.0))
    assert noise.output_noise_rms(frequency, density, (2.0, 6.0)) == pytest.approx(math.sqrt((36 - 4) / 20))


def test_band_outside_the_spectrum_is_refused():
    frequency = np.logspace(6, 11, 11)
    density = np.ones(frequency.size)
    with pytest.raises(measure.MeasurementError):
        noise.output_noise_rms(frequency, density, (1e5, 1e10))
    with pytest.raises(measure.MeasurementError):
        noise.output_noise_rms(frequency, density, (1e10, 1e12))
    with pytest.raises(measure.MeasurementError):
        noise.output_noise_rms(frequency, density, (1e9, 1e8))


def test_band_change_counts_the_power_outside_the_band():
    # 1 V^2/Hz up to 1 kHz, then 0.21 V^2/Hz from just above it to 2 kHz
    frequency = np.array([1e2, 1e3, 1.000001e3, 2e3])
    density = np.sqrt([1.0, 1.0, 0.21, 0.21])
    change = noise.band_change_pct(frequency, density, (1e2, 1e3))
    assert change == pytest.approx(100 * (math.sqrt((900 + 210) / 900) - 1), rel=1e-4)
    assert noise.band_change_pct(frequency, density, (1e2, 2e3)) == pytest.approx(0.0)
    with pytest.raises(measure.MeasurementError):
        noise.band_change_pct(frequency, np.zeros(4), (1e2, 1e3))


def test_read_density(tmp_path):
    path = tmp_path / "density.txt"
    write_density(path, [1e6, 1e7, 1e8], [3e-8, 2e-8, 1e-8])
    frequency, density = noise.read_density(path)
    assert frequency.tolist() == [1e6, 1e7, 1e8]
    assert density[1] == pytest.approx(2e-8)
    with pytest.raises(measure.MeasurementError):
        noise.read_density(tmp_path / "missing.txt")
    write_density(path, [1e6, 1e7], [3e-8, 2e-8], names=("frequency", "inoise_spectrum"))
    with pytest.raises(measure.MeasurementError):
        noise.read_density(path)
    write_density(path, [1e6, 1e7], [3e-8, float("nan")])
    with pytest.raises(measure.MeasurementError):
        noise.read_density(path)
    write_density(path, [1e7, 1e6], [3e-8, 2e-8])
    with pytest.raises(measure.MeasurementError):
        noise.read_density(path)


def test_owner_of_a_source():
    names = {"n.xsum_odd.n1", "n.xsum_odd.n1_id", "r.xafe.xterm.r1", "r.xafe.xterm.r1_thermal", "rtxp"}
    assert noise.owner("n.xsum_odd.n1_id", names) == "n.xsum_odd.n1"
    assert noise.owner("r.xafe.xterm.r1_thermal", names) == "r.xafe.xterm.r1"
    assert noise.owner("n.xsum_odd.n1", names) is None
    assert noise.owner("rtxp", names) is None


def test_device_totals_count_transistors_by_their_sources():
    total, devices = noise.device_totals((CASES / "summary.log").read_text())
    assert total == pytest.approx(5.141984e-4)
    assert set(devices) == {"n.xafe.xgain.xfirst.n1", "n.xsum_odd.n1", "r.xafe.xterm.r1", "rtxp"}
    assert devices["n.xafe.xgain.xfirst.n1"] == pytest.approx(4e-4)
    assert devices["n.xsum_odd.n1"] == pytest.approx(1.2e-4)
    assert devices["r.xafe.xterm.r1"] == pytest.approx(3e-4)
    assert devices["rtxp"] == 0.0


def test_device_totals_fail_on_a_broken_summary():
    log = (CASES / "summary.log").read_text()
    with pytest.raises(measure.MeasurementError, match="printed onoise_total 0 times"):
        noise.device_totals(log.replace("onoise_total = ", "onoise_sum = "))
    with pytest.raises(measure.MeasurementError, match="does not add up"):
        noise.device_totals(log.replace("onoise_total = 5.141984e-04", "onoise_total = 6.0e-04"))
    with pytest.raises(measure.MeasurementError, match="does not add up"):
        noise.device_totals(log.replace("onoise_total_n.xsum_odd.n1_id = 1.200000e-04\n", ""))
    with pytest.raises(measure.MeasurementError, match="unreadable"):
        noise.device_totals(log.replace("= 3.000000e-04", "= 3.0e-04x", 1))
    with pytest.raises(measure.MeasurementError, match="not finite"):
        noise.device_totals(log.replace("= 3.000000e-04", "= nan", 1))
    with pytest.raises(measure.MeasurementError, match="no device"):
        noise.device_totals("onoise_total = 1e-3\n")
    with pytest.raises(measure.MeasurementError):
        noise.device_totals("")


def test_instance_paths_and_blocks():
    assert noise.instance_path("r.xafe.xterm.r1") == "xafe.xterm.r1"
    assert noise.instance_path("n.xafe.xgain.xsecond.n3") == "xafe.xgain.xsecond.n3"
    assert noise.instance_path("rtxp") == "rtxp"
    assert noise.block_of("r.xafe.xterm.r1") == "termination"
    assert noise.block_of("n.xafe.xgain.xfirst.n1") == "first_gain_cell"
    assert noise.block_of("n.xafe.xgain.xoffset.n7") == "offset_loop"
    assert noise.block_of("n.xsum_odd.n1") == "summers"
    assert noise.block_of("n.xerror_odd.ninn") == "slicers"
    assert noise.block_of("r.xchannel.rp0") == "channel"
    assert noise.block_of("rbg") == "bias"
    with pytest.raises(measure.MeasurementError, match="belongs to no block"):
        noise.block_of("r.xafe.rspare")


def test_block_shares_add_up_to_100():
    _, devices = noise.device_totals((CASES / "summary.log").read_text())
    shares = noise.block_shares(devices)
    assert [block for block, _ in noise.BLOCKS] == list(shares)
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["termination"] == pytest.approx(100 * 9 / 26.44)
    assert shares["first_gain_cell"] == pytest.approx(100 * 16 / 26.44)
    assert shares["summers"] == pytest.approx(100 * 1.44 / 26.44)
    assert shares["ctle"] == 0.0
    with pytest.raises(measure.MeasurementError):
        noise.block_shares({"rtxp": 0.0})


def test_main_cursor_over_noise():
    assert noise.main_cursor_over_noise(63.4e-3, 1.93e-3) == pytest.approx(32.85, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        noise.main_cursor_over_noise(63.4e-3, 0.0)
    with pytest.raises(measure.MeasurementError):
        noise.main_cursor_over_noise(63.4e-3, float("nan"))


def test_deck_uses_the_pulse_deck_pieces_and_no_klu():
    text = noise.deck("* cells\n", 0.7, 5)
    assert ".options sparse" in text
    assert "klu" not in text.lower()
    assert blocks.supplies() in text
    assert blocks.summer_loads() in text
    assert "vcode2 c2 0 0.7\nvcode1 c1 0 0\nvcode0 c0 0 0.7\n" in text
    assert "noise v(yp,yn) vtxp dec 20 1.0000e+06 1.0000e+12 1\n" in text
    assert "noise v(yp,yn) vtxp dec 20 1.0000e+05 1.0000e+13\n" in text


def fake_run(monkeypatch, log, density, wide):
    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_density(folder / "density.txt", *density)
        write_density(folder / "wide.txt", *wide)
        return log

    monkeypatch.setattr(noise.ngspice, "run", run)


def matching_spectrum(rms):
    frequency = np.logspace(6, 12, 121)
    return frequency, np.full(frequency.size, rms / math.sqrt(1e12 - 1e6))


def test_front_end_gives_rms_band_and_shares(monkeypatch, tmp_path):
    log = (CASES / "summary.log").read_text()
    frequency, density = matching_spectrum(5.141984e-4)
    wide = np.concatenate((frequency, [1.1e12])), np.concatenate((density, density[-1:]))
    fake_run(monkeypatch, log, (frequency, density), wide)
    result = noise.front_end("", tmp_path, 0.7, 7)
    assert result["rms"] == pytest.approx(5.141984e-4)
    assert result["band_change_pct"] == pytest.approx(100 * (math.sqrt(1.1e12 / 1e12) - 1), rel=1e-3)
    assert sum(result["shares"].values()) == pytest.approx(100)


def test_front_end_fails_when_spectrum_and_summary_differ(monkeypatch, tmp_path):
    log = (CASES / "summary.log").read_text()
    spectrum = matching_spectrum(6e-4)
    fake_run(monkeypatch, log, spectrum, spectrum)
    with pytest.raises(measure.MeasurementError, match="differ"):
        noise.front_end("", tmp_path, 0.7, 7)


def test_quadrature_adds_powers():
    assert noise.quadrature(3e-3, 4e-3) == pytest.approx(5e-3)
    assert noise.quadrature(2.08e-3, 0.0) == pytest.approx(2.08e-3)
    for broken in (-1e-3, math.nan, math.inf, None, True):
        with pytest.raises(measure.MeasurementError):
            noise.quadrature(1e-3, broken)


def test_governing_figure_is_the_larger():
    assert noise.governing(3.19e-3, 1.5e-3) == 3.19e-3
    assert noise.governing(0.118e-12, 1e-12) == 1e-12
    assert noise.governing(1.5e-3, 1.5e-3) == 1.5e-3
    for broken in (-1.0, math.nan, None):
        with pytest.raises(measure.MeasurementError):
            noise.governing(broken, 1.5e-3)
        with pytest.raises(measure.MeasurementError):
            noise.governing(1.5e-3, broken)
