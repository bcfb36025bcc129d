import os
import sys

import numpy as np

from ladclk import measure
from ladclk.blocks import kit_cells
from ladclk.spicerun import LoopError, run_ngspice
from ladclk.vcofixture import FixtureError, Setup, circuit as ring_circuit, point_lines, read_point

RATIOS = range(12, 19)
CODE_BITS = 5
BINS = 16
BAND_FASTEST = 7
EDGE = 100e-12
SOURCE_OHMS = 50
CLOCK_START = 1e-9
MERGE = 1e-9
SETTLED_MINIMUM = 3

# the divider is clocked this much faster than the ring at its fastest
MARGIN = 1.2

# ring run: a period guess that gives the fastest corner about 60 steps a cycle and the
# slowest at least ten periods after settling
RING_GUESS = 1.0e-9
RING_STEPS = 100
VCTRL_TOLERANCE = 10e-3

# step run
# the step sits at its limit. Against 20 or 40 steps a CKV period at tt, ss, ss_rlow and ff_hot, CKFB
# edges come 25 to 31 ps late on average at ten steps and at most 39 to 53 ps off. Six steps cost
# 0.62 to 0.67 of ten when warm but put single edges up to 120 ps off, a fifth of the fastest CKV
# period, so every corner keeps ten.
STEPS_PER_CKV = 10
CLOCK_TOLERANCE = 1e-3
SWING = 0.1

# closed-loop schedule, in CKV periods unless stated
FIRST_LAUNCH = 40e-9
FIRST_STOP = 2e-9
REFERENCE_LOW = 4e-9
SETUP = 1e-9
STOP_MARGIN = 0.5
TAIL_COUNTS = 2.2
STEP_PAIRS = ((15, 16), (12, 18))
HELD_CODES = (13, 14, 17)
HELD_COUNTS = 5
STEP_COUNTS = 2
HELD_TARGET = 0.5


# the blocks of a run by hand, the detector being CKFB's load
HAND_CELLS = ("vco", "cp", "lpf", "buf", "div", "pfd")


class DividerError(RuntimeError):
    pass


def ratio_for(code):
    """Ratio that the divider must give for a code, out-of-range codes clamped."""
    return min(max(int(code), RATIOS[0]), RATIOS[-1])


# counting

def period_counts(ckv_edges, ckfb_edges):
    """CKV rising edges in each CKFB period.

    Each CKFB edge is tied to the CKV edge that launched it, so the divider's own
    delay never splits a CKV edge between two periods. That delay may move by at
    most a quarter of a CKV period over the record.
    """
    ckv = measure._times("CKV edges", ckv_edges, minimum=2)
    ckfb = measure._times("CKFB edges", ckfb_edges, minimum=2)
    if ckfb[0] < ckv[0] or ckfb[-1] >= ckv[-1]:
        raise measure.MeasurementError(
            f"CKFB edges {ckfb[0]:.9g} to {ckfb[-1]:.9g} s reach outside the CKV edges "
            f"{ckv[0]:.9g} to {ckv[-1]:.9g} s")
    before = np.searchsorted(ckv, ckfb, side="right") - 1
    phase = (ckfb - ckv[before]) / (ckv[before + 1] - ckv[before])

    # circular mean, so that a delay of about one CKV period does not wrap
    mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    spread = (phase - mean + 0.5) % 1.0 - 0.5
    if np.max(np.abs(spread)) >= 0.25:
        index = int(np.argmax(np.abs(spread)))
        raise measure.MeasurementError(
            f"CKFB edge {index} at {ckfb[index]:.9g} s sits {spread[index]:+.2f} CKV periods from the "
            "others' delay, so its CKV edge cannot be told")
    launching = before + np.round(phase - mean).astype(int)
    return np.diff(launching)


def code_events(time, levels, threshold, merge=MERGE):
    """Initial NDIV code and its changes as (first, last, old, new).

    Bit crossings less than `merge` after the first crossing of a change belong to
    that change. A change that ends on the old code is dropped.
    """
    if len(levels) != CODE_BITS:
        raise measure.MeasurementError(f"{len(levels)} NDIV bits, {CODE_BITS} are needed")
    merge = measure._positive("merge", merge)
    crossings = []
    for bit, wave in enumerate(levels):
        for edge in ("rise", "fall"):
            crossings += [(t, bit) for t in measure.crossings(time, wave, threshold, edge)]
    crossings.sort()
    code = sum(1 << bit for bit, wave in enumerate(levels) if wave[0] >= threshold)
    initial = code
    events = []
    index = 0
    while index < len(crossings):
        first = crossings[index][0]
        old = code
        while index < len(crossings) and crossings[index][0] - first < merge:
            code ^= 1 << crossings[index][1]
            last = crossings[index][0]
            index += 1
        if code != old:
            events.append((first, last, old, code))
    return initial, events


def allowed_ratios(ckfb_edges, initial, events):
    """Ratios that each CKFB period may take.

    The period in which NDIV changes and the next may divide by the old or the new
    N, and from the second end of count after the change the new N must hold. A
    change must fall after the first end of count of the one before it, or the
    periods cannot be judged.
    """
    ckfb = measure._times("CKFB edges", ckfb_edges, minimum=2)
    periods = ckfb.size - 1
    allowed = [None] * periods

    def narrow(index, ratios):
        if 0 <= index < periods:
            allowed[index] = set(ratios) if allowed[index] is None else allowed[index] & set(ratios)

    ends = [int(np.searchsorted(ckfb, first, side="right")) for first, _, _, _ in events]
    for index in range(periods):
        if not events or index + 1 < ends[0]:
            narrow(index, [ratio_for(initial)])
    for number, (first, _, old, new) in enumerate(events):
        end = ends[number]
        if end + 2 > ckfb.size - 1:
            raise measure.MeasurementError(
                f"CKFB ends at {ckfb[-1]:.9g} s, before the change at {first:.9g} s is settled")
        if number + 1 < len(events):
            following = ends[number + 1]
            if following - 1 < end + 1:
                raise measure.MeasurementError(
                    f"NDIV changes at {first:.9g} s and {events[number + 1][0]:.9g} s are too close to judge")
            last = max(end + 1, following - 2)
        else:
            last = periods - 1
        narrow(end - 1, [ratio_for(old), ratio_for(new)])
        narrow(end, [ratio_for(old), ratio_for(new)])
        for index in range(end + 1, last + 1):
            narrow(index, [ratio_for(new)])
    for index, ratios in enumerate(allowed):
        if not ratios:
            raise measure.MeasurementError(f"CKFB period {index} has no ratio that the changes allow")
    return allowed


def wrong_periods(ratios, allowed):
    """Indices of the periods whose ratio is not allowed."""
    ratios = np.asarray(ratios)
    if ratios.shape != (len(allowed),):
        raise measure.MeasurementError(f"{ratios.size} ratios for {len(allowed)} periods")
    return [index for index, ratio in enumerate(ratios) if int(ratio) not in allowed[index]]


def change_offsets(ckfb_edges, events):
    """Where each change starts, as a share of the CKFB period that holds it.

    Returns (old, new, share) for every change inside the record.
    """
    ckfb = measure._times("CKFB edges", ckfb_edges, minimum=2)
    result = []
    for first, _, old, new in events:
        end = int(np.searchsorted(ckfb, first, side="right"))
        if 1 <= end < ckfb.size:
            result.append((old, new, (first - ckfb[end - 1]) / (ckfb[end] - ckfb[end - 1])))
    return result


def covered_bins(shares, bins=BINS):
    """How many of `bins` equal parts of a count hold at least one share."""
    shares = np.asarray(shares, dtype=float)
    if np.any((shares < 0) | (shares >= 1)):
        raise measure.MeasurementError("a share lies outside 0 to 1")
    return len(set(np.floor(shares * bins).astype(int)))


# schedule

def targets(bins=BINS):
    """Share of a count at the centre of each offset bin."""
    return [(index + 0.5) / bins for index in range(bins)]


def plan():
    """Codes that the run launches after the first, as (code, target share, counts held).

    Each pair alternates so that both directions meet every bin once, and the held
    codes sit between the pairs so that every N is counted while settled.
    """
    (a, b), (c, d) = STEP_PAIRS
    changes = []
    for share in targets():
        changes += [(b, share, STEP_COUNTS), (a, share, STEP_COUNTS)]
    for code in HELD_CODES:
        changes.append((code, HELD_TARGET, HELD_COUNTS))
    changes.append((c, HELD_TARGET, STEP_COUNTS))
    for share in targets():
        changes += [(d, share, STEP_COUNTS), (c, share, STEP_COUNTS)]
    return changes


def second_ends(old, new):
    """Where, in CKV periods from the start of the count that holds a change, the second
    end of count after it may lie, and a length that every first end of count falls short of.

    Either count may divide by the old or the new ratio. The run stops just after each
    length in turn, so that the next change can be placed early in the count that follows.
    """
    n_old, n_new = ratio_for(old), ratio_for(new)
    lengths = sorted({2 * n_old, n_old + n_new, 2 * n_new})
    return lengths, (max(n_old, n_new) + lengths[0]) / 2


def clock_check(time, ckv, vdd, frequency, start):
    """CKV's frequency from `start` on, failing unless it is the clock asked for and every
    period swings from rail to rail."""
    edges = measure.crossings(time, ckv, vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasurementError(f"CKV has {edges.size} rising edges after {start * 1e9:.1f} ns")
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(measured / frequency - 1) > CLOCK_TOLERANCE:
        raise measure.MeasurementError(f"CKV runs at {measured / 1e6:.2f} MHz, not the {frequency / 1e6:.2f} MHz "
                                       "of its source")
    inside = (time >= edges[0]) & (time <= edges[-1])
    cycle = np.searchsorted(edges, time[inside], side="right") - 1
    low = np.full(edges.size - 1, np.inf)
    high = np.full(edges.size - 1, -np.inf)
    np.minimum.at(low, np.minimum(cycle, edges.size - 2), ckv[inside])
    np.maximum.at(high, np.minimum(cycle, edges.size - 2), ckv[inside])
    short = np.flatnonzero((low > SWING * vdd) | (high < (1 - SWING) * vdd))
    if short.size:
        index = int(short[0])
        raise measure.MeasurementError(f"CKV swings {low[index]:.3f} to {high[index]:.3f} V in its period at "
                                       f"{edges[index] * 1e9:.3f} ns, not rail to rail")
    return measured


def offsets_hit(offsets):
    """Bins reached by the direction of a step pair that reaches fewest, with each direction's count."""
    hits = {}
    for first, second in STEP_PAIRS:
        for old, new in ((first, second), (second, first)):
            hits[(old, new)] = covered_bins([share for a, b, share in offsets if (a, b) == (old, new)])
    return min(hits.values()), hits


# decks

def levels(events, initial, stop):
    """PWL pairs of a logic level that starts at `initial` and follows (time, level)
    events, each with an EDGE ramp."""
    points = [(0.0, initial)]
    value = initial
    for at, level in events:
        if level != value and at < stop - EDGE:
            points += [(at, value), (at + EDGE, level)]
            value = level
    points.append((stop, value))
    return points


def pwl(name, node, points, vdd):
    text = " ".join(f"{at:.6g} {vdd * level:.4g}" for at, level in points)
    return f"{name} {node} 0 pwl({text})"


def driven(name, points, vdd, cell="sky130_fd_sc_hd__inv_2"):
    """A bench source through 50 Ohm into a kit inverter; the source is the inverse."""
    inverse = [(at, 1 - level) for at, level in points]
    return [pwl(f"v{name}", f"{name}_src", inverse, vdd),
            f"r{name} {name}_src {name}_in {SOURCE_OHMS}",
            f"x{name}_drv {name}_in 0 0 vdig vdig {name} {cell}"]


def circuit(setup, frequency, first_code, first_launch, stop):
    vdd = setup.vdd
    lines = ["ladclk divider clocked above the ring's fastest", f".include {setup.header}", f".include {kit_cells()}"]
    lines += [f".include {path}" for path in setup.netlists]

    # counting needs the order of the edges, not their shape, so trtol=25 lets the step sit
    # at its limit
    lines += [".option method=trap klu trtol=25"]
    lines += [f"vsup vsup 0 {vdd}", "rsup vsup vdda 1", f"vdig vdig 0 {vdd}"]

    # static bits
    ties = [("en", 1), ("high", 1), ("low", 0)]
    for index, (name, value) in enumerate(ties):
        high, low = (name, f"{name}_unused") if value else (f"{name}_unused", name)
        lines.append(f"xtie{index} 0 0 vdig vdig {high} {low} sky130_fd_sc_hd__conb_1")

    # CKV from a sine through the source's 50 Ohm into a kit clock buffer, whose output stage
    # is about the ring's own (n 2 um, p 4 um). A sine has no breakpoints, so the step stays
    # at its limit and the buffer makes the edges.
    lines += [f"vclock clock_source 0 sin({vdd / 2:.4g} {vdd / 2:.4g} {frequency:.6g} 0 0 90)",
              f"rclock clock_source clock_in {SOURCE_OHMS}",
              "xclock clock_in 0 0 vdda vdda ckv sky130_fd_sc_hd__clkbuf_4"]

    # loads on CKV and CKFB
    lines += ["xbuf vdda 0 ckv en ckout ladclk_buf", "cout ckout 0 100f",
              "xdiv vdda 0 ckv ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckfb ladclk_div",
              "xpfd vdda 0 ckref ckfb up upb dn dnb ladclk_pfd",
              "xlogic ckfb low high 0 0 vdig vdig logic_q sky130_fd_sc_hd__dfrtp_1"]

    # CKREF idles high and falls at each launch
    reference = [(first_launch, 0), (first_launch + REFERENCE_LOW, 1)]
    lines += driven("ckref", levels(reference, 1, stop), vdd)

    # NDIV starts at the reset code 0 and changes at each launch. Each bit is driven by an
    # inv_1, the output stage of the kit's dfrtn_1, because only that stage of a launching flop
    # reaches the divider, and five whole flops cost a quarter of the run.
    for bit in range(CODE_BITS):
        bits = [(first_launch, (first_code >> bit) & 1)]
        lines += driven(f"ndiv{bit}", levels(bits, 0, stop), vdd, cell="sky130_fd_sc_hd__inv_1")

    names = ["v(ckv)", "v(ckfb)"] + [f"v(ndiv{bit})" for bit in range(CODE_BITS)]
    return lines, names


def control(vdd, ckv_period, changes, first_code):
    """Control lines that stop the run after each change, find the CKFB edge that
    starts the second count after it, and place the next change at its share of a
    count from the latest CKFB edge by altering the CKREF and NDIV sources."""
    level = f"{vdd / 2:.4g}"

    def wait(until):
        return ["delete all", f"let wait = {until}", "stop when time > $&wait", "resume"]

    def last_edge(name):
        return [f"meas tran {name} when v(ckfb)={level} rise=last"]

    lines = [f"stop when time > {FIRST_LAUNCH + FIRST_STOP + 2 * RATIOS[-1] * ckv_period:.6g}", "run",
             f"meas tran changed when v(ndiv2)={level} rise=1",
             f"let delay = changed - {FIRST_LAUNCH:.6g}"]
    lines += last_edge("edge") + [f"let period = {ckv_period:.9g}"]

    old = first_code
    previous = None
    held = STEP_COUNTS
    for number, (code, share, hold) in enumerate(changes, start=1):
        if previous is not None:
            lines += find_second_end(previous, old, number - 1, wait, last_edge)

        # a held code waits out its counts, and an early share goes into the next count
        count = ratio_for(old)
        if held > STEP_COUNTS:
            lines += wait(f"edge + {(held - STEP_COUNTS) * count + STOP_MARGIN:g} * period") + last_edge("edge")
        lines += ["let now = time[length(time) - 1]",
                  f"let launch = edge + {share * count:.6g} * period - delay",
                  f"if launch < now + {SETUP:.6g}", f"let launch = launch + {count} * period", "end"]

        # next change
        lines += [f"if launch < now + {SETUP / 2:.6g}", f"echo divider: change {number} is placed too late", "end",
                  f"let rising = launch + {EDGE:.6g}", f"let back = launch + {REFERENCE_LOW:.6g}",
                  f"let high = back + {EDGE:.6g}"]
        for bit in range(CODE_BITS):
            before, after = (old >> bit) & 1, (code >> bit) & 1
            if before != after:
                lines.append(f"alter @vndiv{bit}[pwl] = [ 0 {vdd * (1 - before):.4g} $&launch {vdd * (1 - before):.4g} "
                             f"$&rising {vdd * (1 - after):.4g} ]")
        lines.append(f"alter @vckref[pwl] = [ 0 0 $&launch 0 $&rising {vdd:.4g} $&back {vdd:.4g} $&high 0 ]")
        lines.append(f"echo divider: change {number} to {code} edge $&edge launch $&launch")
        previous, old, held = old, code, hold

    # the last change settles and two more counts close
    lines += find_second_end(previous, old, len(changes), wait, last_edge)
    lines += wait(f"edge + {TAIL_COUNTS * ratio_for(old):g} * period")
    return lines


def find_second_end(old, new, number, wait, last_edge):
    """Lines that stop just after change `number`, take the CKFB edge before it as the
    start of its count, and stop at each possible second end of count until one is seen."""
    lengths, beyond = second_ends(old, new)
    lines = wait("launch + delay + 5e-11") + last_edge("start") + ["let found = 0"]
    for length in lengths:
        lines += ["if found = 0"] + wait(f"start + {length + STOP_MARGIN:g} * period") + last_edge("edge")
        lines += [f"if edge > start + {beyond:g} * period", "let found = 1", "end", "end"]
    lines += ["if found = 0", f"echo divider: change {number} finds no CKFB edge that ends a count", "end"]
    return lines


def steps_deck(setup, frequency, data):
    changes = plan()
    first = STEP_PAIRS[0][0]
    ckv_period = 1 / frequency
    step = ckv_period / STEPS_PER_CKV
    longest = (2 * RATIOS[-1] + HELD_COUNTS * RATIOS[-1]) * ckv_period
    stop = FIRST_LAUNCH + 2 * longest + len(changes) * longest
    lines, names = circuit(setup, frequency, first, FIRST_LAUNCH, stop)
    lines += [f".save {' '.join(names)}", f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += control(setup.vdd, ckv_period, changes, first)
    lines += [f"wrdata {data} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, [first] + [code for code, _, _ in changes]


# runs

PAUSE = "doAnalyses: pause requested"
STALE = "doAnalyses: Too many iterations without convergence"


def check_pauses(log):
    """Number of stops in a closed-loop run, each of which must have paused it.

    ngspice reports the first stop after an operating point that needed gmin stepping
    with the iteration limit that the stepping recovered from, so that line is taken
    there and nowhere else.
    """
    lines = [line.strip() for line in log.splitlines()]
    stops = [index for index, line in enumerate(lines) if "condition met: stop" in line]
    if not stops:
        raise DividerError("the closed-loop run never stopped")
    for number, index in enumerate(stops):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if following != PAUSE and not (number == 0 and following == STALE):
            raise DividerError(f"stop {number + 1} of the closed-loop run ends in {following!r}")
    for index, line in enumerate(lines):
        if line.startswith("doAnalyses:") and index - 1 not in stops:
            raise DividerError(f"the closed-loop run failed: {line!r}")
    return len(stops)


def ring_fastest(setup):
    """CKV frequency of the drawn ring at code 7 with VCTRL held at VDD, through the
    oscillator fixture with its real loads."""
    vdd = setup.vdd
    lines = setup.preamble("ladclk divider, the ring at its fastest", kick=True)
    lines += ring_circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie", kick=True)
    lines += [".save v(ckv) v(vctrl) v(xvco.vref)", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += point_lines("ring", BAND_FASTEST, vdd, vdd / 2, "top", f"{RING_GUESS:.4g}", f"{vdd:.4f}",
                         steps=RING_STEPS)
    setup.run("ring", lines + [".endc", ".end"])
    frequency, vctrl, _ = read_point(setup.folder, "ring", vdd / 2)
    if abs(vctrl - vdd) > VCTRL_TOLERANCE:
        raise DividerError(f"VCTRL is {vctrl:.4f} V in the ring run, not VDD ({vdd:.4f} V)")
    return frequency


def judge(setup, frequency):
    """Counted ratios, allowed ratios, change offsets and CKV frequency of the step run."""
    text, names, codes = steps_deck(setup, frequency, "steps.txt")
    setup.cpu += run_ngspice(setup.folder, "steps", text, expected=(PAUSE, STALE))
    log = (setup.folder / "steps.log").read_text()
    check_pauses(log)
    lost = [line for line in log.splitlines()
            if "finds no CKFB edge" in line or "is placed too late" in line]
    if lost:
        raise DividerError(f"the closed-loop schedule lost the CKFB grid: {lost[0]}")
    wave = measure.load_wrdata(setup.folder / "steps.txt", names)
    time = wave["time"]
    level = setup.vdd / 2
    measured = clock_check(time, wave["v(ckv)"], setup.vdd, frequency, CLOCK_START)
    ckv = measure.crossings(time, wave["v(ckv)"], level, "rise", minimum=2)
    ckfb = measure.crossings(time, wave["v(ckfb)"], level, "rise", minimum=2)
    initial, events = code_events(time, [wave[f"v(ndiv{bit})"] for bit in range(CODE_BITS)], level)
    seen = [new for _, _, _, new in events]
    if seen != codes:
        raise DividerError(f"{len(codes)} codes launched, NDIV shows {len(seen)} changes ({seen[:6]}...)")

    # judged from the first launch on, the reset code's periods are start-up
    judged = ckfb[ckfb >= events[0][0] - RATIOS[-1] / frequency]

    # a CKFB edge after the last CKV edge of the record closes no period that can be counted
    judged = judged[judged < ckv[-1]]
    ratios = period_counts(ckv, judged)
    allowed = allowed_ratios(judged, initial, events)
    for index in wrong_periods(ratios, allowed):
        print(f"wrong period at {judged[index] * 1e9:.3f} ns: {ratios[index]}, allowed "
              f"{sorted(allowed[index])}", file=sys.stderr)
    return ratios, allowed, change_offsets(judged, events), measured


def run(setup):
    ring = ring_fastest(setup)
    ratios, allowed, offsets, measured = judge(setup, MARGIN * ring)

    wrong = wrong_periods(ratios, allowed)
    settled = {n: sum(1 for ratios_of in allowed if ratios_of == {n}) for n in RATIOS}
    short = [n for n, count in settled.items() if count < SETTLED_MINIMUM]
    if short:
        raise DividerError(f"fewer than {SETTLED_MINIMUM} settled periods at N = {short}: {settled}")
    hit, hits = offsets_hit(offsets)

    figures = {
        "count_errors": len(wrong),
        "ratio_errors": sum(1 for index in wrong if len(allowed[index]) == 1),
        "step_errors": sum(1 for index in wrong if len(allowed[index]) > 1),
        "n_periods_checked": len(ratios),
        "ring_fastest_mhz": ring / 1e6,
        "clock_mhz": MARGIN * ring / 1e6,
        "ckv_mhz": measured / 1e6,
        "offsets_hit": hit,
    }
    for (old, new), count in hits.items():
        shares = [share for a, b, share in offsets if (a, b) == (old, new)]
        print(f"offsets {old} to {new}: {' '.join(f'{share:.3f}' for share in sorted(shares))}", file=sys.stderr)
        figures[f"offsets_{old}_{new}"] = count
    for n in RATIOS:
        figures[f"settled_n{n}"] = settled[n]
    return figures


def main():
    setup = None
    try:
        # by hand as in signoff, the divider runs on the drawn ring alone
        if not os.environ.get("SIGNOFF_HEADER") and not os.environ.get("LADCLK_VCO"):
            raise DividerError("by hand, LADCLK_VCO must name the VCO's extraction (make extract); "
                               "signoff sets SIGNOFF_HEADER instead")
        setup = Setup("divider", cells=HAND_CELLS)
        figures = run(setup)
        figures["cpu_s"] = setup.cpu_seconds()
    except (DividerError, LoopError, FixtureError, measure.MeasurementError) as error:
        if setup:
            print(f"cpu_s = {setup.cpu_seconds():.6g}")
        sys.exit(f"divider: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
