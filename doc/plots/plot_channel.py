"""Generates doc/plots/channel_loss.png from the channel model: python doc/plots/plot_channel.py"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import channel  # noqa: E402


def main():
    design = channel.design_channel()
    frequency = np.linspace(10e6, 20e9, 400)
    loss = channel.loss_db(design, frequency)
    nyquist = channel.loss_db(design)[0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, -loss, color="tab:blue")
    axes.plot([6.25], [-nyquist], "o", color="tab:red")
    axes.annotate(f"{nyquist:.2f} dB loss at 6.25 GHz", (6.25, -nyquist), textcoords="offset points",
                  xytext=(10, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    output = Path(__file__).with_name("channel_loss.png")
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
