"""Spread of the scanned eye height about the model's eye, from a scan run's folder.

Each code's misses over a step are drawn as Poisson counts at the model's
own miss rate, so the run shows how often the scan's reading lands more than
two steps from the model's eye at 1e-5, for the fitted edges and for the
last clean codes alone. A drawn scan whose counts the fit refuses is
counted as such and left out of the fitted figures.
"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import model  # noqa: E402

spec = importlib.util.spec_from_file_location("scan", ROOT / "benches" / "scan.py")
scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scan)


def miss_rates(params, taps, bits):
    """Expected misses a step at each code of each sign, both halves pooled."""
    budget = scan.trained(params, taps)
    codes = np.arange(1, scan.CODES + 1)
    rates = []
    for sign in (1, -1):
        even, odd = budget.half_errors(params["phase"], sign * codes * params["threshold_lsb"])
        rates.append(bits * (even + odd) / 2)
    return rates


def draws(rates, bits, trials, seed):
    """Fitted and last-clean heights in codes, one pair a simulated scan, the fitted one NaN where refused."""
    generator = np.random.default_rng(seed)
    fitted, clean = np.zeros(trials), np.zeros(trials)
    for trial in range(trials):
        for rate in rates:
            counts = generator.poisson(rate)
            first = int(np.argmax(counts > 0))
            if counts[first] == 0 or first == 0 or first > scan.CODES - 3:
                raise ValueError("a drawn scan has no edge inside the threshold range")
            try:
                fitted[trial] += scan.edge_code(first, first + 3, list(counts[first:first + 3]), bits)
            except ValueError:
                fitted[trial] = np.nan
            clean[trial] += first
    return fitted, clean


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--trials", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    for folder in args.folders:
        params = model.check_params(json.loads((folder / "params.json").read_text()))
        result = json.loads((folder / "scan_result.json").read_text())
        taps = (result["tap1"], result["tap2"])
        expected = scan.model_codes(params, taps)
        fitted, clean = draws(miss_rates(params, taps, result["bits"]), result["bits"], args.trials, args.seed)
        print(f"{folder}: model eye {expected:.2f} codes")
        refused = int(np.isnan(fitted).sum())
        if refused == args.trials:
            sys.exit(f"{folder}: the fit refused every one of {args.trials} drawn scans")
        for name, heights in (("fitted edges", fitted[~np.isnan(fitted)]), ("last clean codes", clean)):
            error = heights - expected
            print(f"  {name}: mean error {error.mean():+.2f} steps, rms error {np.sqrt(np.mean(error ** 2)):.2f},"
                  f" spread {error.std():.2f}, beyond two steps in {np.mean(np.abs(error) > 2):.3f}"
                  f" of {error.size} scans")
        print(f"  fit refused the counts of {refused} of {args.trials} scans")


if __name__ == "__main__":
    main()
