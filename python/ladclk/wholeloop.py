import argparse
import os
import re
import subprocess
import sys
from time import monotonic
from pathlib import Path

import numpy as np

from ladclk import behavioural, loop, measure, trim
from ladclk.behavioural import BehaviouralError
from ladclk.blocks import Setup
from ladclk.fit import FitError
from ladclk.loop import FREF, MEASURE_CYCLES, PHASE_STEP, SETTLE_MIN, SETTLE_RESIDUAL, TREF
from ladclk.spicerun import NGSPICE_ERRORS, LoopError, children_cpu, run_ngspice
from ladclk.trim import TrimError

ROOT = Path(__file__).resolve().parents[2]
PROGRESS_STEP = 0.1e-6

# how far the figures of two tolerances may differ
TOLERANCE_LIMITS = {"whole_lock_error_ps": 10.0, "whole_agreement_pct": 3.0}

# The whole loop and its lines probe feed VDDA through 1 mOhm rather than 1 Ohm. Behind 1 Ohm,
# VDDA is solved only to reltol times the supply current, and PF, whose gate load sits on VDD
# behind 10 MOhm, keeps the charge that every time step leaves, so it drifts with the tolerance.
SUPPLY_OHMS = 1e-3

# The divider powers up at a count that the operating point sets (16 at reltol 1e-4 and 18 at 1e-3
# in one pair), so the reference's first edge meets CKFB's first rise and the step is taken at CKFB's
# second rise, after which the divider counts N. CKFB rises twice within this time of the start.
RISES_STOP = 120e-9

# A reference that misses CKFB's first rise by d gives the detector a first phase error of d a cycle
# before the step, which the loop answers as it answers the step. At 1% of PHASE_STEP the step is
# known to 1%, the lock error moves by at most 1% of the 10 ps residual left at the window, and the
# agreement by at most 1 point, a third of what the tolerance pair allows. Two runs place the rise
# only as closely as their time steps (up to MAX_STEP, 30 ps) and interpolation allow, 1 ps apart on
# one machine, so a hold near that would judge the arithmetic rather than the deck.
SYNC_HOLD = 0.01 * PHASE_STEP
PROGRESS_VALUE = re.compile(r"Reference value\s*:\s*(\S+)")


def run_with_progress(folder, name, text, stop, label):
    """Run a deck in folder as run_ngspice does, printing a line for every 0.1 us simulated.

    ngspice prints its progress only when it is not in batch mode, so the deck runs interactively
    with no input, and its control section ends with quit."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = children_cpu()
    process = subprocess.Popen(["ngspice", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    begun = monotonic()
    kept = []
    shown = 0.0
    buffer = ""
    while True:
        chunk = process.stdout.read(256)
        if not chunk:
            break
        buffer += chunk
        pieces = re.split(r"[\r\n]", buffer)
        buffer = pieces.pop()
        for piece in pieces:
            found = PROGRESS_VALUE.search(piece)
            if not found:
                kept.append(piece)
                continue
            try:
                reached = float(found.group(1))
            except ValueError:
                continue
            if reached >= shown + PROGRESS_STEP:
                shown = reached - reached % PROGRESS_STEP
                print(f"{label}: {reached * 1e6:.2f} of {stop * 1e6:.2f} us, "
                      f"{monotonic() - begun:.0f} s of wall time", file=sys.stderr, flush=True)
    process.wait()
    kept.append(buffer)
    log = "\n".join(kept)
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if any(word in line for word in NGSPICE_ERRORS)]
    if process.returncode != 0 or failed:
        raise LoopError(f"ngspice failed in {deck}: {failed[:3] or process.returncode}")
    return children_cpu() - before


def interactive(text):
    return text.replace("\n.endc\n", "\nset noaskquit\nquit\n.endc\n")


def run(ndiv, folder=None, reltol=None, plot=None):
    setup = Setup(folder)
    target = ndiv * FREF
    options = [] if reltol is None else [f".option reltol={reltol:g}"]

    # model at this corner
    fit, band = loop.characterise(setup, target)
    icp = trim.icp_for(ndiv, band)
    model = fit.loop(ndiv, band, icp)
    vctrl_fitted = fit.vctrl_for(band, target)
    settle = max(model.settle_time(PHASE_STEP, SETTLE_RESIDUAL), SETTLE_MIN)
    residual = float(abs(model.phase_step_error(PHASE_STEP, [settle])[0]))

    # lock point with the lines running
    lines_before = children_cpu()
    start, vctrl = loop.running_start(setup, fit, band, target, options, SUPPLY_OHMS)
    lines_cpu = children_cpu() - lines_before

    # transistor loop from the 2.5 ns step
    preset, attempts = loop.converged_preset(setup, band, icp, ndiv, vctrl, start, options, SUPPLY_OHMS)
    print(f"{setup.corner}: band {band}, ICP {icp}, VCTRL {preset:.4f} V ({vctrl_fitted:.4f} V fitted, "
          f"{vctrl:.4f} V with the lines running), settling {settle * 1e6:.2f} us", file=sys.stderr, flush=True)
    rises = first_rises(setup, band, icp, ndiv, preset, start, options, SUPPLY_OHMS)
    stepped = rises[1] - PHASE_STEP
    stop = stepped + settle + MEASURE_CYCLES * TREF + 2e-9
    falls = step_falls(rises, stop)
    folder = loop.transistor_folder(setup)
    deck = loop.loop_deck(setup, band, icp, ndiv, preset, falls, stop, "ladclk transistor loop", "loop.txt",
                          start, options, SUPPLY_OHMS)
    transistor_cpu = run_with_progress(folder, "loop", interactive(deck), stop, f"{setup.corner} transistor loop")

    names = ["v(ckref)", "v(ckfb)", "v(ckout)", "v(vctrl)", "i(vsup)"]
    wave = measure.load_wrdata(folder / "loop.txt", names)
    figures = evaluate(setup, fit, model, wave, band, icp, ndiv, preset, vctrl_fitted, settle, plot)
    figures.update({
        "reltol": reltol if reltol is not None else 1e-3,
        "supply_ohms": SUPPLY_OHMS,
        "residual_ps": residual * 1e12,
        "transistor_cpu_s": transistor_cpu,
        "lines_cpu_s": lines_cpu,
        "cpu_s": children_cpu() + loop.own_cpu(),
        "simulated_us": stop * 1e6,
        "vctrl_running_v": vctrl,
        "preset_attempts": attempts + 1,
        "lines_frequency_mhz": start.frequency / 1e6,
    })
    return figures


def first_rises(setup, band, icp, ndiv, vctrl, start, options, supply):
    """Times of CKFB's first two rises: the first with the reference held, the second with the
    reference meeting the first. A held reference leaves the pump pulling VCTRL down after CKFB's
    first rise, which puts the second rise about 2 ns late."""
    first = feedback_rises(setup, band, icp, ndiv, vctrl, start, options, supply, None, "prerun",
                           "ladclk loop, reference held")[0]
    rises = feedback_rises(setup, band, icp, ndiv, vctrl, start, options, supply, [first], "synced",
                           "ladclk loop, reference on CKFB's first rise")
    check_sync(first, rises[0])
    return rises[:2]


def check_sync(held, synced):
    """CKFB's first rise with the reference held and with the reference on it must agree within
    SYNC_HOLD."""
    if abs(synced - held) > SYNC_HOLD:
        raise LoopError(f"CKFB's first rise moved from {held * 1e9:.4f} to {synced * 1e9:.4f} ns "
                        f"with the reference on it, more than {SYNC_HOLD * 1e12:.0f} ps")


def feedback_rises(setup, band, icp, ndiv, vctrl, start, options, supply, falls, name, title):
    folder = loop.transistor_folder(setup)
    text = loop.loop_deck(setup, band, icp, ndiv, vctrl, falls, RISES_STOP, title, f"{name}.txt", start, options,
                          supply)
    run_ngspice(folder, name, text)
    wave = measure.load_wrdata(folder / f"{name}.txt", ["v(ckfb)", "v(vctrl)", "i(vsup)"])
    if not loop.started_at(wave, vctrl):
        raise LoopError(f"the {name} run does not start from its operating point at VCTRL {vctrl:.4f} V")
    rises = measure.crossings(wave["time"], wave["v(ckfb)"], setup.vdd / 2, "rise")
    if rises.size < 2:
        raise LoopError(f"CKFB rises {rises.size} times within {RISES_STOP * 1e9:.0f} ns of start, twice are needed")
    return rises


def step_falls(rises, stop):
    """Falls of the reference source: on CKFB's first rise, PHASE_STEP ahead of its second, then
    every reference period to `stop`."""
    first, second = (float(rise) for rise in rises)
    stepped = second - PHASE_STEP
    if not 0 < first < stepped:
        raise LoopError(f"CKFB's rises at {first * 1e9:.3f} and {second * 1e9:.3f} ns leave no room for the step")
    return np.concatenate([[first], stepped + TREF * np.arange(int((stop - stepped) // TREF) + 1)])


def evaluate(setup, fit, model, wave, band, icp, ndiv, preset, vctrl_fitted, settle, plot=None):
    """Figures of the whole loop's record, the model's answer to the same step, and the plot."""
    if not loop.started_at(wave, preset):
        raise LoopError(f"the transistor loop does not start from its operating point at VCTRL {preset:.4f} V")
    time = wave["time"]
    level = setup.vdd / 2
    ref = measure.crossings(time, wave["v(ckref)"], level, "rise")
    fb = measure.crossings(time, wave["v(ckfb)"], level, "rise")
    lock = measure.lock_error(ref, fb, TREF, MEASURE_CYCLES)
    if ref.size < 2 or fb.size < 3:
        raise LoopError(f"the record holds {ref.size} reference and {fb.size} feedback rises")
    step = measure.edge_errors(ref[1:2], fb, TREF)[0]
    window = time >= ref[-MEASURE_CYCLES]
    out = measure.crossings(time[window], wave["v(ckout)"][window], level, "rise")
    spur = measure.spur_dbc(out, FREF)
    current = -np.trapezoid(wave["i(vsup)"][window], time[window]) / (time[window][-1] - time[window][0])

    # the model starts as far from its own lock point as the transistor loop did from its final
    # VCTRL, and both answer the same phase and frequency step
    vctrl_final = float(np.mean(wave["v(vctrl)"][window]))
    offset = preset - vctrl_final
    settling = ref[(ref >= ref[1]) & (ref < ref[1] + settle)]
    transistor_errors = measure.edge_errors(settling, fb, TREF)

    # the model is given the divider's count from the step on, which is N once it has run a count
    ckout = measure.crossings(time, wave["v(ckout)"], level, "rise")
    first_count = int(np.count_nonzero((ckout > fb[0]) & (ckout <= fb[1])))
    step_count = int(np.count_nonzero((ckout > fb[1]) & (ckout <= fb[2])))
    model_edges, model_errors = behavioural.phase_step(
        fit, ndiv, band, icp, vctrl_fitted + offset, step, settle + 4 * TREF, setup.folder / "model",
        first_count=None if step_count == ndiv else step_count)
    if model_edges.size < settling.size:
        raise LoopError(f"the model gives {model_edges.size} reference edges, the settling window holds {settling.size}")
    agreement = measure.agreement_pct(model_errors[:settling.size], transistor_errors, step)

    figures = {
        "whole_lock_error_ps": lock * 1e12,
        "whole_spur_dbc": spur,
        "whole_power_mw": current * setup.vdd * 1e3,
        "whole_agreement_pct": agreement,
        "settle_us": settle * 1e6,
        "step_ps": step * 1e12,
        "vctrl_fitted_v": vctrl_fitted,
        "vctrl_preset_v": preset,
        "vctrl_final_v": vctrl_final,
        "preset_offset_mv": offset * 1e3,
        "first_count": first_count,
        "step_count": step_count,
        "kvco_mhz_per_v": model.kvco / 1e6,
        "crossover_mhz": model.crossover() / 1e6,
        "phase_margin_deg": model.phase_margin(),
        "band": band,
        "icp": icp,
        "ndiv": ndiv,
    }
    if plot:
        # nearest feedback edge, wrapped, so cycle slips during acquisition still plot
        errors = [fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref]
        loop.plot_lock(plot, setup, time, wave["v(vctrl)"], ref, errors, figures,
                       model_edges - model_edges[0] + ref[1], model_errors)
    return figures


def read_figures(path):
    """The `name = number` lines of a run's output."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no result file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not found:
            raise LoopError(f"{path}:{number}: not a figure: {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise LoopError(f"{path}:{number}: {found.group(1)} is not a number") from None
    return figures


def tolerance_differences(first, second):
    """Difference of each compared figure between two runs, and the names that exceed their limit."""
    differences, over = {}, []
    for name, limit in TOLERANCE_LIMITS.items():
        missing = [label for label, figures in (("first", first), ("second", second)) if name not in figures]
        if missing:
            raise LoopError(f"the {' and '.join(missing)} run has no {name}")
        differences[name] = abs(first[name] - second[name])
        if not differences[name] <= limit:
            over.append(name)
    return differences, over


def agree(first_path, second_path):
    first, second = read_figures(first_path), read_figures(second_path)
    differences, over = tolerance_differences(first, second)
    for name, difference in differences.items():
        print(f"{name}: {first[name]:.4g} and {second[name]:.4g}, differ by {difference:.3g} "
              f"(limit {TOLERANCE_LIMITS[name]:g})")
    if over:
        raise LoopError(f"{', '.join(over)} differ by more than their limit between {first_path} and {second_path}")


def main():
    parser = argparse.ArgumentParser(description="whole transistor loop of ladclk from a 2.5 ns phase step")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ndiv", type=int, default=16)
    parser.add_argument("--reltol", type=float)
    parser.add_argument("--folder", help="run folder, build/wholeloop/CORNER when not given")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--agree", nargs=2, metavar="RESULT", help="check that two runs' figures agree")
    args = parser.parse_args()
    if args.agree:
        try:
            agree(*args.agree)
        except LoopError as error:
            sys.exit(f"wholeloop: {error}")
        return
    if not 12 <= args.ndiv <= 18:
        sys.exit(f"wholeloop: N must be from 12 to 18, not {args.ndiv}")
    if os.environ.get("SIGNOFF_HEADER"):
        sys.exit("wholeloop: a make target, not a sign-off bench (the loop bench is python3 -m ladclk.loop)")
    os.environ["LADCLK_CORNER"] = args.corner
    folder = Path(args.folder) if args.folder else ROOT / "build/wholeloop" / args.corner
    try:
        figures = run(args.ndiv, folder, args.reltol, args.plot)
    except (LoopError, BehaviouralError, FitError, TrimError, measure.MeasurementError) as error:
        sys.exit(f"wholeloop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
