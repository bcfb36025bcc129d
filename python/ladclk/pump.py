import argparse
import sys

import numpy as np

from ladclk.measure import MeasurementError, crossings, load_wrdata
from ladclk.trim_table import ICP_RANGE_UA

LEAD_S = 5e-9
# The pulse's current is read from 1 ns after UP or DN rises to 0.2 ns before the lagging edge.
# The switch-over of the source's node takes up to 0.7 ns at ss, because UPB falls slowly by design.
BODY_START_S = 1e-9
BODY_END_S = 0.2e-9
# an event's charge is integrated from 1 ns before its rise over 24.5 ns, inside its reference period
EVENT_BEFORE_S = 1e-9
EVENT_AFTER_S = 23.5e-9

LANES = [(direction, point) for direction in ("up", "dn") for point in ("low", "mid", "high")]


def icp_range(corner):
    if corner not in ICP_RANGE_UA:
        raise MeasurementError(f"no pump current range for corner '{corner}' (known: {', '.join(ICP_RANGE_UA)})")
    low, high = ICP_RANGE_UA[corner]
    if not 0 < low < high:
        raise MeasurementError(f"pump current range at {corner} is {low} to {high} uA")
    return low, high


def _integral(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def pulse(time, current, gate, static, lead=LEAD_S):
    """Current through the long switch pulse against the static current, and the charge of the
    leading event less that of the coincident event before it against static times lead.

    Returns (deviation_pct, charge_pct), the deviation being the signed largest one."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    gate = np.asarray(gate, dtype=float)
    static = float(static)
    if not np.isfinite(static) or abs(static) < 1e-9:
        raise MeasurementError(f"static current {static:.6g} A is not a pump current")

    # switch pulses
    level = (np.max(gate) + np.min(gate)) / 2
    rises = crossings(time, gate, level, "rise")
    falls = crossings(time, gate, level, "fall")
    falls = np.array([next((f for f in falls if f > r), np.nan) for r in rises])
    if rises.size < 2 or np.isnan(falls[-1]):
        raise MeasurementError(f"the gate needs a coincident pulse and a whole long one, got {rises.size} rises")
    widths = falls - rises
    long_pulse = int(np.argmax(widths))
    if long_pulse == 0 or widths[long_pulse] < lead:
        raise MeasurementError(f"no pulse of at least {lead * 1e9:.2f} ns after a coincident one (widths {widths * 1e9} ns)")

    # current through the pulse
    body = (time >= rises[long_pulse] + BODY_START_S) & (time <= rises[long_pulse] + lead - BODY_END_S)
    if np.count_nonzero(body) < 10:
        raise MeasurementError(f"{np.count_nonzero(body)} points in the pulse, the record is too coarse")
    relative = current[body] / static - 1
    deviation = float(relative[np.argmax(np.abs(relative))]) * 100

    # charge of the long pulse
    events = []
    for rise in (rises[long_pulse - 1], rises[long_pulse]):
        start, stop = rise - EVENT_BEFORE_S, rise + EVENT_AFTER_S
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the record {time[0]:.3g} to {time[-1]:.3g} s misses the event {start:.3g} to {stop:.3g} s")
        events.append(_integral(time, current, start, stop))
    charge = ((events[1] - events[0]) / (static * lead) - 1) * 100
    return deviation, charge


def pulse_figures(path):
    gates = {"up": "v(xul.up)", "dn": "v(xdl.dn)"}
    probes = {lane: f"switch_{lane[0]}_{lane[1]}" for lane in LANES}
    statics = {lane: f"static_{lane[0]}_{lane[1]}" for lane in LANES}
    data = load_wrdata(path, list(gates.values()) + list(probes.values()) + list(statics.values()))
    figures = {}
    for direction, point in LANES:
        static = data[statics[direction, point]][-1]
        deviation, charge = pulse(data["time"], data[probes[direction, point]], data[gates[direction]], static)
        figures[f"static_{direction}_{point}_ua"] = abs(static) * 1e6
        figures[f"pulse_{direction}_{point}_pct"] = deviation
        figures[f"charge_{direction}_{point}_pct"] = charge
    figures["pulse_worst_pct"] = max(abs(figures[f"pulse_{d}_{p}_pct"]) for d, p in LANES)
    figures["charge_worst_pct"] = max(abs(figures[f"charge_{d}_{p}_pct"]) for d, p in LANES)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump current range of a corner, or the figures of a pulse run")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("range", help="lowest and highest Icp in uA")
    command.add_argument("corner")
    command = commands.add_parser("pulse", help="figures from the wrdata of bench/ladclk_cp_pulse.sp")
    command.add_argument("path")
    args = parser.parse_args(argv)
    try:
        if args.command == "range":
            print("%g %g" % icp_range(args.corner))
        else:
            for name, value in pulse_figures(args.path).items():
                print(f"{name} = {value:.4g}")
    except MeasurementError as error:
        print(f"ladclk.pump: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
