"""Generates doc/plots/gainstage_ss.png from a gainstage run of signoff sim.

python doc/plots/plot_gainstage.py RUN_FOLDER [--config CONFIG]

RUN_FOLDER is the deck's own folder (spec/gainstage/CORNER under the --out folder), which holds the
two responses that the deck writes.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

REFERENCE_HZ = 1e8
RESPONSES = (("ac_varactors.txt", "with varactors", "tab:blue"),
             ("ac_bare.txt", "varactors cut to one fin", "tab:orange"))


def read_response(path):
    """Frequency and gain in dB from a two-column wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 3:
        raise ValueError(f"{path} holds {table.shape} numbers, not a frequency and a gain column")
    return table[:, 0], table[:, 1]


def corner(frequency, gain_db, reference=REFERENCE_HZ):
    """Last frequency at which the gain falls through 3 dB below its value at the reference, as the deck measures it."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.size < 3:
        raise ValueError("a response needs a gain at each of three or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise ValueError("a response holds a number that is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("the frequencies of a response must increase")
    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError(f"the response does not reach {reference:g} Hz")

    edge = np.interp(reference, frequency, gain_db) - 3
    falls = np.flatnonzero((gain_db[:-1] >= edge) & (gain_db[1:] < edge))
    if falls.size == 0:
        raise ValueError("the gain never falls 3 dB below its low-frequency value")
    index = falls[-1]
    share = (gain_db[index] - edge) / (gain_db[index] - gain_db[index + 1])
    return float(frequency[index] + share * (frequency[index + 1] - frequency[index])), float(edge)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--config", default="signoff/kalvex.toml")
    args = parser.parse_args()
    try:
        responses = [(label, colour, *read_response(args.run / name)) for name, label, colour in RESPONSES]
        corners = [corner(frequency, gain) for _, _, frequency, gain in responses]
    except (OSError, ValueError) as error:
        sys.exit(f"{args.run}: {error}")
    name = args.run.resolve().name

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    inset = axes.inset_axes([0.08, 0.1, 0.4, 0.45])
    for (label, colour, frequency, gain), (high, edge), style in zip(responses, corners, ("-", "--")):
        shown = frequency >= REFERENCE_HZ
        axes.semilogx(frequency[shown], gain[shown], color=colour, linestyle=style, linewidth=1.2,
                      label=f"{label}, -3 dB at {high / 1e9:.2f} GHz")
        axes.plot(high, edge, marker="o", color=colour, markersize=4)
        inset.plot(frequency[shown] / 1e9, gain[shown], color=colour, linestyle=style, linewidth=1.2)
        inset.plot(high / 1e9, edge, marker="o", color=colour, markersize=4)
        inset.axvline(high / 1e9, color=colour, linestyle=":", linewidth=0.8)

    # corners enlarged, so a small widening still shows
    low, high = min(point for point, _ in corners), max(point for point, _ in corners)
    inset.set_xlim(low / 1.1e9, high * 1.1 / 1e9)
    inset.set_ylim(corners[0][1] - 1, corners[0][1] + 1)
    inset.set_xlabel("GHz", fontsize=6, labelpad=1)
    inset.tick_params(labelsize=6)
    inset.grid(True, which="both", alpha=0.3)
    widening = 100 * (corners[0][0] / corners[1][0] - 1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain at the stage pins (dB)")
    axes.set_title(f"gain stage at {name}, loaded by both DFE halves: varactors widen the bandwidth by "
                   f"{widening:.2f}%\nrun: signoff sim {args.config} gainstage --corner {name}, schematic",
                   fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / f"gainstage_{name}.png", dpi=80)


if __name__ == "__main__":
    main()
