import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("doc_loop", Path(__file__).parent.parent / "benches" / "blocks" / "doc_loop.py")
doc_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doc_loop)

NETLIST = """.subckt doc senp senn outp outn nb vdd vss
N1 an xp ta vss nmos_lvt l=20n nfin=40
+ m=1
N2 ap xn ta vss nmos_lvt l=20n nfin=40
+ m=1
C1 bn xp '10p * cscale' m=1
.ends
"""


def test_opens_the_loop_at_the_input_gates():
    text = doc_loop.opened(NETLIST)
    assert ".subckt doc_open senp senn outp outn nb vdd vss gp gn" in text
    assert "N1 an gp ta " in text and "N2 ap gn ta " in text
    assert "C1 bn xp " in text
    assert text.index("Nloadp xp xp xp") < text.index(".ends")


def test_fails_on_a_cell_without_the_input_pair():
    with pytest.raises(ValueError):
        doc_loop.opened(NETLIST.replace("N1 an xp", "N1 an senp"))
