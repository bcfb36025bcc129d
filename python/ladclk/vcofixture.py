import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from ladclk import measure, netlist
from ladclk.blocks import bits, hand_blocks, kit_cells
from ladclk.corner import header as corner_header
from ladclk.netlist import NetlistError, require_extracted
from ladclk.spicerun import LoopError, PausedRun, children_cpu, ngspice_failures, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("vco", "cp", "lpf", "buf", "div")
WINDOW = 0.40
ICP = 16
TARGET = 640e6

# the ring settles within 0.1% in about eight cycles, or in 15 to 20 ns where its bias nodes
# are slower (hot, high codes). Gear's method at 55 steps a cycle reads 0.3 to 0.9% low against
# 220 steps at tt, and the error moves irregularly with the step, so the step stays.
STEPS_PER_CYCLE = 55
SETTLE_CYCLES = 7
SETTLE_TIME = 15e-9
MIN_PERIODS = 6

# a kicked ring read over six periods from its third rising edge agrees within 0.03% with its
# reading from the fourth at tt, ss and ff (codes 0, 4 and 7 at VPARK). Both read up to 0.4% above
# the ring 50 to 90 ns on, as its filtered lines move. Four periods from the third edge read within
# 0.06% of six on every point of osc at tt, ss and ff and -40, 27 and 125 C, and their halves agree
# within 0.25% against the 0.3% that calls a ring unsettled (three periods came to 0.30% on one point).
KICKED_CYCLES = 2
KICKED_PERIODS = 4
KICKED_TAIL = KICKED_PERIODS + 1

# a kicked point stops at the rising edge that ends its reading. Against records that ran on to
# their sized end (five to eight periods read), the frequencies of osc and osc_temp at tt and ss
# moved by at most 0.04%, and the runs took 9 to 20% fewer time points
READ_RISES = KICKED_CYCLES + KICKED_PERIODS + 1
KICKED_FIRST_STOP = 20e-9
PERIOD_SPREAD = 0.05
HALVES_AGREE = 0.003

# a point whose ring has not settled runs once more with this much settling, because a bias line
# of the extraction takes up to 30 ns to recover from the ring's start at ff and 125 C
LONG_SETTLE_TIME = 45e-9

# the first run of a series has no period to go by, so it takes 55 steps a cycle at 450 MHz
FIRST_STEP = 40e-12
FIRST_STOP = 45e-9

# about 10 fC, most of a swing on a ring node
KICK_NODE = "rn1"
KICK_CURRENT = 200e-6
KICK_WIDTH = 40e-12

# period ratios of the band plan, for sizing the next run
REACH_UP = 1.18
REACH_DOWN = 1.37
BAND_STEP = 1.10


class FixtureError(ValueError):
    pass


class NotSettled(FixtureError):
    pass


FAILURES = (LoopError, measure.MeasurementError, FixtureError)


class Setup:
    """Models, cell netlists and run folder of one bench run."""

    def __init__(self, bench, alone=False, cells=CELLS):
        if os.environ.get("SIGNOFF_HEADER"):
            try:
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
                if alone:
                    self.netlists += [ROOT / "spice" / f"ladclk_{cell}.spice" for cell in CELLS if cell != "vco"]
                self.folder = Path(os.environ["SIGNOFF_DIR"])
                self.corner = os.environ["SIGNOFF_CORNER"]
                self.vdd = float(os.environ["SIGNOFF_VDD"])
            except KeyError as missing:
                raise FixtureError(f"signoff left {missing} unset") from None
            except ValueError:
                raise FixtureError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        else:
            self.corner = os.environ.get("LADCLK_CORNER", "tt")
            temp = os.environ.get("LADCLK_TEMP")
            try:
                text = corner_header(self.corner, temp=None if temp is None else float(temp))
            except ValueError as error:
                raise FixtureError(str(error)) from None
            if os.environ.get("LADCLK_FOLDER"):
                self.folder = Path(os.environ["LADCLK_FOLDER"]).resolve()
            else:
                self.folder = ROOT / "build/osc" / bench / (self.corner if temp is None else f"{self.corner}_{temp}c")
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(text)
            self.vdd = float(text.rsplit("vdd=", 1)[1])
            try:
                self.netlists, _ = hand_blocks(cells)
            except LoopError as error:
                raise FixtureError(str(error)) from None
        for path in [self.header, *self.netlists]:
            if not path.is_file():
                raise FixtureError(f"missing input {path}")
        # a signoff run must simulate the drawn VCO, never its schematic
        given = self.netlists[0].read_text()
        if os.environ.get("SIGNOFF_HEADER"):
            try:
                require_extracted(given)
            except NetlistError as error:
                raise FixtureError(str(error)) from None
        if alone:
            for cell in CELLS:
                named = len(re.findall(rf"^\s*\.subckt\s+ladclk_{cell}\s", given, re.IGNORECASE | re.MULTILINE))
                if named != (cell == "vco"):
                    raise FixtureError(f"the VCO's own configuration must give ladclk_vco alone, and its netlist "
                                       f"holds {named} ladclk_{cell}")
        if not self.folder.is_dir():
            raise FixtureError(f"no run folder {self.folder}")
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")

        text = "\n".join(path.read_text() for path in self.netlists)
        self.divider_input = self.folder / "ladclk_div_input.spice"
        self.divider_input.write_text(divider_input_stage(text))
        self.ring_nets = subcircuit_nets(given, "ladclk_vco")
        self.cpu = 0.0

    def preamble(self, title, kick=False):
        """Title, includes and options of a deck; kick: the deck kicks the ring, whose node
        must be a net of the VCO, because a kick into a net of its own would start nothing."""
        if kick and KICK_NODE not in self.ring_nets:
            raise FixtureError(f"ladclk_vco has no net {KICK_NODE} to kick the ring on")
        lines = [title, f".include {self.header}", f".include {kit_cells()}"]
        lines += [f".include {path}" for path in [*self.netlists, self.divider_input]]

        # operating points go straight to gmin stepping, because on the extraction at ff and
        # 125 C the first plain Newton pass overflows the 10 MOhm resistors' voltage coefficient.
        # Gear's method, because mismatch samples of the extraction stall the trapezoidal rule
        # on a node of the change detector
        return lines + [".option method=gear klu noopiter"]

    def run(self, name, lines):
        self.cpu += run_ngspice(self.folder, name, "\n".join(lines) + "\n")

    def session(self, name, lines):
        return Session(self, name, lines)

    def cpu_seconds(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        return self.cpu + own.ru_utime + own.ru_stime


class Session:
    """One ngspice process in pipe mode that holds a deck and runs the control lines sent to it,
    so that the models load once for all the runs of a bench."""

    def __init__(self, setup, name, lines):
        self.setup = setup
        self.start = children_cpu()
        self.process = PausedRun(setup.folder, name, "\n".join(lines) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def run(self, name, lines):
        """Carries out the control lines of one run; the records of its points ("* NAME" lines) are
        removed first, so that a point that ngspice did not write can't be read from an earlier run."""
        for line in lines:
            if line.startswith("* "):
                (self.setup.folder / f"{line[2:]}.txt").unlink(missing_ok=True)
        self.process.send(lines)
        log = "\n".join(self.process.lines)
        failed = ngspice_failures(log, paused=True)
        if failed:
            raise FixtureError(f"ngspice failed in run {name}: {failed[:3]}")
        if "run starting" in log:
            raise FixtureError(f"a transient of run {name} was resumed after it had ended, so it ran again from zero")

    def close(self):
        try:
            self.process.finish()
        finally:
            self.setup.cpu += children_cpu() - self.start


# divider input stage

def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuations joined, comments dropped."""
    try:
        return netlist.subcircuit(text, name)
    except NetlistError as error:
        raise FixtureError(str(error)) from None


def subcircuit_nets(text, name):
    """Every net of a subcircuit that an element or a port names, in lower case."""
    ports, body = subcircuit(text, name)
    nets = {port.lower() for port in ports}
    for line in body:
        nets |= set(_element(line)[1])
    return nets


def _element(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "c":
        return "cap", [node.lower() for node in tokens[1:3]]
    if kind in "xm":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        model = tokens[plain[-1]].lower()
        nodes = [node.lower() for node in tokens[1:plain[-1]]]
        if "fet" in model and len(nodes) == 4:
            return "fet", nodes
        if "cap" in model:
            return "cap", nodes
    return "other", [node.lower() for node in tokens[1:3]]


def divider_input_stage(text):
    """ladclk_div_input: what of ladclk_div loads CKV, taken from the divider's own netlist.

    CKV meets only gates in the divider. The devices with a gate on CKV, the devices
    whose gates their outputs drive, and the wire loads of those nets carry all the
    charge that CKV sees, so they stand for the whole divider. Anything else on those
    nets fails, because the copy would then leave a load out.
    """
    ports, body = subcircuit(text, "ladclk_div")
    if [port.upper() for port in ports[:3]] != ["VDD", "VSS", "CKV"]:
        raise FixtureError(f"ladclk_div ports start {' '.join(ports[:3])}, not VDD VSS CKV")
    supplies = {ports[0].lower(), ports[1].lower()}
    clock = ports[2].lower()
    elements = [(line, *_element(line)) for line in body]
    fets = [(line, nodes) for line, kind, nodes in elements if kind == "fet"]

    first = [(line, nodes) for line, nodes in fets if nodes[1] == clock]
    if not first:
        raise FixtureError("no device of ladclk_div has its gate on CKV")
    if any(clock in (nodes[0], nodes[2]) for _, nodes in fets):
        raise FixtureError("CKV reaches a channel in ladclk_div, so its input is not a plain gate")
    outputs = {node for _, nodes in first for node in (nodes[0], nodes[2])} - supplies
    second = [(line, nodes) for line, nodes in fets if nodes[1] in outputs]
    stray = [line for line, nodes in fets
             if nodes[1] != clock and ({nodes[0], nodes[2]} & outputs)]
    if stray:
        raise FixtureError(f"a device other than the input gate drives its output: {stray[0]}")
    kept = ({clock} | outputs | {node for _, nodes in second for node in (nodes[0], nodes[2])}) - supplies
    bodies = {nodes[3] for _, nodes in first + second}
    if not bodies <= supplies:
        raise FixtureError(f"input stage bodies on {sorted(bodies - supplies)}, not on the supplies")

    lines = [line for line, _ in first + second]
    for line, kind, nodes in elements:
        touched = set(nodes) & kept
        if kind == "fet" or not touched:
            continue
        if kind != "cap" or not set(nodes) <= kept | supplies:
            raise FixtureError(f"the input stage's nets reach {line}")
        lines.append(line)
    return "\n".join([f".subckt ladclk_div_input {' '.join(ports[:3])}", *lines, ".ends"]) + "\n"


# test fixture

def circuit(vdd, supply, band_supplies, park_supply, enable, window=True, kick=False, pump_supplies=False):
    """The VCO with its real loads and drivers.

    supply: source of VDD and of the logic's supply; band_supplies and park_supply:
    sources of the tie cells of BAND0..2 and PARK; enable: 'tie' for EN from a tie
    cell, or the source behind the kit buffer that raises EN; window: whether vwin
    can drive VCTRL; kick: a charge into one ring node at the start of every transient,
    which is zero at the operating point; pump_supplies: whether the tie cells of UP, UPB,
    DN, DNB and ICP0..4 have supplies of their own (v<name>), as the band's do.
    """
    lines = [f"vsup vsup 0 {supply}", "rsup vsup vdda 1", f"vdig vdig 0 {supply}"]

    # the BAND and PARK tie cells have supplies of their own, so that alter sets them between points
    for index, source in enumerate(band_supplies):
        lines += [f"vband{index} band{index}_supply 0 {source}",
                  f"xtieband{index} 0 0 band{index}_supply band{index}_supply band{index} band{index}_low "
                  "sky130_fd_sc_hd__conb_1"]
    lines += [f"vpark park_supply 0 {park_supply}",
              "xtiepark 0 0 park_supply park_supply park park_low sky130_fd_sc_hd__conb_1"]
    static = [("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)]
    static += [(f"icp{index}", value) for index, value in enumerate(bits(ICP, 5))]
    if enable == "tie":
        static.append(("en", 1))
    else:
        lines += [f"venable enable_source 0 {enable}", "renable enable_source enable_in 50",
                  "xenable enable_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2"]
    for name, value in static:
        if pump_supplies and name != "en":
            lines += [f"v{name} {name}_supply 0 dc {vdd if value else 0}",
                      f"xtie{name} 0 0 {name}_supply {name}_supply {name} {name}_low sky130_fd_sc_hd__conb_1"]
            continue
        high, low = (name, f"{name}_low") if value else (f"{name}_high", name)
        lines.append(f"xtie{name} 0 0 vdig vdig {high} {low} sky130_fd_sc_hd__conb_1")

    # the window ends come from vwin through a transmission gate that PARK opens
    if window:
        lines += [f"vwin window 0 dc {0.47 * vdd:.4f}",
                  "xparkinv park 0 0 vdig vdig parkb sky130_fd_sc_hd__inv_2",
                  "xpassn window parkb vctrl 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
                  "$ long, leaks nothing against the park divider",
                  "xpassp window park vctrl vdig sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
                  "$ twice the nmos, passes the top of the window"]

    # the oscillator, its pump reference and filter
    lines += ["xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco",
              "xcp vdda 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp",
              "xlpf vctrl 0 ladclk_lpf"]

    # loads on CKV
    lines += ["xbuf vdda 0 ckv en ckout ladclk_buf", "cload ckout 0 100f",
              "xdivider vdda 0 ckv ladclk_div_input"]

    # the ring leaves its operating point at once rather than after some nanoseconds of growth
    if kick:
        lines.append(f"ikick 0 xvco.{KICK_NODE} pulse(0 {KICK_CURRENT:.3g} 0 20p 20p {KICK_WIDTH:.3g} 1)")
    return lines


def band_alters(code, vdd):
    return [f"alter vband{index} dc = {vdd if bit else 0}" for index, bit in enumerate(bits(code, 3))]


# measurement

def settle_time(settle, kicked):
    if settle is not None:
        return settle
    return 0.0 if kicked else SETTLE_TIME


def ring_frequency(time, ckv, level, settle=None, kicked=False):
    """Mean CKV frequency once the ring has settled, failing on a stalled, bursting or drifting ring.
    A kicked ring drops fewer of its first edges and needs no settling time of its own."""
    settle = settle_time(settle, kicked)
    skip, least = (KICKED_CYCLES, KICKED_PERIODS) if kicked else (SETTLE_CYCLES, MIN_PERIODS)
    edges = measure.crossings(time, ckv, level, "rise")[skip:]
    edges = edges[edges >= settle]
    if edges.size < least + 1:
        raise FixtureError(f"CKV has {edges.size} rising edges after the first {skip} and "
                           f"{settle * 1e9:.0f} ns, at least {least + 1} are needed")
    periods = np.diff(edges)
    typical = float(np.median(periods))
    worst = int(np.argmax(np.abs(periods - typical)))
    if abs(periods[worst] - typical) > PERIOD_SPREAD * typical:
        raise FixtureError(f"CKV period at {edges[worst] * 1e9:.2f} ns is {periods[worst] * 1e12:.1f} ps against "
                           f"{typical * 1e12:.1f} ps, an edge is missing or extra")
    middle = periods.size // 2
    early = middle / (edges[middle] - edges[0])
    late = (periods.size - middle) / (edges[-1] - edges[middle])
    if abs(late / early - 1) > HALVES_AGREE:
        raise NotSettled(f"CKV runs at {early / 1e6:.2f} MHz then {late / 1e6:.2f} MHz, the ring has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def point_lines(name, code, vdd, level, kind, guess=None, window=None, settle=None, steps=STEPS_PER_CYCLE,
                kicked=False):
    """Control lines for one ring point from its own operating point, written to NAME.txt.

    kind is 'park' (PARK asserted, VCTRL from the park divider) or 'bottom' or 'top'
    (VCTRL from vwin at `window`). guess is the expected CKV period as a control
    expression, or None for fixed settings, and steps the time steps a period it gives.
    kicked: the circuit kicks the ring, so the record is cut to what ring_frequency
    reads of a kicked ring. The run's own period is kept in
    $KIND_period for the next guess, and a park point keeps VREF -+ 0.40 V in
    $bottom and $top.
    """
    lines = [f"* {name}", *band_alters(code, vdd), f"alter vpark dc = {vdd if kind == 'park' else 0}"]
    if kind != "park":
        lines.append(f"alter vwin dc = {window}")
    settle = settle_time(settle, kicked)
    lead, tail = (KICKED_CYCLES + 1, KICKED_TAIL) if kicked else (SETTLE_CYCLES + 2, MIN_PERIODS + 3)
    if guess is None:
        lines += [f"set step = {FIRST_STEP:.4g}", f"set stop = {KICKED_FIRST_STOP if kicked else FIRST_STOP:.4g}"]
    else:
        lines += [f"let step = ({guess})/{steps}", f"let settle = ({guess})*{lead}",
                  f"if settle < {settle:.4g}", f"let settle = {settle:.4g}", "end",
                  f"let stop = settle + ({guess})*{tail}", 'set step = "$&step"', 'set stop = "$&stop"']
    if kicked and settle == 0:
        lines += until_read(level)
    else:
        lines.append("tran $step $stop 0 $step")
    lines.append(f"wrdata {name}.txt v(ckv) v(vctrl) v(xvco.vref)")

    # period for sizing the next run, where a failed measure is an ngspice error that fails the bench
    periods = KICKED_PERIODS if kicked else MIN_PERIODS
    lines += ["let first = -1", "let last = -1",
              f"meas tran first when v(ckv)={level:.4f} rise=3",
              f"meas tran last when v(ckv)={level:.4f} rise={3 + periods}",
              f"let period = (last - first)/{periods}", f'set {kind}_period = "$&period"']
    # the window is centred on VREF, an inner net of the VCO that no port carries
    if kind == "park":
        lines += [f"let bottom = v(xvco.vref)[0] - {WINDOW}", f"let top = v(xvco.vref)[0] + {WINDOW}",
                  'set bottom = "$&bottom"', 'set top = "$&top"']
    return lines + ["destroy all"]


def until_read(level):
    """A kicked point's transient, stopped at the rising edge of CKV that ends its reading.

    The stops are conditions on CKV, which pause the run without a time step of their own, so
    the record is the same as the whole run's up to that edge. $stop still bounds the run, and
    a finished run is never resumed, because a resume would start it again from zero. The first
    stop waits for the first time step, because a run paused at its operating point is also
    started again by a resume.
    """
    below, above = f"stop when v(ckv) lt {level:.4f}", f"stop when v(ckv) ge {level:.4f}"
    last = "vecmax(time)"
    return ["delete all", "stop when time gt 0", "tran $step $stop 0 $step", "delete all", below, "resume",
            "let rises = 0", f"while rises < {READ_RISES}",
            f"if {last} ge $stop", "break", "end",
            "delete all", above, "resume", "let rises = rises + 1",
            f"if rises < {READ_RISES}", f"if {last} lt $stop", "delete all", below, "resume", "end", "end",
            "end", "delete all"]


def read_point(folder, name, level, settle=None, kicked=False):
    """CKV frequency and the operating point's VCTRL and VREF of one point."""
    wave = measure.load_wrdata(folder / f"{name}.txt", ["v(ckv)", "v(vctrl)", "v(xvco.vref)"])
    try:
        frequency = ring_frequency(wave["time"], wave["v(ckv)"], level, settle, kicked)
    except FixtureError as error:
        raise type(error)(f"{name}: {error}") from None
    return frequency, float(wave["v(vctrl)"][0]), float(wave["v(xvco.vref)"][0])


def unsettled(folder, points, level, settle=None, kicked=False):
    """The points whose ring has not settled in its record, each with its CKV period and its
    operating point's VCTRL, for one run with the long settling."""
    late = {}
    for name in points:
        try:
            read_point(folder, name, level, settle, kicked)
        except NotSettled:
            wave = measure.load_wrdata(folder / f"{name}.txt", ["v(ckv)", "v(vctrl)"])
            edges = measure.crossings(wave["time"], wave["v(ckv)"], level, "rise")
            late[name] = (float(np.median(np.diff(edges))), float(wave["v(vctrl)"][0]))
    return late


# band arithmetic

def _frequencies(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FixtureError(f"{name} must be a list of frequencies, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FixtureError(f"{name} holds a frequency that is not finite and positive: {values.tolist()}")
    return values


def _band_set(bottoms, tops):
    bottoms = _frequencies("bottoms", bottoms)
    tops = _frequencies("tops", tops)
    if bottoms.size != tops.size:
        raise FixtureError(f"{bottoms.size} bottom frequencies against {tops.size} top frequencies")
    if np.any(bottoms >= tops):
        code = int(np.argmax(bottoms >= tops))
        raise FixtureError(f"code {code} has its bottom {bottoms[code]:.6g} Hz at or above its top {tops[code]:.6g} Hz")
    return bottoms, tops


def cover(bottoms, tops, target=TARGET):
    """Lowest and highest frequency of the codes that cover target without a gap.

    The walk starts at the codes that cover target and takes the next code down or
    up for as long as it overlaps the last one taken.
    """
    bottoms, tops = _band_set(bottoms, tops)
    covering = np.flatnonzero((bottoms <= target) & (target <= tops))
    if covering.size == 0:
        raise FixtureError(f"no code covers {target / 1e6:.1f} MHz: bottoms "
                           f"{np.round(bottoms / 1e6, 1).tolist()}, tops {np.round(tops / 1e6, 1).tolist()} MHz")
    low, high = int(covering[0]), int(covering[-1])
    while low > 0 and tops[low - 1] >= bottoms[low]:
        low -= 1
    while high < tops.size - 1 and bottoms[high + 1] <= tops[high]:
        high += 1
    return float(np.min(bottoms[low:high + 1])), float(np.max(tops[low:high + 1]))


def cover_high(bottoms, tops, target=TARGET):
    """Highest frequency of the codes that cover target without a gap, from the upper codes of a
    band set alone, as cover gives it on the whole set.

    The codes given run up to the highest one, and the lowest of them must start at or below
    target. The highest code that covers target is then among them, and so is the walk up from it.
    A code left out could change the result only if its band held all of the lowest one given,
    and then cover would read higher or succeed where this fails, never the reverse.
    """
    bottoms, tops = _band_set(bottoms, tops)
    if bottoms[0] > target:
        raise FixtureError(f"the lowest code given starts at {bottoms[0] / 1e6:.1f} MHz, above "
                           f"{target / 1e6:.1f} MHz, so the code that covers it may not be among them")
    return cover(bottoms, tops, target)[1]


def overlap_min_pct(bottoms, tops):
    """Least overlap of adjacent codes, 100*(f_top(k-1)/f_bottom(k) - 1), negative for a gap."""
    bottoms, tops = _band_set(bottoms, tops)
    if bottoms.size < 2:
        raise FixtureError("an overlap needs at least two codes")
    return float(np.min(100 * (tops[:-1] / bottoms[1:] - 1)))


def nearest_code(frequencies, target=TARGET):
    """Code whose frequency is nearest target, ties to the higher code as the band search takes it."""
    frequencies = _frequencies("frequencies", frequencies)
    distance = np.abs(frequencies - target)
    return int(np.flatnonzero(distance == distance.min())[-1])


def hold_pct(bottom, top, target=TARGET):
    """Margin of one code around target, 100*(min(f_top/target, target/f_bottom) - 1)."""
    bottom, top = _band_set([bottom], [top])
    return float(100 * (min(top[0] / target, target / bottom[0]) - 1))


# start-up arithmetic

def running_mean(time, values, width):
    """Mean of values over a centred window of `width` seconds, on a grid of width/10."""
    time, values = measure._waveform(time, values)
    width = measure._positive("width", width)
    if time[-1] - time[0] < 2 * width:
        raise FixtureError(f"record of {(time[-1] - time[0]) * 1e9:.3g} ns is too short "
                           f"for a {width * 1e9:.3g} ns mean")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    grid = np.arange(time[0] + width / 2, time[-1] - width / 2, width / 10)
    mean = (np.interp(grid + width / 2, time, area) - np.interp(grid - width / 2, time, area)) / width
    return grid, mean


def running_since(edges, end, ratio):
    """Time of the first rising edge after which every CKV period is within `ratio` of
    the one before and the edges go on to the end of the record."""
    edges = measure._times("edges", edges, minimum=3)
    periods = np.diff(edges)
    if end - edges[-1] > 2 * periods[-1]:
        raise FixtureError(f"CKV stops at {edges[-1] * 1e9:.2f} ns, {(end - edges[-1]) * 1e9:.2f} ns before "
                           "the end of the record")
    steady = np.abs(periods[1:] / periods[:-1] - 1) <= ratio
    if not steady[-1]:
        raise FixtureError(f"CKV's last periods are {periods[-2] * 1e12:.1f} and {periods[-1] * 1e12:.1f} ps, "
                           "the ring is not running steadily at the end of the record")
    unsteady = np.flatnonzero(~steady)
    return float(edges[0] if unsteady.size == 0 else edges[unsteady[-1] + 2])


def report(bench, figures, alone=False):
    """Prints the figures of one bench run, or exits non-zero with the reason it failed."""
    setup = None
    try:
        setup = Setup(bench, alone)
        result = figures(setup)
        result["cpu_s"] = setup.cpu_seconds()
        bad = [name for name, value in result.items() if not np.isfinite(value)]
        if bad:
            raise FixtureError(f"figures that are not finite: {', '.join(bad)}")
    except FAILURES as error:
        if setup:
            print(f"cpu_s = {setup.cpu_seconds():.6g}")
        sys.exit(f"{bench}: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
