from pathlib import Path

import pytest

from ladclk.netlist import NetlistError, require_extracted, schematic_names, subcircuit

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests/cases/netlist/extracted_vco.spice"


def test_an_extraction_is_taken():
    assert require_extracted(EXTRACTED.read_text()) == 24


def test_the_schematic_is_refused():
    with pytest.raises(NetlistError, match="schematic"):
        require_extracted((ROOT / "spice/ladclk_vco.spice").read_text())


@pytest.mark.parametrize("change, message", [
    (("X1 rn2", "XR1P rn2"), "named devices such as XR1P"),
    (("C3 ", "cw_rn4 "), "wire load cw_rn4"),
    ((".subckt ladclk_vco", ".subckt ladclk_ring"), "0 subcircuits named ladclk_vco"),
    ((".ends", ""), "no .ends"),
])
def test_a_changed_extraction_is_refused(change, message):
    with pytest.raises(NetlistError, match=message):
        require_extracted(EXTRACTED.read_text().replace(*change))


def test_too_little_wiring_is_refused():
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C1"))
    with pytest.raises(NetlistError, match="fewer than"):
        require_extracted(text)


def test_subcircuit_joins_continuations():
    ports, body = subcircuit(".subckt a x y\nR1 x\n+ y 1k\n.ends\n", "a")
    assert ports == ["x", "y"] and body == ["R1 x y 1k"]


SCHEMATIC = """.subckt ladclk_vco VDD VSS A B
XTA SA NT VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=8 nf=2
XTB SB NT VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=8 nf=2
XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=8
cw_sa SA VSS 3f
.ends
"""

DRAWN = """.subckt ladclk_vco VDD VSS A B
X0 VSS nt sa VSS sky130_fd_pr__nfet_01v8 w=34 l=8
X1 sa nt VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=8
X2 sb nt VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=8
X3 b a VSS sky130_fd_pr__res_high_po w=1 l=8
C0 sa VSS 2f
.ends
"""


def test_fingers_take_their_schematic_name():
    assert schematic_names(DRAWN, SCHEMATIC) == {"x0": "xta", "x1": "xta", "x2": "xtb"}


def test_a_device_with_other_length_has_no_counterpart():
    with pytest.raises(NetlistError, match="X2 has no counterpart"):
        schematic_names(DRAWN.replace("X2 sb nt VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=8",
                                      "X2 sb nt VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=4"), SCHEMATIC)


def test_a_device_on_another_net_has_no_counterpart():
    with pytest.raises(NetlistError, match="X1 has no counterpart"):
        schematic_names(DRAWN.replace("X1 sa nt", "X1 sa sb"), SCHEMATIC)
