import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from logic_runner import case_names, run  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic" / "bench"
    names = case_names()
    if not names:
        sys.exit("no cases found in tests/logic/lane_cases.py")

    try:
        cases, failures = run(folder)
    except (Exception, SystemExit) as error:
        sys.exit(f"logic bench did not finish: {error!r}, see {folder}")

    # a case missing from the results means the simulation stopped early
    if cases != len(names):
        sys.exit(f"{cases} results for {len(names)} cases, see {folder / 'sim.log'}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
