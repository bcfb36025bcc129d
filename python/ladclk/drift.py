import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ladclk import behavioural, measure
from ladclk import fit as fitting
from ladclk.behavioural import BANDS, EDGE, RESET_RELEASE, TREF
from ladclk.model import FAILURES, cpu_seconds
from ladclk.spicerun import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/drift"
RECORD = ROOT / "doc/crossings.md"
HEADING = "## Temperature ramp in the behavioural loop"

COLD = -40.0
HOT = 125.0
NDIV = 16

# the loop locks within its 10 us budget, so the ramp starts 15 us after reset release
RAMP_AT = 15e-6
RAMP_RISE = 40e-6
RAMP_HOLD = 5e-6
RAMP_FALL = 40e-6
RAMP_AFTER = 5e-6

# an edge error of a quarter period is far outside the lock window, and a slipped cycle,
# with each reference edge paired in turn with the next CKFB edge, adds a whole period
SLIP_BOUND = TREF / 4

VECTORS = ("v(lock)", "v(vctrl)", "v(ckref)", "v(ckfb)", "v(band0)", "v(band1)", "v(band2)")


def heading(corner):
    """The record's section heading: tt's is the plain one, every other corner's names it."""
    return HEADING if corner == "tt" else f"{HEADING} at {corner}"


class DriftError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ramp:
    at: float = RAMP_AT
    rise: float = RAMP_RISE
    hold: float = RAMP_HOLD
    fall: float = RAMP_FALL
    after: float = RAMP_AFTER

    @property
    def stop(self):
        return self.at + self.rise + self.hold + self.fall + self.after

    def share(self, time):
        """Share of the hot fit at each time, as the oscillator's model computes it."""
        elapsed = np.asarray(time, dtype=float) - self.at
        rising = np.clip(elapsed / self.rise, 0, 1)
        falling = np.clip((elapsed - self.rise - self.hold) / self.fall, 0, 1)
        return np.where(elapsed <= 0, 0.0, rising - falling)

    def parameters(self):
        return ["ramp=1", f"ramp_at={self.at:.9g}", f"ramp_rise={self.rise:.9g}", f"ramp_hold={self.hold:.9g}",
                f"ramp_fall={self.fall:.9g}"]


# tuning curves as the oscillator's model extends them

def extended_frequency(curve, vctrl):
    """The curve inside its fitted range, and straight with the slope at its end beyond it."""
    low, high = float(curve.points[0]), float(curve.points[-1])
    if vctrl > high:
        return curve.frequency(high) + curve.slope_at(high) * (vctrl - high)
    if vctrl < low:
        return curve.frequency(low) + curve.slope_at(low) * (vctrl - low)
    return curve.frequency(vctrl)


def blended_frequency(cold, hot, share, vctrl):
    return (1 - share) * extended_frequency(cold, vctrl) + share * extended_frequency(hot, vctrl)


def blended_vctrl(cold, hot, share, frequency, low=-1.0, high=3.0):
    """VCTRL at which the blended curve gives the frequency, by bisection."""
    if not blended_frequency(cold, hot, share, low) < frequency < blended_frequency(cold, hot, share, high):
        raise DriftError(f"{frequency / 1e6:.1f} MHz is not reached between {low} and {high} V "
                         f"at a hot share of {share:.3f}")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if blended_frequency(cold, hot, share, middle) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def hot_parameters(fit):
    values = []
    for band in BANDS:
        curve = fit.curve(band)
        c0, c1, c2 = curve.coefficients
        values += [f"hot_c0_{band}={c0:.9g}", f"hot_c1_{band}={c1:.9g}", f"hot_c2_{band}={c2:.9g}",
                   f"hot_k_{band}={curve.shape:.9g}", f"hot_vlow{band}={curve.points[0]:.9g}",
                   f"hot_vmid{band}={curve.points[1]:.9g}", f"hot_vhigh{band}={curve.points[-1]:.9g}"]
    return values


def temperature(share, cold=COLD, hot=HOT):
    return cold + (hot - cold) * share


def window(cold, hot, share):
    """Tuning window at a hot share, with VREF taken between the two fits' values."""
    vref = (1 - share) * cold.vref + share * hot.vref
    return vref - fitting.WINDOW, vref + fitting.WINDOW


def reach(cold, hot, band, frequency, steps=166):
    """VCTRL for the frequency from the fits at every degree from cold to hot, and the first
    temperature at which it lies outside the window, None where it never does."""
    leaves, points = None, []
    for share in np.linspace(0, 1, steps):
        vctrl = blended_vctrl(cold.curve(band), hot.curve(band), share, frequency)
        low, high = window(cold, hot, share)
        points.append(vctrl)
        if leaves is None and not low <= vctrl <= high:
            leaves = temperature(share, cold.temp, hot.temp)
    return points[0], points[-1], leaves


# judgement

@dataclass
class Hold:
    held: bool
    reasons: list
    lock_us: float
    band: int
    lock_low_us: float
    vctrl_min: float
    vctrl_max: float
    margin_mv: float
    leaves_at: float
    error_ps: float
    error_rise_ps: float
    error_fall_ps: float
    slips: int
    edges: int


def read_record(path, vectors=VECTORS):
    """The ramp run's record. A missing, empty or garbled file fails."""
    return measure.load_wrdata(path, vectors)


def paired_errors(ref, fb):
    """CKFB - CKREF for each reference edge, the first paired with the nearest CKFB edge and every
    later one with the next CKFB edge in turn, so that a slipped cycle stays in the errors. The
    reference edges left without a CKFB edge at the record's end are counted apart."""
    ref = measure._times("reference edges", ref, minimum=1)
    fb = measure._times("feedback edges", fb, minimum=1)
    first = int(np.argmin(np.abs(fb - ref[0])))
    paired = min(ref.size, fb.size - first)
    return fb[first:first + paired] - ref[:paired], ref.size - paired


def largest(errors):
    """The error of largest magnitude, with its sign."""
    if errors.size == 0:
        raise measure.MeasurementError("no edge errors to take the largest of")
    return float(errors[np.argmax(np.abs(errors))])


def judge(wave, ramp, bounds, vdd, bound=SLIP_BOUND):
    """Whether the loop holds lock from the ramp's start to the record's end: LOCK high, the band
    unchanged, VCTRL inside the window given by `bounds` (a function of the hot share that returns
    the window's low and high end), and every edge error below `bound`."""
    time = wave["time"]
    level = vdd / 2
    if time[-1] < ramp.stop - TREF:
        raise measure.MeasurementError(f"the record ends at {time[-1] * 1e6:.3f} us, before the ramp's end "
                                       f"at {ramp.stop * 1e6:.3f} us")
    if time[0] > ramp.at:
        raise measure.MeasurementError("the record starts after the ramp")
    reasons = []

    # lock before the ramp
    rises = measure.crossings(time, wave["v(lock)"], level, "rise")
    rises = rises[rises <= ramp.at]
    lock_us = float(rises[0] - RESET_RELEASE - EDGE / 2) * 1e6 if rises.size else math.nan
    if not rises.size:
        reasons.append(f"LOCK does not rise before the ramp at {ramp.at * 1e6:.1f} us")

    # LOCK and the band through the ramp
    during = time >= ramp.at
    steps = np.diff(time)
    low_lock = (wave["v(lock)"][:-1] < level) & during[:-1]
    lock_low = float(np.sum(steps[low_lock]))
    if np.any(wave["v(lock)"][during] < level):
        first = float(time[during][np.argmax(wave["v(lock)"][during] < level)])
        reasons.append(f"LOCK falls at {first * 1e6:.3f} us ({temperature(float(ramp.share(first))):.1f} C)")
    codes = sum((wave[f"v(band{index})"][during] > level).astype(int) << index for index in range(3))
    band = int(codes[0])
    if np.any(codes != band):
        reasons.append(f"the band moves from {band} during the ramp")

    # VCTRL against the window
    vctrl = wave["v(vctrl)"][during]
    share = ramp.share(time[during])
    low, high = bounds(share)
    margin = np.minimum(vctrl - low, high - vctrl)
    leaves_at = math.nan
    if np.any(margin < 0):
        index = int(np.argmax(margin < 0))
        leaves_at = temperature(float(share[index]))
        reasons.append(f"VCTRL leaves the window at {time[during][index] * 1e6:.3f} us ({leaves_at:.1f} C)")

    # edge errors
    ref = measure.crossings(time, wave["v(ckref)"], level, "rise")
    fb = measure.crossings(time, wave["v(ckfb)"], level, "rise")
    ref = ref[(ref >= ramp.at) & (ref <= time[-1] - TREF / 2)]
    if ref.size < 2:
        raise measure.MeasurementError(f"{ref.size} reference edges during the ramp")
    errors, unpaired = paired_errors(ref, fb)
    if unpaired:
        reasons.append(f"{unpaired} reference edges have no CKFB edge before the record's end")
    outside = np.abs(errors) >= bound
    if np.any(outside):
        reasons.append(f"the edge error reaches {errors[np.argmax(outside)] * 1e9:.2f} ns at "
                       f"{ref[np.argmax(outside)] * 1e6:.3f} us, beyond {bound * 1e9:.3g} ns")
    worst = largest(errors)
    edges = ref[:errors.size]
    rising = (edges > ramp.at) & (edges < ramp.at + ramp.rise)
    falling = (edges > ramp.at + ramp.rise + ramp.hold) & (edges < ramp.at + ramp.rise + ramp.hold + ramp.fall)
    slips = int(round(np.ptp(errors) / TREF))

    return Hold(held=not reasons, reasons=reasons, lock_us=lock_us, band=band, lock_low_us=lock_low * 1e6,
                vctrl_min=float(vctrl.min()), vctrl_max=float(vctrl.max()), margin_mv=float(margin.min()) * 1e3,
                leaves_at=leaves_at, error_ps=worst * 1e12, error_rise_ps=largest(errors[rising]) * 1e12,
                error_fall_ps=largest(errors[falling]) * 1e12, slips=slips, edges=int(ref.size))


# runs

def fits(corner, folder):
    """Block fits at the cold and the hot end. The hot fit gives the tuning curves and VREF alone,
    so it goes without the ring's kick."""
    found = {}
    for name, temp, kick in (("cold", COLD, True), ("hot", HOT, False)):
        setup = fitting.hand_setup(corner, folder / name, temp=temp)
        found[name] = fitting.characterize(setup, kick=kick)
        if found[name].temp != temp:
            raise DriftError(f"the {name} fit ran at {found[name].temp} C, not {temp} C")
    return found["cold"], found["hot"]


def ramp_run(cold, hot, ndiv, ramp, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    osdi = behavioural.compile_models(folder)
    library = behavioural.build_logic(folder)
    deck = behavioural.lock_deck(cold, ndiv, osdi, library, ramp.stop, oscillator=hot_parameters(hot) + ramp.parameters(),
                                 until_lock=False, vectors=VECTORS)
    cpu = run_ngspice(folder, "ramp", deck)
    (folder / "lock.txt").replace(folder / "ramp.txt")
    return read_record(folder / "ramp.txt"), cpu


def commit():
    """The commit that the run was made on, and whether the worktree held changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise DriftError("git cannot name the commit of the run")
    name = head.stdout.strip()
    return name + (" with uncommitted changes" if status.stdout.strip() else "")


# record

def section(run, figures, hold, corner, ramp):
    rate = (HOT - COLD) / (ramp.rise * 1e6)
    verdict = "Lock holds." if hold.held else "Lock does not hold: " + "; ".join(hold.reasons) + "."
    leaves = figures["reach_leaves_c"]
    reach_text = ("VCTRL for 640 MHz stays inside the window from -40 to 125 C" if math.isnan(leaves)
                  else f"band {hold.band} is out of reach above {leaves:.0f} C, where VCTRL for 640 MHz leaves the window")
    rows = [
        ("Band found at -40 C", f"{hold.band}"),
        ("LOCK after reset release", f"{hold.lock_us:.2f} us"),
        (f"Band {hold.band} at VPARK, -40 C and 125 C", f"{figures['vpark_cold_mhz']:.1f} and "
                                                        f"{figures['vpark_hot_mhz']:.1f} MHz "
                                                        f"({figures['band_drift_pct']:+.1f}%)"),
        ("VREF, -40 C and 125 C fits", f"{figures['vref_cold_v']:.4f} and {figures['vref_hot_v']:.4f} V"),
        ("VCTRL for 640 MHz from the fits, -40 C and 125 C", f"{figures['fit_vctrl_cold_v']:.4f} and "
                                                              f"{figures['fit_vctrl_hot_v']:.4f} V"),
        ("VCTRL during the ramp, lowest and highest", f"{hold.vctrl_min:.4f} and {hold.vctrl_max:.4f} V"),
        ("Least margin of VCTRL to the window", f"{hold.margin_mv:.1f} mV"),
        ("Largest edge error during the ramp", f"{hold.error_ps:.1f} ps over {hold.edges} reference edges"),
        ("Largest edge error while heating and while cooling", f"{hold.error_rise_ps:.1f} and "
                                                                f"{hold.error_fall_ps:.1f} ps"),
        ("Time with LOCK low during the ramp", f"{hold.lock_low_us:.3f} us"),
        ("Cycle slips", f"{hold.slips}"),
        ("CPU time of the run", f"{figures['cpu_s']:.0f} s"),
    ]
    command = "make drift-ramp" + ("" if corner == "tt" else f" DRIFT_CORNER={corner}")
    lines = [
        heading(corner), "",
        f"The blocks are fitted on the extracted VCO at {corner} and {figures['vdd_v']:.2f} V, at -40 C and at 125 C. "
        f"The behavioural loop locks at -40 C at N = {NDIV} from reset release, band search included, and the "
        f"oscillator's tuning curves are then moved from the -40 C fit to the 125 C fit in {ramp.rise * 1e6:.0f} us, "
        f"held for {ramp.hold * 1e6:.0f} us and moved back in {ramp.fall * 1e6:.0f} us, which is {rate:.2f} C/us each "
        f"way, far faster than any die heats. The ramp starts {ramp.at * 1e6:.0f} us after reset release. The pump, "
        "filter, detector, park divider and the ring's kick stay at their -40 C fit.",
        "",
        f"Lock holds when LOCK stays high and the band unchanged from the start of the ramp to "
        f"{ramp.after * 1e6:.0f} us after its end, VCTRL stays inside VREF ± 0.40 V with VREF taken between the "
        f"two fits, and the edge error stays below {SLIP_BOUND * 1e9:.2f} ns. Each reference edge is paired in "
        "turn with the next CKFB edge, so a slipped cycle would add a whole reference period to the error.",
        "",
        "| Figure | Value |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in rows],
        "",
        f"{verdict} From the fits, {reach_text}. Run: `{command}` on commit {run}.",
        "",
    ]
    return "\n".join(lines)


def write_section(path, text, heading=HEADING):
    """Put the section in place of its earlier copy, or at the end of the file."""
    path = Path(path)
    old = path.read_text() if path.is_file() else "# Crossings\n"
    lines = old.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.rstrip("\n") == heading]
    if len(starts) > 1:
        raise DriftError(f"{path} holds the heading '{heading}' {len(starts)} times")
    if starts:
        start = starts[0]
        ends = [index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")]
        end = ends[0] if ends else len(lines)
        kept = "".join(lines[:start]) + text + ("\n" if ends else "") + "".join(lines[end:])
    else:
        kept = old.rstrip("\n") + "\n\n" + text
    path.write_text(kept)


def run(corner, ramp, folder):
    cold, hot = fits(corner, folder)
    target = NDIV * cold.fref
    wave, ramp_cpu = ramp_run(cold, hot, NDIV, ramp, folder / "ramp")
    hold = judge(wave, ramp, lambda share: window(cold, hot, share), cold.vdd)
    start, end, leaves = reach(cold, hot, hold.band, target)
    figures = {
        "vdd_v": cold.vdd, "band": hold.band, "lock_us": hold.lock_us,
        "vref_cold_v": cold.vref, "vref_hot_v": hot.vref,
        "vpark_cold_mhz": blended_frequency(cold.curve(hold.band), hot.curve(hold.band), 0, cold.vpark) / 1e6,
        "vpark_hot_mhz": blended_frequency(cold.curve(hold.band), hot.curve(hold.band), 1, hot.vpark) / 1e6,
        "fit_vctrl_cold_v": start, "fit_vctrl_hot_v": end, "reach_leaves_c": leaves if leaves is not None else math.nan,
        "vctrl_min_v": hold.vctrl_min, "vctrl_max_v": hold.vctrl_max, "window_margin_mv": hold.margin_mv,
        "edge_error_ps": hold.error_ps, "edge_error_rise_ps": hold.error_rise_ps,
        "edge_error_fall_ps": hold.error_fall_ps, "lock_low_us": hold.lock_low_us, "slips": hold.slips,
        "ramp_rate_c_per_us": (HOT - COLD) / (ramp.rise * 1e6), "held": int(hold.held),
        "ramp_cpu_s": ramp_cpu,
    }
    figures["band_drift_pct"] = 100 * (figures["vpark_hot_mhz"] / figures["vpark_cold_mhz"] - 1)
    figures["cpu_s"] = cpu_seconds()
    return figures, hold


def main():
    parser = argparse.ArgumentParser(description="the behavioural loop locked at -40 C with the ring's fitted "
                                                 "drift ramped to 125 C and back")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--record", type=Path, default=RECORD, help="Markdown file that takes the result's section")
    args = parser.parse_args()
    ramp = Ramp()
    try:
        name = commit()
        figures, hold = run(args.corner, ramp, args.folder)
        write_section(args.record, section(name, figures, hold, args.corner, ramp), heading(args.corner))
    except (*FAILURES, DriftError) as error:
        sys.exit(f"drift: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for reason in hold.reasons:
        print(f"miss: {reason}")


if __name__ == "__main__":
    main()
