import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import corners, ngspice  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "doc.spice"

# The Miller capacitors close a loop round the amplifier. It is opened at the first stage's
# gates, which are driven from outside, while xp and xn keep a gate load of the same size.
BENCH = """
vdd vdd 0 {vdd}
ibias vdd nb {20u/rscale}
nbias nb nb 0 0 nmos_lvt l=20n nfin=4
vsensecm sennc 0 {vdd-0.165}
vgp gp sennc dc 0 ac 0.5
vgn gn sennc dc 0 ac -0.5
rlp vdd loadp '190*rscale'
rln vdd loadn '190*rscale'
vmp loadp outp 0
vmn loadn outn 0
x1 sennc sennc outp outn nb vdd 0 gp gn doc_open

.control
ac dec 50 1 1e10
let loop = -(v(x1.xp)-v(x1.xn))/(v(gp)-v(gn))
let loop_db = db(loop)
let loop_phase = 180*ph(loop)/pi
meas ac midband_db find loop_db at=1e5
meas ac unity_hz when loop_db=0 fall=last
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin_deg = 180 + unity_phase
print midband_db unity_hz phase_margin_deg
.endc
.end
"""


def opened(netlist):
    """The doc subcircuit with its amplifier's input gates brought out as gp and gn."""
    text = netlist.replace(".subckt doc senp senn outp outn nb vdd vss",
                           ".subckt doc_open senp senn outp outn nb vdd vss gp gn")
    text, first = re.subn(r"^N1 an xp ta ", "N1 an gp ta ", text, flags=re.MULTILINE)
    text, second = re.subn(r"^N2 ap xn ta ", "N2 ap gn ta ", text, flags=re.MULTILINE)
    if first != 1 or second != 1 or ".subckt doc_open" not in text:
        raise ValueError(f"{NETLIST} does not hold the input pair N1 and N2 on xp and xn")
    load = "Nloadp xp xp xp vss nmos_lvt l=20n nfin=40\nNloadn xn xn xn vss nmos_lvt l=20n nfin=40\n"
    return text.replace(".ends", load + ".ends", 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    deck = "offset loop integrator, opened at the amplifier's gates\n"
    deck += corners.header(args.corner) + opened(NETLIST.read_text()) + BENCH
    folder = ROOT / "build" / "hand" / "doc_loop" / args.corner
    try:
        log = ngspice.run(deck, folder)
    except ngspice.SimulationError as error:
        sys.exit(str(error))
    print("\n".join(line for line in log.splitlines() if re.match(r"^\w+ = ", line)))


if __name__ == "__main__":
    main()
