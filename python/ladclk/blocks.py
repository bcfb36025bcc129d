import os
from pathlib import Path

from ladclk.corner import header as corner_header
from ladclk.netlist import NetlistError, require_extracted
from ladclk.spicerun import LoopError

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ("pfd", "cp", "lpf", "vco", "div", "buf")


def kit_cells():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise LoopError(f"no kit cell netlist at {path}")
    return path


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def hand_blocks(blocks):
    """The project's blocks for a run by hand, and whether the VCO among them is drawn.

    LADCLK_VCO names an extraction of ladclk_vco to take in place of its schematic.
    """
    paths = [ROOT / "spice" / f"ladclk_{block}.spice" for block in blocks]
    drawn = os.environ.get("LADCLK_VCO")
    if not drawn:
        return paths, False
    path = Path(drawn)
    if not path.is_file():
        raise LoopError(f"missing input {path}")
    try:
        require_extracted(path.read_text())
    except NetlistError as error:
        raise LoopError(f"LADCLK_VCO: {error}") from None
    return [path if block == "vco" else other for block, other in zip(blocks, paths)], True


def view_name(setup):
    """How a plot names the view of the VCO that made it."""
    return "extracted VCO" if getattr(setup, "extracted", False) else "schematic"


class Setup:
    """Where a run's models and blocks come from, and where it works."""

    def __init__(self, folder=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.blocks = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.extracted = True
        else:
            self.corner = os.environ.get("LADCLK_CORNER", "tt")
            self.folder = Path(folder).resolve() if folder else ROOT / "build/loop" / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            text = corner_header(self.corner)
            self.header = self.folder / "header.spice"
            self.header.write_text(text)
            self.vdd = float(text.rsplit("vdd=", 1)[1])
            self.blocks, self.extracted = hand_blocks(BLOCKS)
        for path in [self.header, *self.blocks]:
            if not path.is_file():
                raise LoopError(f"missing input {path}")

        # a signoff run must simulate the drawn VCO, never its schematic
        if os.environ.get("SIGNOFF_HEADER"):
            try:
                require_extracted(self.blocks[0].read_text())
            except NetlistError as error:
                raise LoopError(str(error)) from None
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")

    def preamble(self, title):
        lines = [title, f".include {self.header}", f".include {kit_cells()}"]
        lines += [f".include {path}" for path in self.blocks]
        lines += [f".include {ROOT / 'spice/ladclk_core.spice'}"]

        # operating points go straight to gmin stepping, because on the VCO's extraction at ss
        # and ff the first plain Newton pass overflows the 10 MOhm resistors' voltage coefficient
        return lines + [".option method=trap noopiter"]


def controls(vdd, band, icp, ndiv, park=0, enable=1):
    """Kit tie cells for every static control bit of the core."""
    lines = [f"vdig vdig 0 {vdd}"]
    for index, (name, value) in enumerate(
            [("en", enable), ("park", park)]
            + [(f"band{k}", b) for k, b in enumerate(bits(band, 3))]
            + [(f"icp{k}", b) for k, b in enumerate(bits(icp, 5))]
            + [(f"ndiv{k}", b) for k, b in enumerate(bits(ndiv, 5))]):
        high, low = (name, f"{name}_unused") if value else (f"{name}_unused", name)
        lines.append(f"xtie{index} 0 0 vdig vdig {high} {low} sky130_fd_sc_hd__conb_1")
    return lines


def core_instance():
    return ("xcore vdda 0 ckref en park band0 band1 band2 icp0 icp1 icp2 icp3 icp4 "
            "ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckout ckfb vctrl ladclk_core")


def loads():
    # serializer input, and the control logic's clock input on CKFB
    return ["cload ckout 0 100f",
            "xfbload ckfb 0 0 vdig vdig ckfb_logic sky130_fd_sc_hd__inv_2"]
