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
STEPS_PER_CKV = 10
PRERUN = 40e-9
PRERUN_COARSE = 10e-9
PRERUN_STEP = 25e-12
PRERUN_SETTLE = 4e-9
PRERUN_LAUNCH = 36e-9
RESET_RELEASE = 1e-9
MERGE = 1e-9
SETTLED_MINIMUM = 3

# schedule, in CKV periods and shares of a count
FIRST_GRID_EDGE = 30
SAFE_SHARE = 0.5
LOAD_COUNTS = 2
START_PERIODS = 1
START_SHARE = 0.2
HOLD = 5.5
PHASE_GAP = 40
TAIL = 20
HELD_CODES = (13, 14, 17)
PAIRS = 16
STEP_PAIRS = ((15, 16), (12, 18))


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

def schedule(ckv_period, grid_edge, launch_delay):
    """Launches of the NDIV flops for each step run, and its stop time.

    Each run starts from reset (code 0, a count of 12) on the grid of CKFB edges
    that the pre-run found, so the first step of a pair can be placed at a known
    share of the count. The first code reaches the middle of a reset count, well
    after the divider's first ratio sample, so it takes hold two counts later. The
    first step of the pair lands just after that sample, and the pair then
    alternates at A + B + A/32 CKV periods. A round trip of two steps that land on
    the same side of the sample moves the next step by 1/16 of the count of A. A
    miscounted period moves every later step, so the offsets are measured, not
    taken from this plan. The held codes follow the first pair.
    """
    period = measure._positive("CKV period", ckv_period)
    grid = RATIOS[0]
    first = grid_edge / period
    while first < FIRST_GRID_EDGE:
        first += grid
    runs = []
    for number, (a, b) in enumerate(STEP_PAIRS):
        changes = [(first + SAFE_SHARE * grid, a)]
        at = first + LOAD_COUNTS * grid + START_PERIODS * a + START_SHARE * a
        spacing = a + b + a / 32
        for step in range(2 * PAIRS):
            changes.append((at, b if step % 2 == 0 else a))
            at += spacing
        at += PHASE_GAP - spacing
        if number == 0:
            for code in HELD_CODES:
                changes.append((at, code))
                at += HOLD * code
            stop = at + 1
        else:
            stop = at + TAIL
        runs.append(([(change * period - launch_delay, code) for change, code in changes], stop * period))
    return runs


def reference_periods(ckv_period):
    """CKREF period while each pair of codes alternates."""
    return [(first + second + first / 32) * ckv_period for first, second in STEP_PAIRS]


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


def deck(setup, launches, stop, step, data):
    vdd = setup.vdd
    lines = ["ladclk divider at the ring's fastest", f".include {setup.header}", f".include {kit_cells()}"]
    lines += [f".include {path}" for path in setup.blocks]
    # KLU, and trtol=25 with a tenth of a CKV period as the largest step, cut the CPU time
    # by three; counting needs the order of the edges, not their shape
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

    # reference, reset and data into the NDIV flops
    times = [at for at, _ in launches]
    falls = [(at, 0) for at in times]
    rises = [((a + b) / 2, 1) for a, b in zip(times, times[1:])]
    rises.append((times[-1] + (times[-1] - times[-2]) / 2 if len(times) > 1 else times[-1] + 10e-9, 1))
    lines += driven("ckref", levels(sorted(falls + rises), 1, stop), vdd)
    lines += driven("rstb", levels([(RESET_RELEASE, 1)], 0, stop), vdd)
    setups = [RESET_RELEASE / 2] + [at for at, _ in rises[:-1]]
    for bit in range(CODE_BITS):
        points = [(at, (code >> bit) & 1) for at, (_, code) in zip(setups, launches)]
        lines += driven(f"d{bit}", levels(points, 0, stop), vdd)
        lines.append(f"xflop{bit} ckref d{bit} rstb 0 0 vdig vdig ndiv{bit} sky130_fd_sc_hd__dfrtn_1")

    names = ["v(ckv)", "v(ckfb)"] + [f"v(ndiv{bit})" for bit in range(CODE_BITS)]
    lines += [f".save {' '.join(names)}", f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def prerun(setup):
    """Time step, CKV period, a CKFB edge of the reset count and the delay from a
    CKREF source edge to an NDIV change.

    The divider leaves its power-up state at a time that depends on the time step,
    so the pre-run and the step runs share one step, or the CKFB edges of the pre-run
    would not foretell those of the step runs.
    """
    cpu = 0
    text, _ = deck(setup, [(PRERUN_COARSE + 1e-9, 0)], PRERUN_COARSE, PRERUN_STEP, "prerun_coarse.txt")
    cpu += run_ngspice(setup.folder, "prerun_coarse", text)
    wave = measure.load_wrdata(setup.folder / "prerun_coarse.txt", ["v(ckv)"])
    step = 1 / measure.frequency(wave["time"], wave["v(ckv)"], setup.vdd / 2, start=PRERUN_SETTLE) / STEPS_PER_CKV

    text, names = deck(setup, [(PRERUN_LAUNCH, RATIOS[0])], PRERUN, step, "prerun.txt")
    cpu += run_ngspice(setup.folder, "prerun", text)
    wave = measure.load_wrdata(setup.folder / "prerun.txt", names)
    level = setup.vdd / 2
    period = 1 / measure.frequency(wave["time"], wave["v(ckv)"], level, start=PRERUN_SETTLE, stop=PRERUN_LAUNCH)
    ckfb = measure.crossings(wave["time"], wave["v(ckfb)"], level, "rise")
    ckfb = ckfb[ckfb < PRERUN_LAUNCH]
    if ckfb.size < 2 or abs((ckfb[-1] - ckfb[-2]) / period - RATIOS[0]) > 0.25:
        raise DividerError(f"the reset count gives no steady CKFB before {PRERUN_LAUNCH * 1e9:g} ns: "
                           f"edges at {ckfb * 1e9} ns")
    _, events = code_events(wave["time"], [wave[f"v(ndiv{bit})"] for bit in range(CODE_BITS)], level)
    if len(events) != 1:
        raise DividerError(f"the pre-run launch gave {len(events)} NDIV changes, not one")
    return step, period, float(ckfb[-1]), events[0][0] - PRERUN_LAUNCH, cpu


def judge(setup, name, launches, stop, step, ckv_period):
    """Counted ratios, allowed ratios and change offsets of one step run."""
    text, names = deck(setup, launches, stop, step, f"{name}.txt")
    cpu = run_ngspice(setup.folder, name, text)
    wave = measure.load_wrdata(setup.folder / f"{name}.txt", names)
    time = wave["time"]
    level = setup.vdd / 2
    ckv = measure.crossings(time, wave["v(ckv)"], level, "rise", minimum=2)
    ckfb = measure.crossings(time, wave["v(ckfb)"], level, "rise", minimum=2)
    initial, events = code_events(time, [wave[f"v(ndiv{bit})"] for bit in range(CODE_BITS)], level)
    if len(events) != len(launches):
        raise DividerError(f"{name}: {len(launches)} codes launched, {len(events)} NDIV changes seen")

    # judged from the first launch on, the reset code's periods are start-up
    judged = ckfb[ckfb >= events[0][0] - RATIOS[-1] * ckv_period]

    # a CKFB edge after the last CKV edge of the record closes no period that can be counted
    judged = judged[judged < ckv[-1]]
    ratios = period_counts(ckv, judged)
    allowed = allowed_ratios(judged, initial, events)
    for index in wrong_periods(ratios, allowed):
        print(f"{name}: wrong period at {judged[index] * 1e9:.3f} ns: {ratios[index]}, allowed "
              f"{sorted(allowed[index])}", file=sys.stderr)
    frequency = (ckv.size - 1) / (ckv[-1] - ckv[0])
    return ratios, allowed, change_offsets(judged, events), frequency, cpu


def run():
    if not os.environ.get("SIGNOFF_HEADER"):
        raise DividerError("run through signoff (signoff sim CONFIG divider), which sets SIGNOFF_HEADER")
    setup = Setup()
    step, ckv_period, grid_edge, launch_delay, cpu = prerun(setup)
    ratios, allowed, offsets, frequencies = [], [], [], []
    for (first, second), (launches, stop) in zip(STEP_PAIRS, schedule(ckv_period, grid_edge, launch_delay)):
        result = judge(setup, f"steps_{first}_{second}", launches, stop, step, ckv_period)
        ratios += list(result[0])
        allowed += result[1]
        offsets += result[2]
        frequencies.append(result[3])
        cpu += result[4]

    wrong = wrong_periods(ratios, allowed)
    settled = {n: sum(1 for ratios_of in allowed if ratios_of == {n}) for n in RATIOS}
    short = [n for n, count in settled.items() if count < SETTLED_MINIMUM]
    if short:
        raise DividerError(f"fewer than {SETTLED_MINIMUM} settled periods at N = {short}: {settled}")

    figures = {
        "count_errors": len(wrong),
        "ratio_errors": sum(1 for index in wrong if len(allowed[index]) == 1),
        "step_errors": sum(1 for index in wrong if len(allowed[index]) > 1),
        "n_periods_checked": len(ratios),
        "ring_mhz": min(frequencies) / 1e6,
    }
    for (first, second), spacing in zip(STEP_PAIRS, reference_periods(ckv_period)):
        figures[f"reference_{first}_{second}_mhz"] = 1e-6 / spacing
    for first, second in STEP_PAIRS:
        for old, new in ((first, second), (second, first)):
            shares = [share for a, b, share in offsets if (a, b) == (old, new)]
            print(f"offsets {old} to {new}: {' '.join(f'{share:.3f}' for share in sorted(shares))}",
                  file=sys.stderr)
            figures[f"offsets_{old}_{new}"] = covered_bins(shares)
    for n in RATIOS:
        figures[f"settled_n{n}"] = settled[n]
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
