"""Generates doc/plots/lane_eye_tt.png from a lane run: python doc/plots/plot_eye.py RUN_FOLDER/eye.npz"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 80e-12


def main():
    source = Path(sys.argv[1])
    data = np.load(source)
    corner = str(data["corner"])
    start, stop = data["window"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    span = np.linspace(-UI, UI, 161)

    # overlay each compared bit, centred on its own sampling instant
    for index in range(start, stop):
        instant = data["instants"][index]
        wave = data[str(data["halves"][index])]
        trace = np.interp(instant + span, data["time"], wave)
        colour = "tab:blue" if data["sent"][index] == 1 else "tab:orange"
        axes.plot(span * 1e12, trace * 1e3, color=colour, linewidth=0.4, alpha=0.5)

    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the sampling clock edge (ps)")
    axes.set_ylabel("summer output (mV, differential)")
    axes.set_title(f"transistor lane at {corner}: {int(data['errors'])} errors in {int(data['bits'])} bits, "
                   f"inner eye {float(data['eye_mv']):.0f} mV", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"lane_eye_{corner}.png", dpi=80)


if __name__ == "__main__":
    main()
