import re


class NetlistError(ValueError):
    pass


# the least wiring capacitance that marks an extraction: the ring nodes alone carry five
EXTRACTED_MIN_CAPACITORS = 20


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} subcircuits named {name}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[0].lower() == ".ends":
            return lines[start].split()[2:], lines[start + 1:end]
        if lines[end].split()[0].lower() == ".subckt":
            break
    raise NetlistError(f"subcircuit {name} has no .ends")


def require_extracted(text, name="ladclk_vco"):
    """Fails unless the subcircuit is a layout extraction rather than the schematic.

    The extraction names its devices by number (X0, X1, ...) and carries wiring capacitance
    of its own. The schematic names its devices and its estimated wire loads (cw_*).
    """
    _, body = subcircuit(text, name)
    names = [line.split()[0] for line in body]
    named = [element for element in names if element[0] in "xXmM" and not re.fullmatch(r"[xXmM]\d+", element)]
    if named:
        raise NetlistError(f"{name} is the schematic, not its extraction: it holds named devices such as {named[0]}")
    estimated = [element for element in names if element.lower().startswith("cw_")]
    if estimated:
        raise NetlistError(f"{name} holds the schematic's wire load {estimated[0]}, so it is not the extraction")
    capacitors = sum(1 for element in names if element[0] in "cC")
    if capacitors < EXTRACTED_MIN_CAPACITORS:
        raise NetlistError(f"{name} holds {capacitors} capacitors, fewer than an extraction's "
                           f"{EXTRACTED_MIN_CAPACITORS}, so it is not the extraction")
    return capacitors


def _mos_key(fields):
    """Model, gate, bulk, length and the unordered drain-source pair of a MOS line, or None."""
    nodes = [field.lower() for field in fields[1:] if "=" not in field]
    if len(nodes) != 5 or "fet" not in nodes[-1]:
        return None
    parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    drain, gate, source, bulk, model = nodes
    try:
        length = round(float(parameters.get("l", "nan")), 3)
    except ValueError:
        raise NetlistError(f"device {fields[0]} has length '{parameters.get('l')}'") from None
    return (model, gate, bulk, length, frozenset((drain, source)))


def schematic_names(extracted, schematic, name="ladclk_vco"):
    """Schematic instance of each extracted transistor, found by its model, nets and length.

    Magic names devices by number and draws each finger apart, so several extracted devices
    can stand for one schematic instance. Instances that share every net and the length are
    joined by a slash. Resistors are cut into pieces on nets of their own, so they keep their
    extracted names. A transistor with no counterpart raises.
    """
    _, drawn = subcircuit(extracted, name)
    _, written = subcircuit(schematic, name)
    counterparts = {}
    for line in written:
        key = _mos_key(line.split())
        if key is not None:
            counterparts.setdefault(key, []).append(line.split()[0].lower())
    names = {}
    for line in drawn:
        fields = line.split()
        key = _mos_key(fields)
        if key is None:
            continue
        if key not in counterparts:
            raise NetlistError(f"extracted device {fields[0]} has no counterpart in the schematic of {name}")
        names[fields[0].lower()] = "/".join(counterparts[key])
    return names
