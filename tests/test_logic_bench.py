import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LISTED = {"known": "a reason"}


def test_a_listed_miss_is_counted_apart():
    results = {"first": True, "known": False, "last": True}
    assert logic_bench.tally(results, list(results), LISTED) == ([], ["known"])


def test_an_unlisted_failure_counts_in_either_order():
    results = {"first": False, "known": False, "last": True}
    assert logic_bench.tally(results, ["first", "known", "last"], LISTED) == (["first"], ["known"])
    assert logic_bench.tally(results, ["last", "known", "first"], LISTED) == (["first"], ["known"])


def test_a_listed_miss_that_passes_is_no_miss():
    results = {"first": True, "known": True}
    assert logic_bench.tally(results, list(results), LISTED) == ([], [])


def test_missing_results_and_stale_listings_fail():
    with pytest.raises(ValueError):
        logic_bench.tally({"first": True}, ["first", "known"], LISTED)
    with pytest.raises(ValueError):
        logic_bench.tally({"first": True}, ["first"], LISTED)


def test_outcomes_read_failures_and_errors(tmp_path):
    (tmp_path / "results.xml").write_text(
        "<testsuites><testsuite>"
        "<testcase name='good'/>"
        "<testcase name='bad'><failure message='x'/></testcase>"
        "<testcase name='broken'><error message='y'/></testcase>"
        "</testsuite></testsuites>")
    assert logic_bench.outcomes(tmp_path) == {"good": True, "bad": False, "broken": False}


def test_garbled_outcomes_fail(tmp_path):
    (tmp_path / "results.xml").write_text("<testsuites><testcase name='a'/><testcase name='a'/></testsuites>")
    with pytest.raises(ValueError):
        logic_bench.outcomes(tmp_path)
    (tmp_path / "results.xml").write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        logic_bench.outcomes(tmp_path)
    with pytest.raises(OSError):
        logic_bench.outcomes(tmp_path / "absent")
