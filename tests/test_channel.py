import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kalvex import channel, ngspice

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.array([1e6, 1e9, 6.25e9, 20e9])

PULSE_DECK = """channel pulse response
.include {netlist}
vsp sp 0 pwl({positive})
vsn sn 0 pwl({negative})
rsp sp txp 50
rsn sn txn 50
xchannel txp txn rxp rxn channel
rlp rxp 0 50
rln rxn 0 50
.control
tran 0.5p 3n 0 1p
wrdata {output} v(rxp)-v(rxn)
.endc
.end
"""


def trapezoid(time, start=20e-12, edge=10e-12, width=80e-12, height=1.0):
    """Differential source pulse of one UI at its 50% points."""
    corners = [0, start, start + edge, start + width, start + width + edge, time[-1]]
    return np.interp(time, corners, [0, 0, height, height, 0, 0])


def pwl(points):
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points)


@pytest.fixture(scope="module")
def design():
    return channel.design_channel()


def test_generated_netlist_is_current(design):
    assert channel.NETLIST.read_text() == channel.netlist(design)


def test_loss_on_target(design):
    loss = channel.loss_db(design, FREQUENCY)
    assert 14.0 <= loss[2] <= 14.5
    assert loss[0] < 0.5
    assert np.all(np.diff(channel.loss_db(design, np.linspace(10e6, 20e9, 400))) > 0)


def test_series_resistor_known_answer():
    resistance = np.full(3, 30.0)
    matrix = channel.series(channel.pair(resistance, np.zeros(3)))
    s11, s21 = channel.sparameters(matrix)
    assert np.allclose(channel.differential(s21), 100 / 130)
    assert np.allclose(channel.differential(s11), 30 / 130)
    assert np.allclose(s21[:, 0, 1], 0)


def test_matched_line_known_answer():
    delay = 123e-12
    _, s21 = channel.sparameters(channel.lossless_line(FREQUENCY, 50.0, delay))
    assert np.allclose(channel.differential(s21), np.exp(-2j * np.pi * FREQUENCY * delay))

    quarter = 1 / (4 * delay)
    s11_quarter, _ = channel.sparameters(channel.lossless_line(np.array([quarter]), 100.0, delay))
    # a quarter-wave 100 ohm line turns the 50 ohm load into 200 ohm
    assert np.isclose(abs(channel.differential(s11_quarter))[0], (200 - 50) / (200 + 50))


def test_pulse_response_matches_ngspice(design, tmp_path):
    step = 0.5e-12
    time = np.arange(16384) * step
    source = trapezoid(time)
    expected = channel.pulse_response(design, source, step)

    corners = [(0, 0), (20e-12, 0), (30e-12, 0.5), (100e-12, 0.5), (110e-12, 0)]
    deck = PULSE_DECK.format(
        netlist=channel.NETLIST,
        positive=pwl(corners),
        negative=pwl([(t, -v) for t, v in corners]),
        output=tmp_path / "pulse.txt",
    )
    ngspice.run(deck, tmp_path)
    data = np.loadtxt(tmp_path / "pulse.txt")
    window = time < 3e-9
    simulated = np.interp(time[window], data[:, 0], data[:, 1])

    peak = expected[window].max()
    assert 0.05 < peak < 0.5
    assert abs(np.argmax(simulated) - np.argmax(expected[window])) * step < 3e-12
    assert np.max(np.abs(simulated - expected[window])) < 0.01 * peak


def test_negative_element_refused(design):
    bad = channel.Section(**{**design.section.__dict__, "capacitance": -1e-15})
    with pytest.raises(ValueError):
        channel.netlist(channel.Channel(bad, 4, 100e-12, 50.0, 100e-9))
    with pytest.raises(ValueError):
        channel.sdd21(channel.Channel(bad, 4, 100e-12, 50.0, 100e-9), FREQUENCY)


def test_garbled_branch_refused(design):
    bad = channel.Section(**{**design.section.__dict__, "skin": [(1.0, float("nan"))]})
    with pytest.raises(ValueError):
        channel.netlist(channel.Channel(bad, 4, 100e-12, 50.0, 100e-9))


def test_bench_fails_on_missing_header(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_netlist.sp"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "loss_db" not in result.stdout
