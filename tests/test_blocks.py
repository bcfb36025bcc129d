import pytest

from ladclk import blocks
from ladclk.spicerun import LoopError


# the drawn VCO in a signoff run

def signoff_setup(monkeypatch, tmp_path, netlist_text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    (tmp_path / "header.spice").write_text("* corner\n")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))


def test_signoff_run_refuses_the_vco_schematic(monkeypatch, tmp_path):
    root = blocks.ROOT
    text = "".join((root / f"spice/ladclk_{block}.spice").read_text() for block in blocks.BLOCKS)
    signoff_setup(monkeypatch, tmp_path, text)
    with pytest.raises(LoopError, match="is the schematic, not its extraction"):
        blocks.Setup()


def test_signoff_run_takes_the_extracted_vco(monkeypatch, tmp_path):
    root = blocks.ROOT
    text = (root / "tests/cases/netlist/extracted_vco.spice").read_text()
    text += "".join((root / f"spice/ladclk_{block}.spice").read_text() for block in blocks.BLOCKS if block != "vco")
    signoff_setup(monkeypatch, tmp_path, text)
    assert blocks.Setup().extracted


def test_hand_run_takes_the_schematics_by_default(monkeypatch):
    monkeypatch.delenv("LADCLK_VCO", raising=False)
    paths, drawn = blocks.hand_blocks(("cp", "vco"))
    assert [path.name for path in paths] == ["ladclk_cp.spice", "ladclk_vco.spice"] and not drawn


def test_hand_run_takes_a_named_extraction(monkeypatch):
    extraction = blocks.ROOT / "tests/cases/netlist/extracted_vco.spice"
    monkeypatch.setenv("LADCLK_VCO", str(extraction))
    paths, drawn = blocks.hand_blocks(("cp", "vco", "div"))
    assert paths[1] == extraction and paths[0].name == "ladclk_cp.spice" and drawn


@pytest.mark.parametrize("named, message", [("spice/ladclk_vco.spice", "is the schematic"),
                                            ("build/none.spice", "missing input")])
def test_hand_run_refuses_a_vco_that_is_not_drawn(monkeypatch, named, message):
    monkeypatch.setenv("LADCLK_VCO", str(blocks.ROOT / named))
    with pytest.raises(LoopError, match=message):
        blocks.hand_blocks(("vco",))
