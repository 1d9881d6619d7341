"""Generates doc/plots/bathtub_ss.png from a budget run: python doc/plots/plot_bathtub.py RUN_FOLDER/bathtub.npz"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    source = Path(sys.argv[1])
    data = np.load(source)
    corner = str(data["corner"])
    ui = float(data["ui"])
    phases = (data["phases"] - float(data["phase"])) / ui
    errors = np.maximum(data["bathtub"], 1e-30)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(phases, errors, color="tab:blue", linewidth=1.2)
    for probability, style in ((1e-5, ":"), (1e-12, "--")):
        axes.axhline(probability, color="black", linestyle=style, linewidth=0.8, label=f"{probability:.0e}")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase from the model's best phase (UI)")
    axes.set_ylabel("bit error rate, threshold at zero")
    axes.set_title(f"model bathtub at {corner}, CTLE code {int(data['ctle'])}: timing margin "
                   f"{float(data['timing_margin']):.2f} UI at 1e-12\nrun {data['run']}", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"bathtub_{corner}.png", dpi=80)


if __name__ == "__main__":
    main()
