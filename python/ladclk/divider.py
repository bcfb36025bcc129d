import os
import sys

import numpy as np

from ladclk import measure
from ladclk.loop import LoopError, Setup, bits, kit_cells, run_ngspice

RATIOS = range(12, 19)
CODE_BITS = 5
BINS = 16
BAND_FASTEST = 7
EDGE = 100e-12
SOURCE_OHMS = 50
VCTRL_OHMS = 1e3
RESET_RELEASE = 1e-9
MERGE = 1e-9
SETTLED_MINIMUM = 3

# short runs that set the time step
PERIOD_RUN = 10e-9
PERIOD_STEP = 25e-12
PERIOD_SETTLE = 4e-9
PROBE = 12e-9
STEPS_PER_CKV = (10, 20)
ITERATIONS_LIMIT = 12

# closed-loop schedule, in CKV periods unless stated
FIRST_LAUNCH = 40e-9
FIRST_STOP = 2e-9
REFERENCE_LOW = 4e-9
DATA_LEAD = 100e-12
SETUP = 1e-9
STOP_MARGIN = 1.5
CANDIDATE_GAP = 4
PERIOD_EDGES = (20, 50)
TAIL_COUNTS = 2.2
STEP_PAIRS = ((15, 16), (12, 18))
HELD_CODES = (13, 14, 17)
HELD_COUNTS = 5
STEP_COUNTS = 2
HELD_TARGET = 0.5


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


def grid_candidates(old, new):
    """Where, in CKV periods from the start of the count that holds a change, the
    second end of count after it may lie, as (earliest, latest) groups.

    Either count may divide by the old or the new ratio. Sums closer than
    CANDIDATE_GAP periods form one group, because the ring's period in a run with ten
    points a period wanders by about 2%.
    """
    n_old, n_new = ratio_for(old), ratio_for(new)
    groups = []
    for length in sorted({2 * n_old, n_old + n_new, 2 * n_new}):
        if groups and length - groups[-1][1] < CANDIDATE_GAP:
            groups[-1] = (groups[-1][0], length)
        else:
            groups.append((length, length))
    return groups


def probe_counts(log):
    """Transient iterations and time points from ngspice's rusage lines."""
    found = {}
    for line in log.splitlines():
        for key in ("Transient iterations", "Transient timepoints"):
            if line.startswith(key + " ="):
                try:
                    found[key] = int(line.split("=")[1])
                except ValueError:
                    raise measure.MeasurementError(f"garbled rusage line {line!r}") from None
    missing = [key for key in ("Transient iterations", "Transient timepoints") if key not in found]
    if missing:
        raise measure.MeasurementError(f"no rusage line for {', '.join(missing)}")
    if found["Transient timepoints"] <= 0 or found["Transient iterations"] < found["Transient timepoints"]:
        raise measure.MeasurementError(f"rusage gives {found['Transient iterations']} iterations for "
                                       f"{found['Transient timepoints']} time points")
    return found["Transient iterations"], found["Transient timepoints"]


def steps_per_ckv(iterations, timepoints):
    """Time points a CKV period for the step run, from the probe's Newton iterations.

    At twenty points a period every corner converges in about six iterations a point,
    so halving the step pays only where the probe needs more than twelve.
    """
    iterations = measure._positive("iterations", iterations)
    timepoints = measure._positive("time points", timepoints)
    coarse, fine = STEPS_PER_CKV
    return fine if iterations / timepoints > ITERATIONS_LIMIT else coarse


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


def driven(name, points, vdd):
    """A bench source through 50 Ohm into a kit inverter; the source is the inverse."""
    inverse = [(at, 1 - level) for at, level in points]
    return [pwl(f"v{name}", f"{name}_src", inverse, vdd),
            f"r{name} {name}_src {name}_in {SOURCE_OHMS}",
            f"x{name}_drv {name}_in 0 0 vdig vdig {name} sky130_fd_sc_hd__inv_2"]


def circuit(setup, first_code, first_launch, stop):
    vdd = setup.vdd
    lines = ["ladclk divider at the ring's fastest", f".include {setup.header}", f".include {kit_cells()}"]
    lines += [f".include {path}" for path in setup.blocks]

    # counting needs the order of the edges, not their shape, so trtol=25 lets the step sit
    # at its limit. Device bypass is left off, because at ff it starts the ring 50% slow
    # and takes 500 ns to recover.
    lines += [".option method=trap klu trtol=25"]

    # supplies, and VCTRL at the top through its source
    lines += [f"vsup vsup 0 {vdd}", "rsup vsup vdda 1", f"vdig vdig 0 {vdd}",
              f"rctl vdda vctrl {VCTRL_OHMS:g}", "xlpf vctrl 0 ladclk_lpf"]

    # static bits
    ties = [("en", 1)] + [(f"band{k}", b) for k, b in enumerate(bits(BAND_FASTEST, 3))]
    ties += [("high", 1), ("low", 0)]
    for index, (name, value) in enumerate(ties):
        high, low = (name, f"{name}_unused") if value else (f"{name}_unused", name)
        lines.append(f"xtie{index} 0 0 vdig vdig {high} {low} sky130_fd_sc_hd__conb_1")

    # ring, its pump reference and its loads
    lines += ["xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco",
              "xpump ibcp ibcp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 "
              "ps=41.22 $ the pump's reference diode, as in ladclk_cp",
              "xbuf vdda 0 ckv en ckout ladclk_buf", "cout ckout 0 100f"]

    # divider and the loads on CKFB
    lines += ["xdiv vdda 0 ckv ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ckfb ladclk_div",
              "xpfd vdda 0 ckref ckfb up upb dn dnb ladclk_pfd",
              "xlogic ckfb low high 0 0 vdig vdig logic_q sky130_fd_sc_hd__dfrtp_1"]

    # reference, reset and data into the NDIV flops; CKREF idles high
    reference = [(first_launch, 0), (first_launch + REFERENCE_LOW, 1)]
    lines += driven("ckref", levels(reference, 1, stop), vdd)
    lines += driven("rstb", levels([(RESET_RELEASE, 1)], 0, stop), vdd)
    for bit in range(CODE_BITS):
        level = (first_code >> bit) & 1
        lines += driven(f"d{bit}", [(0.0, level), (stop, level)], vdd)
        lines.append(f"xflop{bit} ckref d{bit} rstb 0 0 vdig vdig ndiv{bit} sky130_fd_sc_hd__dfrtn_1")

    names = ["v(ckv)", "v(ckfb)"] + [f"v(ndiv{bit})" for bit in range(CODE_BITS)]
    return lines, names


def probe_deck(setup, length, step, data):
    lines, names = circuit(setup, RATIOS[0], length + 1e-9, length)
    lines += [f".save {' '.join(names)}", f".tran {step:.4g} {length:.6g} 0 {step:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {data} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def control(vdd, ckv_period, changes, first_code):
    """Control lines that stop the run after each change, find the CKFB edge that
    starts the second count after it, and place the next change at its share of a
    count from the latest CKFB edge by altering the CKREF and data sources."""
    level = f"{vdd / 2:.4g}"

    def wait(until):
        return ["delete all", f"let wait = {until}", "stop when time > $&wait", "resume"]

    def last_edge(name):
        return [f"meas tran {name} when v(ckfb)={level} rise=last"]

    lines = [f"stop when time > {FIRST_LAUNCH + FIRST_STOP + 2 * RATIOS[-1] * ckv_period:.6g}", "run",
             f"meas tran changed when v(ndiv2)={level} rise=1",
             f"let delay = changed - {FIRST_LAUNCH:.6g}"]
    lines += last_edge("edge")

    # the ring's period in this run, because the time step moves it by about 2%
    lines += [f"meas tran early when v(ckv)={level} rise={PERIOD_EDGES[0]}",
              f"meas tran late when v(ckv)={level} rise={PERIOD_EDGES[1]}",
              f"let period = (late - early) / {PERIOD_EDGES[1] - PERIOD_EDGES[0]}"]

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
                  f"let data = now + {DATA_LEAD:.6g}", f"let settled = data + {EDGE:.6g}",
                  f"let rising = launch + {EDGE:.6g}", f"let back = launch + {REFERENCE_LOW:.6g}",
                  f"let high = back + {EDGE:.6g}"]
        for bit in range(CODE_BITS):
            before, after = (old >> bit) & 1, (code >> bit) & 1
            if before != after:
                lines.append(f"alter @vd{bit}[pwl] = [ 0 {vdd * (1 - before):.4g} $&data {vdd * (1 - before):.4g} "
                             f"$&settled {vdd * (1 - after):.4g} ]")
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
    lines = wait("launch + delay + 5e-11") + last_edge("start") + ["let found = 0"]
    for earliest, latest in grid_candidates(old, new):
        lines += ["if found = 0"] + wait(f"start + {latest + STOP_MARGIN:g} * period") + last_edge("edge")
        lines += [f"if edge > start + {earliest - CANDIDATE_GAP / 2:g} * period", "let found = 1", "end", "end"]
    lines += ["if found = 0", f"echo divider: change {number} finds no CKFB edge that ends a count", "end"]
    return lines


def steps_deck(setup, ckv_period, step, data):
    changes = plan()
    first = STEP_PAIRS[0][0]
    longest = (2 * RATIOS[-1] + HELD_COUNTS * RATIOS[-1]) * ckv_period
    stop = FIRST_LAUNCH + 2 * longest + len(changes) * longest
    lines, names = circuit(setup, first, FIRST_LAUNCH, stop)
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


def probe(setup):
    """CKV period, from a run with a fine step, and time points a period for the step
    run, from the Newton iterations of a short run at ten points a period."""
    text, names = probe_deck(setup, PERIOD_RUN, PERIOD_STEP, "period.txt")
    cpu = run_ngspice(setup.folder, "period", text)
    wave = measure.load_wrdata(setup.folder / "period.txt", names)
    period = 1 / measure.frequency(wave["time"], wave["v(ckv)"], setup.vdd / 2, start=PERIOD_SETTLE)

    text, _ = probe_deck(setup, PROBE, period / STEPS_PER_CKV[0], "probe.txt")
    cpu += run_ngspice(setup.folder, "probe", text)
    iterations, timepoints = probe_counts((setup.folder / "probe.log").read_text())
    return period, steps_per_ckv(iterations, timepoints), iterations / timepoints, cpu


def judge(setup, ckv_period, step):
    """Counted ratios, allowed ratios, change offsets and ring frequency of the step run."""
    text, names, codes = steps_deck(setup, ckv_period, step, "steps.txt")
    cpu = run_ngspice(setup.folder, "steps", text, expected=(PAUSE, STALE))
    log = (setup.folder / "steps.log").read_text()
    check_pauses(log)
    lost = [line for line in log.splitlines()
            if "finds no CKFB edge" in line or "is placed too late" in line]
    if lost:
        raise DividerError(f"the closed-loop schedule lost the CKFB grid: {lost[0]}")
    wave = measure.load_wrdata(setup.folder / "steps.txt", names)
    time = wave["time"]
    level = setup.vdd / 2
    ckv = measure.crossings(time, wave["v(ckv)"], level, "rise", minimum=2)
    ckfb = measure.crossings(time, wave["v(ckfb)"], level, "rise", minimum=2)
    initial, events = code_events(time, [wave[f"v(ndiv{bit})"] for bit in range(CODE_BITS)], level)
    seen = [new for _, _, _, new in events]
    if seen != codes:
        raise DividerError(f"{len(codes)} codes launched, NDIV shows {len(seen)} changes ({seen[:6]}...)")

    # judged from the first launch on, the reset code's periods are start-up
    judged = ckfb[ckfb >= events[0][0] - RATIOS[-1] * ckv_period]

    # a CKFB edge after the last CKV edge of the record closes no period that can be counted
    judged = judged[judged < ckv[-1]]
    ratios = period_counts(ckv, judged)
    allowed = allowed_ratios(judged, initial, events)
    for index in wrong_periods(ratios, allowed):
        print(f"wrong period at {judged[index] * 1e9:.3f} ns: {ratios[index]}, allowed "
              f"{sorted(allowed[index])}", file=sys.stderr)
    frequency = (ckv.size - 1) / (ckv[-1] - ckv[0])
    return ratios, allowed, change_offsets(judged, events), frequency, cpu


def run():
    if not os.environ.get("SIGNOFF_HEADER"):
        raise DividerError("run through signoff (signoff sim CONFIG divider), which sets SIGNOFF_HEADER")
    setup = Setup()
    ckv_period, points, probe_iterations, cpu = probe(setup)
    ratios, allowed, offsets, frequency, steps_cpu = judge(setup, ckv_period, ckv_period / points)
    cpu += steps_cpu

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
        "ring_mhz": frequency / 1e6,
        "offsets_hit": hit,
    }
    for (old, new), count in hits.items():
        shares = [share for a, b, share in offsets if (a, b) == (old, new)]
        print(f"offsets {old} to {new}: {' '.join(f'{share:.3f}' for share in sorted(shares))}", file=sys.stderr)
        figures[f"offsets_{old}_{new}"] = count
    for n in RATIOS:
        figures[f"settled_n{n}"] = settled[n]
    figures["probe_iterations_per_point"] = probe_iterations
    figures["steps_per_ckv"] = points
    figures["cpu_s"] = cpu
    return figures


def main():
    try:
        figures = run()
    except (DividerError, LoopError, measure.MeasurementError) as error:
        sys.exit(f"divider: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
