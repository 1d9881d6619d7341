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


class Outcome:
    def __init__(self, code, text=""):
        self.returncode = code
        self.stdout = text
        self.stderr = ""


def fake_ngspice(monkeypatch, codes):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        return Outcome(codes[len(calls) - 1], f"attempt {len(calls)}\n")

    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    return calls


def test_a_deck_that_dies_by_a_signal_runs_once_more(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, [-11, 0])
    log = ngspice.run("deck\n.end\n", tmp_path)
    assert len(calls) == 2
    assert log == "attempt 2\n"
    assert (tmp_path / "run.signal.log").read_text() == "attempt 1\n"


def test_a_second_signal_fails(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, [-11, -11])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("deck\n.end\n", tmp_path)
    assert len(calls) == 2


def test_an_error_exit_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, [1, 0])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("deck\n.end\n", tmp_path)
    assert len(calls) == 1
