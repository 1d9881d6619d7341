"""Generates doc/plots/lane_eye_CORNER.png (lane_eye_CORNER_wirescale2.png at doubled wire loads) from a lane run:
python doc/plots/plot_eye.py RUN_FOLDER"""
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kalvex.wireload import deck_wirescale  # noqa: E402

UI = 80e-12


def run_wirescale(folder):
    """Wire-load scale of the lane deck in a run folder, which every deck of the run must share."""
    scales = set(deck_wirescale(folder).values())
    if len(scales) != 1:
        raise SystemExit(f"decks under {folder} give wirescale {sorted(scales) or 'nowhere'}")
    return scales.pop()


def name(folder):
    folder = folder.resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def main():
    source = Path(sys.argv[1])
    folder = source.parent if source.name == "eye.npz" else source
    data = np.load(folder / "eye.npz")
    corner = str(data["corner"])
    wirescale = run_wirescale(folder)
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
    axes.set_title(f"transistor lane at {corner}, wirescale {wirescale:g}: {int(data['errors'])} errors in "
                   f"{int(data['bits'])} bits, inner eye {float(data['eye_mv']):.0f} mV\nrun {name(folder)}",
                   fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    suffix = "" if wirescale == 1.0 else f"_wirescale{wirescale:g}"

    # a 64-colour palette keeps the file to a third of its size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(
        Path(__file__).parent / f"lane_eye_{corner}{suffix}.png", optimize=True)


if __name__ == "__main__":
    main()
