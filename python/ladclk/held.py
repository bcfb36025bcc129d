import copy
import re
from dataclasses import dataclass

from ladclk import fit as fitting
from ladclk import pll, vcofixture
from ladclk.spicerun import run_ngspice

COLD = -40.0
HOT = 125.0
ENDS = (COLD, HOT)
NDIVS = range(12, 19)

# A held band can lock near a window end, where the fit's quadratic missed the ring's slope (123 against
# 192 MHz/V at 1.19 V, band 5 at ss and -40 C), so its gain is the secant of two ring runs this far apart
# about its locked VCTRL. A band chosen at the loop's own temperature is judged on the fit's curve, as the
# model bench judges it.
GAIN_SPAN = 0.04


class HeldError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """N and band, the temperature at which the search chose the band, and the one at which the
    loop runs; held when the two differ."""

    ndiv: int
    band: int
    chosen: float
    at: float

    @property
    def held(self):
        return self.chosen != self.at

    def label(self):
        return f"N {self.ndiv}, band {self.band} chosen at {self.chosen:g} C, at {self.at:g} C"


def setup_at(setup, temp):
    """A copy of a run's setup whose header sets `temp`, in a folder of its own."""
    text = setup.header.read_text()
    found = re.findall(r"^\s*\.temp\s+\S+\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise HeldError(f"{setup.header} holds {len(found)} .temp lines, one is needed")
    moved = copy.copy(setup)
    moved.folder = setup.folder / f"t{temp:g}"
    moved.folder.mkdir(parents=True, exist_ok=True)
    moved.header = moved.folder / "header.spice"
    moved.header.write_text(re.sub(r"^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE))
    (moved.folder / ".spiceinit").write_text("set num_threads=1\n")
    return moved


def cases(fits):
    """Every N's band chosen at each end of the temperature range, at both ends, from the fits
    {COLD: fit, HOT: fit}; a band chosen at both ends appears once at each."""
    if sorted(fits) != sorted(ENDS):
        raise HeldError(f"fits at {sorted(ENDS)} C are needed, got {sorted(fits)}")
    found = {}
    for ndiv in NDIVS:
        for chosen in ENDS:
            fit = fits[chosen]
            band = fitting.park_choice(fit, sorted(fit.curves), ndiv * fit.fref)
            for at in ENDS:
                key = (ndiv, band, at)
                if key not in found or found[key].held:
                    found[key] = Case(ndiv, band, chosen, at)
    return [found[key] for key in sorted(found)]


def gain_points(case, fit):
    """The two VCTRL of a case's secant, GAIN_SPAN apart about its locked VCTRL, inside the window."""
    curve = fit.curve(case.band)
    locked = curve.vctrl_for(case.ndiv * fit.fref)
    low = min(max(locked - GAIN_SPAN / 2, curve.points[0]), curve.points[-1] - GAIN_SPAN)
    return low, low + GAIN_SPAN


def gain_deck(setup, fit, chosen):
    """Two ring runs a case, each from its own operating point and sized from the fit's period."""
    vdd = setup.vdd
    lines = fitting.tuning_preamble(setup, "ladclk held bands, ring gain at the locked VCTRL")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie")
    lines += [".save " + " ".join(fitting.POINT_VECTORS), ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, case in enumerate(chosen):
        for side, vctrl in zip("ab", gain_points(case, fit)):
            period = 1 / fit.frequency(case.band, vctrl)
            lines += fitting.point_lines(f"gain_{index}{side}", case.band, vdd, vdd / 2, "point",
                                         f"{period:.6g}", f"{vctrl:.5f}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_gains(setup, fit, chosen):
    """Kvco in Hz/V of each case ({(N, band): Hz/V}) at the fit's temperature, from the ring, and the
    run's CPU time."""
    if not chosen:
        return {}, 0.0
    if any(case.at != fit.temp for case in chosen):
        raise HeldError(f"the fit at {fit.temp:g} C was given cases at other temperatures")
    cpu = run_ngspice(setup.folder, "held_gain", gain_deck(setup, fit, chosen))
    gains = {}
    for index, case in enumerate(chosen):
        readings = [fitting.read_point(setup.folder, f"gain_{index}{side}", setup.vdd / 2) for side in "ab"]
        frequencies = [reading.frequency if fit.sensitivity is None
                       else fit.sensitivity.corrected(reading.frequency, reading.deviation()) for reading in readings]
        rise = readings[1].vctrl - readings[0].vctrl
        if abs(rise - GAIN_SPAN) > fitting.WINDOW_TOLERANCE:
            raise HeldError(f"{case.label()}: the runs are {rise * 1e3:.1f} mV apart, not {GAIN_SPAN * 1e3:.0f} mV")
        gain = (frequencies[1] - frequencies[0]) / rise
        if not gain > 0:
            raise HeldError(f"{case.label()}: the ring falls from {frequencies[0] / 1e6:.2f} to "
                            f"{frequencies[1] / 1e6:.2f} MHz as VCTRL rises")
        gains[(case.ndiv, case.band)] = gain
    return gains, cpu


def shortfall_pct(fit, band, frequency):
    """How far a band's range misses a frequency outside it, in percent, negative."""
    curve = fit.curve(band)
    if frequency > curve.high:
        return 100 * (curve.high / frequency - 1)
    if frequency < curve.low:
        return 100 * (frequency / curve.low - 1)
    raise HeldError(f"band {band} holds {frequency / 1e6:.1f} MHz")


def gain(fit, case, gains):
    """Kvco of a case: the ring's for a held band ({(N, band): Hz/V} at the fit's temperature), the fit's
    for a band chosen at that temperature."""
    if not case.held:
        return fit.kvco(case.band, case.ndiv * fit.fref)
    if (case.ndiv, case.band) not in gains:
        raise HeldError(f"{case.label()}: no ring gain was read")
    return gains[(case.ndiv, case.band)]


def loop(fit, ndiv, band, icp, kvco):
    """The linear loop at the fit's pump and filter with a given ring gain."""
    return pll.Loop(icp=fit.pump_current(icp, band), r=fit.r, c1=fit.c1, c2=fit.c2, kvco=kvco, n=ndiv, fref=fit.fref)


def inside(fits, found):
    """The cases whose band holds N x fref at the temperature of their loop, and those whose band misses it."""
    holding = [case for case in found if fits[case.at].holds(case.band, case.ndiv * fits[case.at].fref)]
    return holding, [case for case in found if case not in holding]
