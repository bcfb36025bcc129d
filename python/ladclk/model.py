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


def held_points(fits, gains, locks, found, icp_for=trim.icp_for):
    """The linear loop at each case that holds N x fref, with ICP from the trim table, the ring's gain at its
    locked VCTRL ({temp: {(N, band): Gain}}) and the pump and the filter with its loads there ({temp:
    {(N, band): AtLock}}), and the cases whose band misses N x fref."""
    holding, outside = held.inside(fits, found)
    rows = []
    for case in holding:
        fit = fits[case.at]
        icp = icp_for(case.ndiv, case.band)
        kvco = held.gain(case, gains[case.at])
        key = (case.ndiv, case.band)
        if key not in locks[case.at]:
            raise ModelError(f"{case.label()}: no pump or admittance at its lock was read")
        loop = held.loop(fit, case.ndiv, case.band, icp, kvco, locks[case.at][key])
        rows.append({"ndiv": case.ndiv, "band": case.band, "icp": icp, "at": case.at, "chosen": case.chosen,
                     "kvco": kvco, "icp_a": loop.icp, "c2": loop.c2, "crossover": loop.crossover(),
                     "bandwidth": loop.bandwidth(), "margin": loop.phase_margin()})
    return rows, outside


def case_label(ndiv, band, chosen, at):
    return f"n{ndiv}_b{band}_c{chosen:g}_at{at:g}".replace("-", "m")


def held_run(setup):
    """The bands that the search can take for each N at -40 C, 27 C and 125 C at the run's process and
    supply (lowest and highest code), and the loop over every such band at the run's own temperature."""
    own = fitting.header_temp(setup.header)
    if own not in held.TEMPS:
        raise ModelError(f"model_held runs at {', '.join(f'{temp:g}' for temp in held.TEMPS)} C, not at {own:g} C")
    parks = {temp: held.park_frequencies(held.setup_at(setup, temp))[0] for temp in held.TEMPS}
    chosen = held.choices(parks)
    fits = {own: held.held_fit(setup, chosen)}
    figures = {"fit_cpu_s": cpu_seconds()}
    found = [case for case in held.cases(chosen) if case.at == own]
    holding, _ = held.inside(fits, found)
    gains = {own: held.ring_gains(setup, fits[own], holding)[0]}
    locks = {own: held.at_locks(setup, fits[own], gains[own], trim.icp_for)[0]}
    rows, outside = held_points(fits, gains, locks, found)
    figures.update(loop_figures(rows))
    figures["held_points"] = sum(1 for row in rows if row["at"] != row["chosen"])
    figures["later_pairs"] = sum(1 for gain in gains[own].values() if gain.rounds > 1)
    for temp in held.TEMPS:
        label = f"{temp:g}".replace("-", "m")
        for ndiv in NDIVS:
            figures[f"band_n{ndiv}_t{label}"] = chosen[temp][ndiv][0]
            figures[f"band_n{ndiv}_t{label}_high"] = chosen[temp][ndiv][-1]
        for band, frequency in parks[temp].items():
            figures[f"park_b{band}_t{label}_mhz"] = frequency / 1e6
    for row in rows:
        label = case_label(row["ndiv"], row["band"], row["chosen"], row["at"])
        fit = fits[row["at"]]
        gain = gains[row["at"]][(row["ndiv"], row["band"])]
        figures[f"kvco_{label}_mhz_per_v"] = row["kvco"] / 1e6
        figures[f"kvco_{label}_fit_mhz_per_v"] = fit.kvco(row["band"], row["ndiv"] * fit.fref) / 1e6
        figures[f"vctrl_{label}_v"] = gain.vctrl
        figures[f"icp_{label}_ua"] = row["icp_a"] * 1e6
        figures[f"c2_{label}_pf"] = row["c2"] * 1e12
        figures[f"bw_{label}_mhz"] = row["bandwidth"] / 1e6
        figures[f"pm_{label}_deg"] = row["margin"]

    # a band that misses N x fref at another temperature cannot lock there; band_hold_hot and band_hold_cold judge it
    figures["out_of_band"] = len(outside)
    for case in outside:
        fit = fits[case.at]
        label = case_label(case.ndiv, case.band, case.chosen, case.at)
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
    parser.add_argument("--vdd", type=float, help="supply of a run by hand, outside signoff")
    parser.add_argument("--temp", type=float, help="temperature of a run by hand, outside signoff")
    parser.add_argument("--held", action="store_true",
                        help="model_held: the loop over each band chosen at -40 C, 125 C or the corner's own "
                             "temperature and held at the others")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            setup = Setup()
        else:
            folder = ROOT / ("build/model/held" if args.held else "build/model/bench")
            if args.vdd is not None or args.temp is not None:
                folder = folder / f"v{args.vdd or 0:g}_t{args.temp or 0:g}"
            setup = fitting.hand_setup(args.corner, folder, temp=args.temp, vdd=args.vdd)
        figures = held_run(setup) if args.held else run(setup)
    except FAILURES as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
