import argparse
import os
import resource
import sys
from pathlib import Path

from ladclk import behavioural, held, measure, pll, trim, vcofixture
from ladclk import fit as fitting
from ladclk.blocks import Setup
from ladclk.spicerun import LoopError

ROOT = Path(__file__).resolve().parents[2]
NDIVS = range(12, 19)


class ModelError(RuntimeError):
    pass


FAILURES = (LoopError, ModelError, measure.MeasurementError, fitting.FitError, pll.LoopError, trim.TrimError,
            vcofixture.FixtureError, behavioural.BehaviouralError, held.HeldError)


def lock_points(fit, icp_for=trim.icp_for):
    """The linear loop at every N and every band that holds N x fref, with ICP from the trim table."""
    rows = []
    for ndiv in NDIVS:
        target = ndiv * fit.fref
        holding = [band for band in sorted(fit.curves) if fit.holds(band, target)]
        if not holding:
            raise ModelError(f"no band holds {target / 1e6:.0f} MHz (N = {ndiv}) at {fit.corner}")
        for band in holding:
            icp = icp_for(ndiv, band)
            loop = fit.loop(ndiv, band, icp)
            rows.append({"ndiv": ndiv, "band": band, "icp": icp, "crossover": loop.crossover(),
                         "bandwidth": loop.bandwidth(), "margin": loop.phase_margin()})
    return rows


def worst(rows, key, largest=False):
    """The row with the smallest (or largest) value of key, the first in order on a tie."""
    if not rows:
        raise ModelError("no lock points to choose from")
    chosen = rows[0]
    for row in rows[1:]:
        if (row[key] > chosen[key]) if largest else (row[key] < chosen[key]):
            chosen = row
    return chosen


def loop_figures(rows):
    figures = {}
    for name, key, largest, scale in (("bw_min_mhz", "bandwidth", False, 1e-6), ("bw_max_mhz", "bandwidth", True, 1e-6),
                                      ("pm_min_deg", "margin", False, 1.0), ("fc_min_mhz", "crossover", False, 1e-6),
                                      ("fc_max_mhz", "crossover", True, 1e-6)):
        row = worst(rows, key, largest)
        stem = name.rsplit("_", 1)[0]
        figures[name] = row[key] * scale
        figures[f"{stem}_n"] = row["ndiv"]
        figures[f"{stem}_band"] = row["band"]
        for key in ("at", "chosen"):
            if key in row:
                figures[f"{stem}_{key}_c"] = row[key]
    figures["lock_points"] = len(rows)
    return figures


def held_points(fits, gains, icp_for=trim.icp_for):
    """The linear loop at each N's band chosen at -40 C and at 125 C, at both temperatures, with ICP from
    the trim table, and the cases whose band misses N x fref. A held band takes the ring's gain at its
    locked VCTRL from gains ({temp: {(N, band): Hz/V}})."""
    holding, outside = held.inside(fits, held.cases(fits))
    rows = []
    for case in holding:
        fit = fits[case.at]
        icp = icp_for(case.ndiv, case.band)
        kvco = held.gain(fit, case, gains[case.at])
        loop = held.loop(fit, case.ndiv, case.band, icp, kvco)
        rows.append({"ndiv": case.ndiv, "band": case.band, "icp": icp, "at": case.at, "chosen": case.chosen,
                     "kvco": kvco, "crossover": loop.crossover(), "bandwidth": loop.bandwidth(),
                     "margin": loop.phase_margin()})
    return rows, outside


def held_run(setup):
    """Fits at -40 C and 125 C at the corner's process and supply, then the loop over the bands chosen at
    either end and held at the other."""
    setups = {temp: held.setup_at(setup, temp) for temp in held.ENDS}
    fits = {temp: fitting.characterize(setups[temp], kick=False) for temp in held.ENDS}
    figures = {"fit_cpu_s": cpu_seconds()}
    holding, _ = held.inside(fits, held.cases(fits))
    gains = {}
    for temp in held.ENDS:
        gains[temp], _ = held.ring_gains(setups[temp], fits[temp],
                                         [case for case in holding if case.held and case.at == temp])
    rows, outside = held_points(fits, gains)
    figures.update(loop_figures(rows))
    figures["held_points"] = sum(1 for row in rows if row["at"] != row["chosen"])
    for row in rows:
        if row["at"] != row["chosen"]:
            label = f"n{row['ndiv']}_b{row['band']}_{'cold' if row['at'] == held.COLD else 'hot'}"
            figures[f"kvco_{label}_mhz_per_v"] = row["kvco"] / 1e6
            fit = fits[row["at"]]
            figures[f"kvco_{label}_fit_mhz_per_v"] = fit.kvco(row["band"], row["ndiv"] * fit.fref) / 1e6

    # a band that misses N x fref at the other end cannot lock there; band_hold_hot and band_hold_cold judge it
    figures["out_of_band"] = len(outside)
    for case in outside:
        fit = fits[case.at]
        label = f"n{case.ndiv}_b{case.band}_{'cold' if case.at == held.COLD else 'hot'}"
        figures[f"out_of_band_{label}_pct"] = held.shortfall_pct(fit, case.band, case.ndiv * fit.fref)
    figures["cpu_s"] = cpu_seconds()
    return figures


def block_figures(fit):
    figures = {"vref_v": fit.vref, "vpark_v": fit.vpark, "park_kohm": fit.park_ohm / 1e3,
               "r_kohm": fit.r / 1e3, "c1_pf": fit.c1 * 1e12, "c2_pf": fit.c2 * 1e12,
               "pfd_reset_ps": fit.pfd_reset_s * 1e12, "pfd_delay_ps": fit.pfd_delay_s * 1e12,
               "vco_shape_per_v3": fit.shape, "kick_fast": fit.kick_fast, "kick_fast_ns": fit.kick_fast_tau * 1e9,
               "kick_slow": fit.kick_slow, "kick_slow_ns": fit.kick_slow_tau * 1e9}
    if fit.sensitivity is not None:
        for line in fit.sensitivity.gain:
            figures[f"lines_gain_{line}_pct_per_mv"] = fit.sensitivity.gain[line] * 0.1
    if fit.tuned:
        figures["fit_bands_tuned"] = len(fit.tuned)
    for part, seconds in fit.cpu.items():
        figures[f"fit_{part}_cpu_s"] = seconds
    for band in sorted(fit.curves):
        curve = fit.curve(band)
        figures[f"f_b{band}_bottom_mhz"] = curve.low / 1e6
        figures[f"f_b{band}_vref_mhz"] = curve.frequencies[1] / 1e6
        figures[f"f_b{band}_top_mhz"] = curve.high / 1e6
        figures[f"kvco_b{band}_vref_mhz_per_v"] = curve.slope_at(curve.points[1]) / 1e6
        if band in fit.operating:
            figures[f"lines_b{band}_vref_pct"] = 100 * (curve.frequencies[1] / fit.operating[band][1] - 1)
        figures[f"ib_b{band}_ua"] = fit.band_current[band] * 1e6
        figures[f"icp16_b{band}_ua"] = fit.pump_current(16, band) * 1e6
    return figures


def behavioural_lock(fit, folder):
    """Largest lock time over N from the behavioural loop, and its N."""
    times = {ndiv: behavioural.lock_time(fit, ndiv, folder) for ndiv in NDIVS}
    slowest = max(times, key=times.get)
    return times[slowest], slowest


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(setup):
    fit = fitting.characterize(setup)
    figures = block_figures(fit)
    figures["fit_cpu_s"] = cpu_seconds()
    figures.update(loop_figures(lock_points(fit)))
    lock_time, lock_n = behavioural_lock(fit, setup.folder / "lock")
    figures["lock_us"] = lock_time * 1e6
    figures["lock_n"] = lock_n
    figures["cpu_s"] = cpu_seconds()
    return figures


def main():
    parser = argparse.ArgumentParser(description="block fits and the linear and behavioural loop at one corner")
    parser.add_argument("--corner", default="tt", help="corner of a run by hand, outside signoff")
    parser.add_argument("--held", action="store_true",
                        help="model_held: the loop over each band chosen at -40 C or 125 C and held at the other")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            setup = Setup()
        else:
            setup = fitting.hand_setup(args.corner, ROOT / ("build/model/held" if args.held else "build/model/bench"))
        figures = held_run(setup) if args.held else run(setup)
    except FAILURES as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
