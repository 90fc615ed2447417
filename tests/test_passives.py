import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import passives  # noqa: E402
from common import BenchError  # noqa: E402

CELL = """* a cell
.subckt one a b vdd vss
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ a kit capacitor
Cw_a a vss 2f $ 20 um route
Cbad a b 150f $ a plain capacitor
Rbad a
+ b 1k
* Ccomment a b 1f
.ends one
.subckt two x y
Vsrc x y 0 ; a source inside a cell
E1 x 0 y 0 1
.ends two
Rtop a b 1k
"""


def test_plain_elements_known_answer():
    found = passives.plain_elements(CELL)
    assert [(cell, line.split()[0]) for cell, line in found] == [
        ("one", "Cbad"), ("one", "Rbad"), ("two", "Vsrc"), ("two", "E1")]
    # the continuation line is joined, and lines outside a subcircuit are not counted
    assert found[1][1] == "Rbad a b 1k"


def test_wire_estimates_and_kit_devices_pass():
    text = ".subckt ok a b\nCw_a a 0 1f\nCW_B b 0 2f\nXr a b 0 sky130_fd_pr__res_high_po_0p35 l=1\n.ends ok\n"
    assert passives.plain_elements(text) == []


@pytest.mark.parametrize("text", [
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
    ".subckt a x\nR1 x 0 1k\n",
    ".ends a\n",
    "+ x y\n.subckt a x\n.ends a\n",
])
def test_garbled_cells_fail(text):
    with pytest.raises(BenchError):
        passives.plain_elements(text)


def test_cells_hold_no_plain_passives():
    for path in sorted((ROOT / "cells").glob("*.spice")):
        assert passives.plain_elements(path.read_text(), path.name) == [], path.name
