import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import corners, ngspice  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"

DECK = """channel differential insertion loss
.include {header}
.include {netlist}
.include {channel}
.param wirescale=1

* differential drive and far-end load, 50 ohm per side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp txp 50
rsn sn txn 50
xchannel txp txn rxp rxn channel
rlp rxp 0 50
rln rxn 0 50

.control
ac lin 1 6.25g 6.25g
let sdd21 = mag(2 * (v(rxp) - v(rxn)))
echo "sdd21_magnitude: $&sdd21"
.endc
.end
"""


def inputs(folder):
    """Header and netlist from signoff, or the hand-run equivalents."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    lines = [line for line in corners.header(corner).splitlines() if "wirescale" not in line]
    header = folder / "header.sp"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "netlist.sp"
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    netlist.write_text("".join(f".include {path}\n" for path in cells))
    return header, netlist


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="channel_"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = inputs(folder)
    for path in (header, netlist, CHANNEL):
        if not path.is_file():
            sys.exit(f"missing input {path}")

    deck = DECK.format(header=header.resolve(), netlist=netlist.resolve(), channel=CHANNEL)
    try:
        log = ngspice.run(deck, folder)
    except ngspice.SimulationError as error:
        sys.exit(str(error))

    match = re.search(r"^sdd21_magnitude: ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        sys.exit(f"no sdd21 in the ngspice log, see {folder / 'run.log'}")
    magnitude = float(match.group(1))
    if not 0 < magnitude <= 1:
        sys.exit(f"sdd21 magnitude {magnitude} is not a passive channel's")
    print(f"loss_db = {-20 * math.log10(magnitude):.3f}")


if __name__ == "__main__":
    main()
