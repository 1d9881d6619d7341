import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = (ROOT / "benches" / "dfe.sp").read_text()


def seconds(word):
    return float(word.rstrip("p")) * 1e-12 if word.endswith("p") else float(word)


def pulse(name):
    line = next(line for line in DECK.splitlines() if line.startswith(name + " "))
    return [seconds(word) for word in line.split("pulse(", 1)[1].rstrip(")").split()]


def test_ckinn_runs_late_then_early_at_two_thirds_of_the_swing():
    ckinp, ckinn = pulse("vckp"), pulse("vckn")
    assert abs(ckinn[1] - ckinn[0]) == pytest.approx(2 / 3 * abs(ckinp[1] - ckinp[0]))
    assert ckinn[2] - ckinp[2] == pytest.approx(3e-12)

    # the second run alters ckinn's delay to 3 ps before ckinp's
    assert re.search(r"^foreach early 0 1$", DECK, re.MULTILINE)
    late, step = (seconds(word) for word in
                  re.search(r"let ckn_delay = (\S+) - (\S+) \* \$early", DECK).groups())
    assert late == pytest.approx(ckinn[2])
    assert late - step - ckinp[2] == pytest.approx(-3e-12)
    altered = re.search(r"alter @vckn\[pulse\] = \[ (.*) \]", DECK).group(1).split()
    assert [seconds(word) for word in altered[:2]] == ckinn[:2]
    assert altered[2] == "$ckn_delay"


def test_slack_of_both_clocks_is_printed_and_held():
    for name in ("tap1_loop_slack_late_ps", "tap1_loop_slack_early_ps", "tap1_loop_slack_ps",
                 "ck180_after_ck0_late_ps", "ck180_after_ck0_early_ps", "tap1_loop_ps", "tap1_loop_ui"):
        assert DECK.count(f'echo "{name} = ') == 1, name
    assert "let slack_both = min($slack_late, slack_worst)" in DECK

    config = tomllib.loads((ROOT / "signoff" / "kalvex.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "tap1_loop_slack")
    assert row["figure"] == "dfe.tap1_loop_slack_ps"
    assert row["min"] == 0 and "max" not in row and "corners" not in row
