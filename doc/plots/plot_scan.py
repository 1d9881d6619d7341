"""Generates doc/plots/scan_ss.png from a scan run of signoff sim.

python doc/plots/plot_scan.py RUN_FOLDER [--config CONFIG]

RUN_FOLDER is the scan bench's own folder (spec/scan/CORNER under the --out folder), which holds
params.json and scan_result.json.
"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kalvex import model  # noqa: E402

spec = importlib.util.spec_from_file_location("scan", ROOT / "benches" / "scan.py")
scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scan)

SIGNS = ((1, "pos"), (-1, "neg"))
FLOOR = 1e-9


def scan_rates(result):
    """Codes, misses, bits and miss rate at every code that the scan visited, for each sign."""
    found = {}
    for sign, name in SIGNS:
        stop = result.get(f"stop_{name}")
        misses = result.get(f"misses_by_code_{name}")
        bits = result.get(f"bits_by_code_{name}")
        if not isinstance(stop, int) or stop < 1:
            raise ValueError(f"the scan result lacks stop_{name}")
        for key, values in ((f"misses_by_code_{name}", misses), (f"bits_by_code_{name}", bits)):
            if (not isinstance(values, list) or len(values) != stop
                    or not all(isinstance(value, int) and value >= 0 for value in values)):
                raise ValueError(f"the scan result lacks {key} for the {stop} codes scanned")
        if min(bits) == 0:
            raise ValueError(f"a code of sign {name} was scanned over no bits")
        misses, bits = np.array(misses), np.array(bits)
        found[name] = {"codes": sign * np.arange(1, stop + 1), "misses": misses, "bits": bits,
                       "rate": misses / bits}
    return found


def pooled_errors(params, taps, codes):
    """The model's error probability at each signed threshold code, both halves pooled."""
    budget = scan.trained(params, taps)
    even, odd = budget.half_errors(params["phase"], np.asarray(codes, dtype=float) * params["threshold_lsb"])
    return (even + odd) / 2


def eye_edges(thresholds, errors, probability):
    """Lower and upper thresholds at which the error probability rises through the probability, about the best one."""
    edges = model.eye_edges(thresholds, errors, probability)
    if edges is None:
        raise ValueError(f"the eye is closed at {probability:g}")
    return edges


def model_edges(params, taps, probability=scan.PROBABILITY):
    """Edges of the model's eye in threshold codes, the worse half at each threshold, as the bench takes its height."""
    budget = scan.trained(params, taps)
    thresholds = budget.thresholds()
    lower, upper = eye_edges(thresholds, budget.errors(params["phase"], thresholds), probability)
    return lower / params["threshold_lsb"], upper / params["threshold_lsb"]


def fitted_edges(result):
    """The scan's edges in signed threshold codes, negative sign first, as the bench fits them."""
    scan.scanned_codes(result)
    upper = scan.edge_code(result["clean_pos"], result["stop_pos"], result["misses_pos"], result["bits"])
    lower = scan.edge_code(result["clean_neg"], result["stop_neg"], result["misses_neg"], result["bits"])
    return -lower, upper


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--config", default="signoff/kalvex.toml")
    args = parser.parse_args()
    try:
        params = model.check_params(json.loads((args.run / "params.json").read_text()))
        result = json.loads((args.run / "scan_result.json").read_text())
        rates = scan_rates(result)
        fitted = fitted_edges(result)
        taps = (result["tap1"], result["tap2"])
        edges = model_edges(params, taps)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{args.run}: {error!r}")
    corner = params.get("corner", args.run.name)

    reach = max(result["stop_pos"], result["stop_neg"]) + 4
    codes = np.linspace(-reach, reach, 8 * reach + 1)
    curve = pooled_errors(params, taps, codes)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(codes, np.maximum(curve, FLOOR), color="black", linewidth=1.0,
                  label="model, both halves pooled")
    for (sign, name), colour in zip(SIGNS, ("tab:blue", "tab:orange")):
        step = rates[name]
        hit = step["misses"] > 0
        axes.semilogy(step["codes"][hit], step["rate"][hit], "o", color=colour, markersize=4,
                      label=f"scan, {'positive' if sign > 0 else 'negative'} threshold")
        # a code without a miss is drawn at one miss in its bits, as an upper bound
        axes.semilogy(step["codes"][~hit], 1 / step["bits"][~hit], "v", color=colour, markersize=3,
                      markerfacecolor="none", alpha=0.6,
                      label="no miss in a step, at one miss" if sign > 0 else None)
    axes.axhline(scan.PROBABILITY, color="grey", linestyle=":", linewidth=0.8)
    for index, edge in enumerate(edges):
        axes.axvline(edge, color="black", linestyle="--", linewidth=0.8,
                     label=None if index else f"model eye at 1e-5, {edges[1] - edges[0]:.2f} codes")
    for index, edge in enumerate(fitted):
        axes.axvline(edge, color="tab:red", linestyle="-.", linewidth=0.8,
                     label=None if index else f"fitted scan edges, {fitted[1] - fitted[0]:.2f} codes")
    axes.set_xlim(-reach, reach)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel(f"error threshold (codes of {params['threshold_lsb'] * 1e3:.3f} mV)")
    axes.set_ylabel("misses per bit")
    axes.set_title(f"margin scan at {corner} against the model, CTLE code {params['ctle']}, taps {taps[0]} and "
                   f"{taps[1]}, {result['bits']} bits a step\nrun: signoff sim {args.config} scan --corner {corner}",
                   fontsize=8)
    axes.legend(fontsize=7, loc="lower center", framealpha=0.9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"scan_{corner}.png", dpi=80)


if __name__ == "__main__":
    main()
