"""Run a design deck by hand at one corner, outside signoff."""
import argparse
import sys
from pathlib import Path

from kalvex import corners, ngspice

ROOT = corners.ROOT


def library(wirescale=1.0, corner="tt"):
    """Header and every netlist of the project, as signoff would give a bench."""
    text = corners.header(corner, wirescale)
    for path in sorted((ROOT / "build" / "xschem").glob("*.spice")):
        text += f".include {path}\n"
    kit = ROOT / "build" / "kit" / "stdcells.sp"
    if kit.exists():
        text += f".include {kit}\n"
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float, default=1.0)
    args = parser.parse_args()
    deck = Path(args.deck).read_text().splitlines(keepends=True)
    body = deck[0] + library(args.wirescale, args.corner) + "".join(deck[1:])
    folder = ROOT / "build" / "hand" / Path(args.deck).stem / args.corner
    try:
        log = ngspice.run(body, folder)
    except ngspice.SimulationError as error:
        print(error)
        sys.exit(1)
    print(log)


if __name__ == "__main__":
    main()
