import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from logic_runner import case_names, outcomes, run  # noqa: E402

# cases that fail for a known reason in the design, printed on every run
LISTED_MISSES = {
    "large_main_cursor": "a main cursor beyond the error threshold's full scale pins the data level at 63,"
                         " so the taps lose their reference and tap 1 stops short of its cursor",
}


def missing_cases(results, names):
    return [name for name in names if name not in results]


def tally(results, names, listed=LISTED_MISSES):
    """Failures outside the listed misses, and the listed misses that failed."""
    missing = missing_cases(results, names)
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    unknown = [name for name in listed if name not in names]
    if unknown:
        raise ValueError(f"listed misses name no case: {', '.join(unknown)}")
    failures = [name for name in names if not results[name] and name not in listed]
    misses = [name for name in names if not results[name] and name in listed]
    return failures, misses


def report_missing(folder, names):
    """Print the count of cases without a result when a stopped run left a results file."""
    try:
        results = outcomes(folder)
    except (OSError, ElementTree.ParseError, ValueError):
        return
    print(f"cases_missing = {len(missing_cases(results, names))}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic" / "bench"
    names = case_names()
    if not names:
        sys.exit("no cases found in tests/logic/lane_cases.py")

    try:
        cases, failed = run(folder)
        results = outcomes(folder)
    except (Exception, SystemExit) as error:
        report_missing(folder, names)
        sys.exit(f"logic bench did not finish: {error!r}, see {folder}")

    missing = missing_cases(results, names)
    print(f"cases_missing = {len(missing)}")
    if missing:
        sys.exit(f"no result for {', '.join(missing)}, see {folder / 'sim.log'}")
    try:
        failures, misses = tally(results, names)
    except ValueError as error:
        sys.exit(f"logic bench did not finish: {error!r}, see {folder}")

    # a case missing from the results means the simulation stopped early
    if cases != len(names) or failed != len(failures) + len(misses):
        sys.exit(f"{cases} results and {failed} failures for {len(names)} cases, see {folder / 'sim.log'}")
    for name in failures:
        print(f"logic: case {name} failed")
    for name, reason in LISTED_MISSES.items():
        state = "failed" if name in misses else "passed"
        print(f"logic: listed miss {name} {state}: {reason}")
    print(f"cases = {cases}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses_failed = {len(misses)}")


if __name__ == "__main__":
    main()
