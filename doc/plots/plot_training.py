"""Generates doc/plots/training_ss.png from the parameters of kalvex.blocks.simulate("ss", ...), run by hand.

python doc/plots/plot_training.py PARAMS_JSON RUN_FOLDER
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kalvex import training  # noqa: E402

WORD_NS = 1.28


def main():
    params = json.loads(Path(sys.argv[1]).read_text())
    result = training.train(params, Path(sys.argv[2]))
    corner = params.get("corner", "unknown corner")
    pre = params["pre"]
    steps = {"tap1": params["tap_lsb"][0], "tap2": params["tap_lsb"][1], "level": params["threshold_lsb"]}
    offsets = {"tap1": 1, "tap2": 2, "level": 0}

    # cursors of each half in codes, the odd half only where the parameters give it apart
    halves = {"even": params["cursors"][str(params["ctle"])]}
    if "cursors_odd" in params:
        halves["odd"] = params["cursors_odd"][str(params["ctle"])]
    exact = {key: {half: h[pre + offsets[key]] / steps[key] for half, h in halves.items()} for key in steps}

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    time = [point["word"] * WORD_NS / 1e3 for point in result["trace"]]
    for key, label, colour in (("tap1", "tap 1", "tab:blue"), ("tap2", "tap 2", "tab:orange"),
                               ("level", "data level", "tab:green")):
        cursors = ", ".join(f"{value:.1f} {half}" for half, value in exact[key].items())
        axes.step(time, [point[key] for point in result["trace"]], where="post", color=colour, linewidth=1.2,
                  label=f"{label} {result[key]}, cursor {cursors}")
        for value, style in zip(exact[key].values(), (":", "-.")):
            if 0 <= value <= 63:
                axes.axhline(value, color=colour, linestyle=style, linewidth=0.8)
    axes.axhline(63, color="black", linestyle="--", linewidth=0.8, label="full scale")
    axes.set_ylim(-2, 66)
    axes.set_xlabel("time since adaptation started (µs of word clock)")
    axes.set_ylabel("code")
    full = " at full scale" if result["status"] & training.LEVEL_FULL_SCALE else ""
    axes.set_title(f"sign-sign LMS at {corner}, CTLE code {result['ctle']}, STATUS {result['status']:#x}{full}\n"
                   f"kalvex.training.train on the block parameters of a budget run at {corner}", fontsize=8)
    axes.legend(fontsize=7, loc="lower right", framealpha=0.9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"training_{corner}.png", dpi=80)


if __name__ == "__main__":
    main()
