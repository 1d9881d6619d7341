import pytest

from kalvex import corners, ngspice


def test_divider_runs(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path)
    assert "v(b) = 7.500000e-01" in log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_unknown_subcircuit_fails(tmp_path):
    deck = "broken\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


def test_corner_headers_follow_the_locked_corners():
    table = corners.corners()
    assert set(table) == {"tt", "ss", "ff"}
    slow = corners.header("ss")
    assert "7nm_SS.pm" in slow and ".temp 95" in slow and ".param vdd=0.665" in slow
    assert ".param rscale=1.2" in slow and ".param wirescale=1.0" in slow
    assert ".param vdd=0.735" in corners.header("ff")
    with pytest.raises(KeyError):
        corners.header("nokit")
