import argparse
import os
import sys
from pathlib import Path

# process, resistor and capacitor corner, vdd, temperature
CORNERS = {
    "tt": ("tt", "typical", 1.8, 27),
    "ss": ("ss", "high", 1.71, 125),
    "ff": ("ff", "low", 1.89, -40),
    "ss_rlow": ("ss", "low", 1.71, 125),
    "ss_cold": ("ss", "high", 1.71, -40),
    "ff_hot": ("ff", "low", 1.71, 125),
    "ff_rhigh": ("ff", "high", 1.89, -40),
}


def header(corner, temp=None, vdd=None, seed=1):
    """Model sections of one corner, as signoff loads them, for decks run by hand."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    process, rescap, corner_vdd, corner_temp = CORNERS[corner]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A/libs.tech/combined"
    if not lib.is_dir():
        raise ValueError(f"no kit models at {lib}")
    parameters = "nom" if rescap == "typical" else rescap
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    sections = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters}.spice",
        f"continuous/parameters_cap_{parameters}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines += [f".include {lib / section}" for section in sections]
    lines += [f".option seed={seed}",
              f".temp {corner_temp if temp is None else temp}",
              f".param vdd={corner_vdd if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the model header of a corner")
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    try:
        sys.stdout.write(header(args.corner, args.temp, args.vdd))
    except ValueError as error:
        sys.exit(f"corner: {error}")


if __name__ == "__main__":
    main()
