import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ladclk import fit as fitting
from ladclk import held, measure, pll
from ladclk.spicerun import LoopError

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m ladclk.trim"
SVH = ROOT / "rtl/ladclk_trim.svh"
TABLE = ROOT / "python/ladclk/trim_table.py"
CTRL = ROOT / "rtl/ladclk_ctrl.sv"
FOLDER = ROOT / "build/model/trim"
CORNERS = ("tt", "ss", "ff")
NDIVS = range(12, 19)
BANDS = range(8)
CODES = range(32)

# aim at every corner, N and band that holds N x fref
BANDWIDTH_AIM = (1.2e6, 3.4e6)
MARGIN_AIM = 54.0
CROSSOVER_AIM = 0.75e6

# the rows' own bounds, over which an entry with held cases takes the code with most room
BANDWIDTH_LIMIT = (1.0e6, 4.0e6)
MARGIN_LIMIT = 50.0

# common crossover targets tried, in steps of 1%
TARGETS = np.geomspace(0.5e6, 3.0e6, 181)

# search count at the target frequency
TARGET_COUNT = 32


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    crossover: float
    bandwidth: float
    margin: float


@dataclass(frozen=True)
class Entry:
    """One (N, band) entry: its code, the corners that hold N x fref in that band, for an entry held
    at no corner the corner whose curve it was taken from, and the held cases that sized it."""

    code: int
    held: tuple
    source: str = ""
    over: tuple = ()


@dataclass(frozen=True)
class HeldCase:
    """A band that the search takes for N at one temperature, with the loop at the fit's supply and
    temperature and the ring's gain there, read at the locked VCTRL."""

    name: str
    fit: object
    kvco: float


def band_gain(fit, band, frequency):
    """Kvco at the frequency and whether the band holds it; outside the band the relative
    gain at its nearer end is carried to the frequency."""
    curve = fit.curve(band)
    if curve.holds(frequency):
        return curve.kvco(frequency), True
    return curve.relative_gain(frequency) * frequency, False


def nearest_code(crossovers, target):
    """Index of the crossover nearest the target on a log scale, ties to the lower code."""
    if not crossovers:
        raise TrimError("no crossovers to choose from")
    if not (target > 0 and math.isfinite(target)):
        raise TrimError(f"target must be a positive frequency, got {target}")
    distance = [abs(math.log(value / target)) if value > 0 else math.inf for value in crossovers]
    if min(distance) == math.inf:
        raise TrimError("no crossover is a positive frequency")
    return distance.index(min(distance))


def centred_code(curves, target):
    """Code whose crossovers over the corners are centred on the target on a log scale.

    curves holds one list of crossovers a corner, indexed by code. The centre of a code is the
    geometric mean of its lowest and highest crossover, so that the entry's spread sits evenly
    about the target. Ties go to the lower code."""
    curves = [list(curve) for curve in curves]
    if not curves or not curves[0]:
        raise TrimError("no crossovers to centre")
    if any(len(curve) != len(curves[0]) for curve in curves):
        raise TrimError("the corners' crossovers cover different codes")
    centres = []
    for values in zip(*curves):
        if not all(value > 0 and math.isfinite(value) for value in values):
            centres.append(0.0)
            continue
        centres.append(math.sqrt(min(values) * max(values)))
    return nearest_code(centres, target)


def loop_at(fit, ndiv, band, code):
    kvco, _ = band_gain(fit, band, ndiv * fit.fref)
    return pll.Loop(icp=fit.pump_current(code, band), r=fit.r, c1=fit.c1, c2=fit.c2,
                    kvco=kvco, n=ndiv, fref=fit.fref)


def sweep_crossovers(loop, currents):
    """Crossover of the loop at each pump current in place of its own, from one sweep of |G|.

    |G| is proportional to the pump current and falls with frequency, so each crossover is read
    from the sweep at unit current by interpolation on a log scale."""
    grid = np.geomspace(1.0, loop.fref, 4001)
    falling = -np.log(np.abs(loop.open_loop(grid)) / loop.icp)
    if np.any(np.diff(falling) <= 0):
        raise TrimError("|G| does not fall over the whole sweep")
    levels = np.log(np.asarray(currents, dtype=float))
    if not np.all(np.isfinite(levels)) or levels.min() <= falling[0] or levels.max() >= falling[-1]:
        raise TrimError("a pump current puts the crossover outside 1 Hz to the reference frequency")
    return list(np.exp(np.interp(levels, falling, np.log(grid))))


def entry(fit, ndiv, band, target):
    """ICP of one fit whose crossover is nearest the target, that crossover, and whether the gain
    was extrapolated."""
    _, inside = band_gain(fit, band, ndiv * fit.fref)
    crossovers = sweep_crossovers(loop_at(fit, ndiv, band, 0), [fit.pump_current(code, band) for code in CODES])
    code = nearest_code(crossovers, target)
    return code, crossovers[code], not inside


def distance_outside(curve, frequency):
    """How far the frequency lies outside the band's range on a log scale, 0 inside."""
    return max(math.log(curve.low / frequency), math.log(frequency / curve.high), 0.0)


class Generator:
    """Trim table over a set of block fits, each at its corner's own temperature, and the held cases
    ({(N, band): [HeldCase]}), with each loop figure worked out once."""

    def __init__(self, fits, held_cases=None):
        if not fits:
            raise TrimError("no block fits")
        self.fits = dict(fits)
        self.held_cases = {key: list(cases) for key, cases in (held_cases or {}).items() if cases}
        for ndiv, band in self.held_cases:
            if ndiv not in NDIVS or band not in BANDS:
                raise TrimError(f"a held case names N = {ndiv}, band {band}, which the table has no entry for")
        self.held = {}
        self.source = {}
        fref = self._fref()
        for ndiv in NDIVS:
            for band in BANDS:
                frequency = ndiv * fref
                held = tuple(corner for corner, fit in self.fits.items() if fit.holds(band, frequency))
                self.held[(ndiv, band)] = held
                if held:
                    self.source[(ndiv, band)] = held
                else:
                    nearest = min(self.fits, key=lambda corner: distance_outside(self.fits[corner].curve(band),
                                                                                frequency))
                    self.source[(ndiv, band)] = (nearest,)
        self._crossovers = {}
        self._points = {}

    def _fref(self):
        frequencies = {fit.fref for fit in self.fits.values()}
        if len(frequencies) != 1:
            raise TrimError(f"the fits were made at different reference frequencies: {sorted(frequencies)}")
        return frequencies.pop()

    def crossovers(self, corner, ndiv, band):
        key = (corner, ndiv, band)
        if key not in self._crossovers:
            fit = self.fits[corner]
            self._crossovers[key] = sweep_crossovers(loop_at(fit, ndiv, band, 0),
                                                     [fit.pump_current(code, band) for code in CODES])
        return self._crossovers[key]

    def point(self, corner, ndiv, band, code):
        key = (corner, ndiv, band, code)
        if key not in self._points:
            loop = loop_at(self.fits[corner], ndiv, band, code)
            crossover = self.crossovers(corner, ndiv, band)[code]
            margin = 180.0 + math.degrees(np.angle(loop.open_loop(crossover)))
            self._points[key] = Point(crossover, loop.bandwidth(), margin)
        return self._points[key]

    def held_point(self, case, ndiv, band, code):
        key = (case.name, ndiv, band, code)
        if key not in self._points:
            loop = held.loop(case.fit, ndiv, band, code, case.kvco)
            self._points[key] = Point(loop.crossover(), loop.bandwidth(), loop.phase_margin())
        return self._points[key]

    def table(self, target):
        rows = {}
        for key, corners in self.source.items():
            code = centred_code([self.crossovers(corner, *key) for corner in corners], target)
            rows[key] = Entry(code, self.held[key], "" if self.held[key] else corners[0])
        return rows

    def sized(self, rows):
        """The table with each entry that has held cases moved to the code with the most room to the rows'
        bounds over its corners and its cases, among the codes that keep its corners inside them where
        any does, ties to the code nearest the centred one."""
        result = dict(rows)
        for key, cases in self.held_cases.items():
            row = rows[key]
            best = None
            for code in CODES:
                points = [self.point(corner, *key, code) for corner in row.held]
                corners = min(room(points), 0.0) if points else 0.0
                points += [self.held_point(case, *key, code) for case in cases]
                rank = (corners, room(points), -abs(code - row.code))
                if best is None or rank > best[0]:
                    best = (rank, code)
            result[key] = Entry(best[1], row.held, row.source, tuple(case.name for case in cases))
        return result

    def figures(self, rows, with_held=True):
        """{(N, band, corner or held case): Point} at every corner that holds the entry and every held case."""
        figures = {(ndiv, band, corner): self.point(corner, ndiv, band, row.code)
                   for (ndiv, band), row in rows.items() for corner in row.held}
        for (ndiv, band), cases in self.held_cases.items() if with_held else ():
            for case in cases:
                figures[(ndiv, band, case.name)] = self.held_point(case, ndiv, band, rows[(ndiv, band)].code)
        return figures

    def choose(self, targets=TARGETS):
        """Highest target whose table keeps every entry inside the aim at the corners that hold it, else
        the highest target with the least shortfall, with its table, figures and headroom. The held cases
        take no part, because they size their entries after the target is chosen."""
        best = None
        feasible = None
        for target in targets:
            rows = self.table(target)
            figures = self.figures(rows, with_held=False)
            room = headroom(figures.values())
            if room >= 0:
                feasible = (target, rows, figures, room)
            if best is None or room >= best[3]:
                best = (target, rows, figures, room)
        return feasible or best

    def current_range(self, rows):
        """{corner: (lowest, highest)} pump current in A over the entries held at that corner."""
        ranges = {}
        for corner, fit in self.fits.items():
            currents = [fit.pump_current(row.code, band) for (_, band), row in rows.items() if corner in row.held]
            if not currents:
                raise TrimError(f"no entry is held at {corner}")
            ranges[corner] = (min(currents), max(currents))
        return ranges


def within_limits(point):
    low, high = BANDWIDTH_LIMIT
    return low <= point.bandwidth <= high and point.margin >= MARGIN_LIMIT


def room(points):
    """Least room of the points to the rows' bounds: the log of a bandwidth's ratio to its bound and the
    margin's excess over its bound in radians. Negative is outside."""
    points = list(points)
    if not points:
        raise TrimError("no points to judge")
    low, high = BANDWIDTH_LIMIT
    return min(min(math.log(point.bandwidth / low), math.log(high / point.bandwidth),
                   math.radians(point.margin - MARGIN_LIMIT)) for point in points)


def headroom(points):
    """Least headroom of the points inside the aim: the log of a bandwidth's or crossover's ratio to
    its bound, and the margin's excess over its bound in radians. Negative is outside."""
    points = list(points)
    if not points:
        raise TrimError("no held entry to judge")
    low, high = BANDWIDTH_AIM
    return min(min(math.log(point.bandwidth / low), math.log(high / point.bandwidth),
                   math.log(point.crossover / CROSSOVER_AIM), math.radians(point.margin - MARGIN_AIM))
               for point in points)


# search reach and CALFAIL bounds

def reach(fit):
    """Reach of code 0 below VPARK and of code 7 above it, as frequency ratios."""
    bottom, top = fit.curve(0), fit.curve(7)
    return bottom.frequency(fit.vpark) / bottom.low, top.high / top.frequency(fit.vpark)


def calfail_bounds(down, up):
    """CALFAIL_ABOVE and CALFAIL_BELOW from the least reach below and above VPARK.

    A code 0 count above 32 x reach less one count, or a code 7 count below 32 / reach plus one
    count, is out of reach, so that an accepted end code keeps one count of reach beyond the target.
    """
    for name, value in (("reach below VPARK", down), ("reach above VPARK", up)):
        if not (math.isfinite(value) and value > 1):
            raise TrimError(f"{name} must be a ratio above 1, got {value}")
    above = math.floor(TARGET_COUNT * down - 1)
    below = math.ceil(TARGET_COUNT / up + 1)
    if not below < TARGET_COUNT < above:
        raise TrimError(f"bounds {below} and {above} do not enclose the target count {TARGET_COUNT}")
    return above, below


CALFAIL_LINES = re.compile(r"^ *// least reach[^\n]*\n(?: *//[^\n]*\n)*"
                           r" *parameter int CALFAIL_ABOVE *= *\d+,\n *parameter int CALFAIL_BELOW *= *\d+,\n",
                           re.MULTILINE)


def with_bounds(text, above, below, down, up, corners, extracted):
    """The RTL with its CALFAIL parameters and their comment replaced."""
    found = CALFAIL_LINES.findall(text)
    if len(found) != 1:
        raise TrimError(f"{CTRL.name} holds {len(found)} blocks of CALFAIL parameters, one is needed")
    block = (f"    // least reach from VPARK less one count, code 0 down {down:.3f} ({TARGET_COUNT * down:.1f} counts) "
             f"and code 7 up {up:.3f}\n"
             f"    // ({TARGET_COUNT / up:.1f} counts), written by `{COMMAND}` from the block fits at {', '.join(corners)}\n"
             f"    // {view(extracted)}\n"
             f"    parameter int CALFAIL_ABOVE  = {above},\n"
             f"    parameter int CALFAIL_BELOW  = {below},\n")
    return CALFAIL_LINES.sub(lambda _: block, text)


# rendering

def view(extracted):
    return "on the VCO's extraction named by LADCLK_VCO" if extracted else "on the VCO's schematic"


def source(corners, extracted):
    return f"from the block fits at {', '.join(corners)} {view(extracted)}"


def render_svh(rows, target, corners, extracted=False):
    lines = [f"// generated by `{COMMAND}` {source(corners, extracted)}, "
             f"crossover target {target / 1e6:.3g} MHz; do not edit",
             "// an entry held at no corner is taken from the curve of the corner named beside it; one with held",
             "// cases is also sized over every band that the search can take for N at -40, 27 or 125 C at 1.71",
             "// or 1.89 V, held at each of those temperatures, keeping its corners inside the rows where a code does",
             "function automatic logic [4:0] ladclk_trim_icp(input logic [4:0] n, input logic [2:0] band);",
             "  case ({n, band})"]
    for (ndiv, band), row in sorted(rows.items()):
        note = f"  // held at no corner, from {row.source}" if not row.held else ""
        lines.append(f"    {{5'd{ndiv}, 3'd{band}}}: ladclk_trim_icp = 5'd{row.code};{note}")
    lines += ["    default: ladclk_trim_icp = 5'd16;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def render_table(rows, target, corners, ranges, extracted=False):
    lines = [f"# generated by `{COMMAND}` {source(corners, extracted)}, "
             f"crossover target {target / 1e6:.3g} MHz; do not edit",
             f"CORNERS = {tuple(corners)!r}",
             f"TARGET_HZ = {target:.6g}",
             "ICP = {"]
    lines += [f"    ({ndiv}, {band}): {row.code}," for (ndiv, band), row in sorted(rows.items())]
    lines += ["}", "# entries held at no corner, with the corner whose curve gave them", "NOT_HELD = {"]
    lines += [f"    ({ndiv}, {band}): {row.source!r}," for (ndiv, band), row in sorted(rows.items()) if not row.held]
    lines += ["}", "# entries sized over held cases too, with the cases (corner, supply and temperature of the loop)",
              "HELD_CASES = {"]
    lines += [f"    ({ndiv}, {band}): {row.over!r}," for (ndiv, band), row in sorted(rows.items()) if row.over]
    lines += ["}", "# lowest and highest pump current in uA over the entries held at each corner", "ICP_RANGE_UA = {"]
    lines += [f"    {corner!r}: ({low * 1e6:.2f}, {high * 1e6:.2f})," for corner, (low, high) in ranges.items()]
    lines += ["}"]
    return "\n".join(lines) + "\n"


def report(generator, rows, target, room):
    corners = list(generator.fits)
    lines = [f"crossover target {target / 1e6:.3f} MHz, least headroom {room:+.3f} "
             f"({'inside' if room >= 0 else 'outside'} the aim)",
             "N   band ICP  " + "  ".join(f"{corner:>22}" for corner in corners) + "  spread"]
    for (ndiv, band), row in sorted(rows.items()):
        cells = []
        crossovers = []
        for corner in corners:
            if corner in row.held:
                point = generator.point(corner, ndiv, band, row.code)
                crossovers.append(point.crossover)
                cells.append(f"{point.crossover / 1e6:5.2f} {point.bandwidth / 1e6:5.2f} {point.margin:5.1f}  ")
            elif corner == row.source:
                point = generator.point(corner, ndiv, band, row.code)
                cells.append(f"{point.crossover / 1e6:5.2f} {point.bandwidth / 1e6:5.2f} {point.margin:5.1f}* ")
            else:
                cells.append(f"{'-':>22}")
        spread = f"{max(crossovers) / min(crossovers):5.2f}" if crossovers else "    -"
        lines.append(f"{ndiv:<3} {band:>4} {row.code:>3}  " + "  ".join(cells) + f"  {spread}")
    lines.append("crossover and bandwidth in MHz, margin in degrees, at each corner that holds N x 40 MHz; "
                 "* marks an entry held at no corner, from that corner's curve; spread is the highest "
                 "crossover over the lowest")
    return "\n".join(lines)


def held_report(generator, rows, outside):
    lines = ["held cases: N, band, ICP, then crossover and bandwidth in MHz and margin in degrees at each case, "
             "with the ring's gain in MHz/V"]
    for (ndiv, band), cases in sorted(generator.held_cases.items()):
        code = rows[(ndiv, band)].code
        cells = []
        for case in cases:
            point = generator.held_point(case, ndiv, band, code)
            cells.append(f"{case.name}: {point.crossover / 1e6:.2f} {point.bandwidth / 1e6:.2f} {point.margin:.1f} "
                         f"({case.kvco / 1e6:.0f})")
        lines.append(f"{ndiv:<3} {band:>4} {code:>3}  " + "; ".join(cells))
    for corner, case in outside:
        lines.append(f"out of band at {corner}: {case.label()}")
    return "\n".join(lines)


def fit_corner(corner):
    """Block fit of a corner at its own temperature and supply."""
    setup = fitting.hand_setup(corner, FOLDER)
    return fitting.characterize(setup), setup.extracted


def grid_setup(corner, vdd, temp):
    return fitting.hand_setup(corner, FOLDER / f"v{vdd:g}_t{temp:g}", temp=temp, vdd=vdd)


def park_grid(corner, vdd, temp):
    return held.park_frequencies(held.setup_at(grid_setup(corner, vdd, temp), temp))[0]


def fit_grid(corner, vdd, temp, chosen):
    """Block fit without the ring's kick at one supply and temperature over the codes that the search takes."""
    setup = grid_setup(corner, vdd, temp)
    return held.held_fit(setup, chosen), setup.extracted


def gains_at(corner, vdd, temp, fit, cases):
    return held.ring_gains(grid_setup(corner, vdd, temp), fit, cases)[0]


def grid(corners):
    """(corner, supply, temperature) of every held case: each process at 1.71 V and 1.89 V, at -40 C,
    27 C and 125 C."""
    return [(corner, vdd, temp) for corner in corners for vdd in held.VDDS for temp in held.TEMPS]


def held_cases(corners, pool):
    """{(N, band): [HeldCase]} over the band that the search takes for each N at each temperature of each
    process and supply, at every temperature there; whether the VCO is drawn; and the cases whose band
    misses N x fref."""
    points = grid(corners)
    parks = dict(zip(points, pool.map(park_grid, *zip(*points))))
    groups = sorted({(corner, vdd) for corner, vdd, _ in points})
    chosen = {group: held.choices({temp: parks[(*group, temp)] for temp in held.TEMPS}) for group in groups}
    fitted = {key: pool.submit(fit_grid, *key, chosen[key[:2]]) for key in points}
    fits = {key: job.result()[0] for key, job in fitted.items()}
    views = {job.result()[1] for job in fitted.values()}
    jobs, outside = {}, []
    for corner, vdd in groups:
        group = {temp: fits[(corner, vdd, temp)] for temp in held.TEMPS}
        holding, missing = held.inside(group, held.cases(chosen[(corner, vdd)]))
        outside += [(f"{corner} {vdd:g} V", case) for case in missing]
        for temp in held.TEMPS:
            found = [case for case in holding if case.at == temp]
            jobs[(corner, vdd, temp)] = (found, pool.submit(gains_at, corner, vdd, temp, group[temp], found))
    result = {}
    for (corner, vdd, temp), (found, job) in jobs.items():
        gains = job.result()
        for case in found:
            result.setdefault((case.ndiv, case.band), []).append(
                HeldCase(f"{corner} {vdd:g} V {temp:g} C", fits[(corner, vdd, temp)], held.gain(case, gains)))
    return result, views, outside


def fit_corners(corners, workers=8):
    """Block fits of the corners at their own temperatures and supplies, and the held cases over the grid,
    side by side, one process each. Returns the corners' fits, whether the VCO is drawn, the held cases
    and the cases out of band."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        own = {corner: pool.submit(fit_corner, corner) for corner in corners}
        cases, views, outside = held_cases(corners, pool)
        results = {corner: job.result() for corner, job in own.items()}
    views |= {extracted for _, extracted in results.values()}
    if len(views) != 1:
        raise TrimError("the fits were made on different views of the VCO")
    return {corner: fit for corner, (fit, _) in results.items()}, views.pop(), cases, outside


def icp_for(ndiv, band, icp_table=None):
    if icp_table is None:
        from ladclk.trim_table import ICP as icp_table
    key = (ndiv, band)
    if key not in icp_table:
        raise TrimError(f"the trim table has no entry for N = {ndiv}, band {band}")
    code = icp_table[key]
    if not isinstance(code, int) or code not in CODES:
        raise TrimError(f"the trim table holds {code!r} for N = {ndiv}, band {band}, not a code from 0 to 31")
    return code


def main():
    parser = argparse.ArgumentParser(description="pump trim table and CALFAIL bounds from the block fits at tt, ss and ff")
    parser.parse_args()
    try:
        fits, extracted, cases, outside = fit_corners(CORNERS)
        generator = Generator(fits, cases)
        target, rows, _, room = generator.choose()
        rows = generator.sized(rows)
        ranges = generator.current_range(rows)
        reaches = {corner: reach(fit) for corner, fit in fits.items()}
        down = min(value[0] for value in reaches.values())
        up = min(value[1] for value in reaches.values())
        above, below = calfail_bounds(down, up)
        ctrl = with_bounds(CTRL.read_text(), above, below, down, up, CORNERS, extracted)
    except (LoopError, measure.MeasurementError, fitting.FitError, pll.LoopError, TrimError, held.HeldError) as error:
        sys.exit(f"trim: {error}")
    SVH.write_text(render_svh(rows, target, CORNERS, extracted))
    TABLE.write_text(render_table(rows, target, CORNERS, ranges, extracted))
    CTRL.write_text(ctrl)

    print(report(generator, rows, target, room))
    print()
    print(held_report(generator, rows, outside))
    print()
    print("corner  ICP range uA    reach below  reach above VPARK")
    for corner in CORNERS:
        low, high = ranges[corner]
        print(f"{corner:<7} {low * 1e6:6.2f} {high * 1e6:6.2f}   {reaches[corner][0]:11.3f}  {reaches[corner][1]:11.3f}")
    print(f"CALFAIL_ABOVE = {above} (code 0, {TARGET_COUNT * down:.1f} counts less one), "
          f"CALFAIL_BELOW = {below} (code 7, {TARGET_COUNT / up:.1f} counts plus one)")


if __name__ == "__main__":
    main()
