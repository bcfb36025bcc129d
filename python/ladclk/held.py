import copy
import math
import re
from dataclasses import dataclass

from ladclk import fit as fitting
from ladclk import pll, vcofixture
from ladclk.blocks import bits
from ladclk.spicerun import run_ngspice

COLD = -40.0
HOT = 125.0
TEMPS = (COLD, 27.0, HOT)
VDDS = (1.71, 1.89)
NDIVS = range(12, 19)
BANDS = range(8)

# band search of ladclk_ctrl
COUNT_CYCLES = 32
TARGET_COUNT = 32
SEARCH_START = 4

# The fit's quadratic misses the ring's slope by up to 82% near a window end, so every case takes its
# gain from two ring runs this far apart about its locked VCTRL.
GAIN_SPAN = 0.04
GAIN_ROUNDS = 4

# the ring's steering gate (XPA) and the pump's sensing line (300 kOhm into 1 pF) load VCTRL too, so each
# case's filter is fitted to the admittance at VCTRL of all three. The analysis stops at 100 MHz, where the
# fit takes C2, because above about 30 MHz the steering stage's source follower shows a negative conductance.
LOAD_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# a neighbouring code sizes each tuning run of the fit, and code 7 at ss, 1.71 V and -40 C takes 4.2 ns
# to start at the top of its window, so the runs are made longer
FIT_REACH = 1.3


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


TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", flags=re.MULTILINE | re.IGNORECASE)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", flags=re.MULTILINE | re.IGNORECASE)


def setup_at(setup, temp, vdd=None):
    """A copy of a run's setup whose header sets `temp` (and `vdd` where given), in a folder of its own."""
    text = setup.header.read_text()
    for name, pattern in (("temperature", TEMP_LINE), ("supply", VDD_LINE)):
        found = pattern.findall(text)
        if len(found) != 1:
            raise HeldError(f"{setup.header} holds {len(found)} {name} lines, one is needed")
    moved = copy.copy(setup)
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    if vdd is not None:
        text = VDD_LINE.sub(f".param vdd={vdd:g}", text)
        moved.vdd = float(vdd)
    moved.folder = setup.folder / (f"t{temp:g}" if vdd is None else f"v{vdd:g}_t{temp:g}")
    moved.folder.mkdir(parents=True, exist_ok=True)
    moved.header = moved.folder / "header.spice"
    moved.header.write_text(text)
    (moved.folder / ".spiceinit").write_text("set num_threads=1\n")
    return moved


def counts(frequency, ndiv, fref):
    """The CKFB edges that the search can count in its gate of COUNT_CYCLES reference cycles: the whole
    periods that fit in it, or one more, as the free-running CKFB's phase falls against the gate."""
    whole = math.floor(COUNT_CYCLES * frequency / (ndiv * fref) + 1e-9)
    return (whole, whole + 1)


def search(park, ndiv, fref):
    """Every code that ladclk_ctrl's search can settle on from the ring's frequencies at VPARK
    ({code: Hz}), as a sorted tuple: a binary search from code 4 with a last step to a neighbour, keeping
    the count nearest TARGET_COUNT, ties to the higher code, with each count taken both ways."""
    ends = set()

    def follow(trial, step, best, measured):
        if trial not in park:
            raise HeldError(f"the search reached code {trial}, which was not run at VPARK")
        measured = measured | {trial}
        for result in counts(park[trial], ndiv, fref):
            distance = abs(result - TARGET_COUNT)
            kept = best
            if kept is None or distance < kept[0] or (distance == kept[0] and trial > kept[1]):
                kept = (distance, trial)
            faster = result > TARGET_COUNT
            if step == 0:
                following = 2 if faster else 6
            else:
                following = trial - 1 if faster else trial + 1
            if step == 3 or (step == 2 and (following not in BANDS or following in measured)):
                ends.add(kept[1])
            else:
                follow(following, step + 1, kept, measured)

    follow(SEARCH_START, 0, None, frozenset())
    return tuple(sorted(ends))


def park_deck(setup):
    """The park level, then one ring run a code with VCTRL held there, each sized from the run below it.

    The deck takes nothing from a block fit, so that every run that needs a temperature's choice of
    band reads the same frequencies."""
    vdd = setup.vdd
    lines = fitting.tuning_preamble(setup, "ladclk held bands, ring at VPARK")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie")
    lines += [".save " + " ".join(fitting.POINT_VECTORS), ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += vcofixture.band_alters(BANDS[0], vdd) + [f"alter vpark dc = {vdd}", "op"]
    lines += fitting.echo("vpark", "v(vctrl)") + ['let x = v(vctrl)', 'set park_level = "$&x"', "destroy all"]
    for band in BANDS:
        guess = None if band == BANDS[0] else f"$point_period/{vcofixture.BAND_STEP:.6g}"
        lines += fitting.point_lines(f"park_{band}", band, vdd, vdd / 2, "point", guess, "$park_level")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def park_frequencies(setup):
    """The ring's frequency of every code at VPARK ({code: Hz}), as run from its operating point, and the
    run's CPU time."""
    cpu = run_ngspice(setup.folder, "held_park", park_deck(setup))
    vpark = fitting.read_echoes((setup.folder / "held_park.log").read_text(), ["vpark"])["vpark"]
    park = {}
    for band in BANDS:
        reading = fitting.read_point(setup.folder, f"park_{band}", setup.vdd / 2)
        if abs(reading.vctrl - vpark) > fitting.WINDOW_TOLERANCE:
            raise HeldError(f"code {band} ran at {reading.vctrl:.4f} V, not at VPARK {vpark:.4f} V")
        park[band] = reading.frequency
    return park, cpu


def corrected(fit, reading):
    return reading.frequency if fit.sensitivity is None else fit.sensitivity.corrected(reading.frequency,
                                                                                          reading.deviation())


def held_fit(setup, chosen):
    """Block fit without the ring's kick over the codes from the lowest to the highest that the search
    can take ({temp: {N: (code, ...)}}). Codes above them are left out, because at ff and 1.71 V codes 6
    and 7 bend back at the top of their window (code 7 runs 949, 1268 and 1466 MHz over it at 125 C)."""
    codes = sorted({code for found in chosen.values() for codes in found.values() for code in codes})
    return fitting.characterize(setup, bands=range(codes[0], codes[-1] + 1), kick=False, reach=FIT_REACH)


def choices(parks, fref=fitting.FREF):
    """{temp: {N: (code, ...)}}, the codes that the search can take at each temperature, from
    {temp: {code: Hz}}."""
    return {temp: {ndiv: search(park, ndiv, fref) for ndiv in NDIVS} for temp, park in parks.items()}


def cases(chosen):
    """Every band that the search can take for each N at each temperature ({temp: {N: (code, ...)}}), at
    every temperature; a band that can be chosen where its loop runs is never marked held."""
    temps = sorted(chosen)
    if not temps:
        raise HeldError("no temperatures to hold bands over")
    for temp in temps:
        if set(chosen[temp]) != set(NDIVS):
            raise HeldError(f"the search's codes at {temp:g} C do not cover N = {NDIVS[0]} to {NDIVS[-1]}")
    found = {}
    for ndiv in NDIVS:
        for temp in temps:
            for band in chosen[temp][ndiv]:
                for at in temps:
                    key = (ndiv, band, at)
                    if key not in found or (found[key].held and temp == at):
                        found[key] = Case(ndiv, band, temp, at)
    return [found[key] for key in sorted(found)]


def gain_points(fit, band, centre):
    """The two VCTRL of a secant, GAIN_SPAN apart about `centre`, inside the band's window."""
    curve = fit.curve(band)
    low = min(max(centre - GAIN_SPAN / 2, curve.points[0]), curve.points[-1] - GAIN_SPAN)
    return low, low + GAIN_SPAN


def gain_deck(setup, fit, pairs):
    """Two ring runs a case ({(N, band): (VCTRL, VCTRL)}), each from its own operating point and sized
    from the fit's period."""
    vdd = setup.vdd
    lines = fitting.tuning_preamble(setup, "ladclk held bands, ring gain at the locked VCTRL")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie")
    lines += [".save " + " ".join(fitting.POINT_VECTORS), ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, ((_, band), points) in enumerate(sorted(pairs.items())):
        for side, vctrl in zip("ab", points):
            period = 1 / fit.frequency(band, vctrl)
            lines += fitting.point_lines(f"gain_{index}{side}", band, vdd, vdd / 2, "point",
                                         f"{period:.6g}", f"{vctrl:.5f}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Gain:
    """The ring's secant gain (Hz/V) about a case's lock, and the VCTRL at which it meets N x fref."""

    kvco: float
    vctrl: float
    rounds: int


def read_pairs(setup, fit, pairs):
    """Each pair's two (VCTRL, Hz) readings, GAIN_SPAN apart."""
    found = {}
    for index, ((ndiv, band), points) in enumerate(sorted(pairs.items())):
        readings = [fitting.read_point(setup.folder, f"gain_{index}{side}", setup.vdd / 2) for side in "ab"]
        rise = readings[1].vctrl - readings[0].vctrl
        if abs(rise - GAIN_SPAN) > fitting.WINDOW_TOLERANCE:
            raise HeldError(f"N {ndiv}, band {band} at {fit.temp:g} C: the runs are {rise * 1e3:.1f} mV apart, "
                            f"not {GAIN_SPAN * 1e3:.0f} mV")
        found[(ndiv, band)] = [(reading.vctrl, corrected(fit, reading)) for reading in readings]
    return found


def lock_estimate(runs, target):
    """VCTRL at which the runs so far ([(VCTRL, Hz)]) meet the target: between the two nearest runs that
    bracket it, else on the secant of the two nearest it."""
    runs = sorted(runs)
    for (low, low_f), (high, high_f) in zip(runs, runs[1:]):
        if low_f <= target <= high_f:
            return low + (target - low_f) * (high - low) / (high_f - low_f)
    (first, first_f), (second, second_f) = sorted(runs, key=lambda run: abs(run[1] - target))[:2]
    if first_f == second_f:
        raise HeldError(f"two runs at {first:.4f} and {second:.4f} V give the same frequency")
    return first + (target - first_f) * (second - first) / (second_f - first_f)


def ring_gains(setup, fit, chosen):
    """The ring's gain of each case at the fit's temperature ({(N, band): Gain}) and the runs' CPU time.

    The first pair of runs is centred on the fit's lock VCTRL. Where the ring meets N x fref outside a
    pair, the next pair is centred on the lock read from every run so far, so that each secant spans
    the lock."""
    if not chosen:
        return {}, 0.0
    if any(case.at != fit.temp for case in chosen):
        raise HeldError(f"the fit at {fit.temp:g} C was given cases at other temperatures")
    centres = {(case.ndiv, case.band): fit.vctrl_for(case.band, case.ndiv * fit.fref) for case in chosen}
    runs = {key: [] for key in centres}
    gains, cpu = {}, 0.0
    for number in range(1, GAIN_ROUNDS + 1):
        pairs = {key: gain_points(fit, key[1], centre) for key, centre in centres.items()}
        cpu += run_ngspice(setup.folder, "held_gain" if number == 1 else f"held_gain{number}",
                           gain_deck(setup, fit, pairs))
        centres = {}
        for key, pair in read_pairs(setup, fit, pairs).items():
            (low, low_f), (high, high_f) = pair
            slope = (high_f - low_f) / (high - low)
            if not slope > 0:
                raise HeldError(f"N {key[0]}, band {key[1]} at {fit.temp:g} C: the ring falls from "
                                f"{low_f / 1e6:.2f} to {high_f / 1e6:.2f} MHz as VCTRL rises")
            runs[key] += pair
            target = key[0] * fit.fref
            locked = lock_estimate(runs[key], target)
            if low_f <= target <= high_f or gain_points(fit, key[1], locked) == pairs[key]:
                gains[key] = Gain(slope, low + (target - low_f) / slope, number)
            else:
                centres[key] = locked
        if not centres:
            return gains, cpu
    ndiv, band = sorted(centres)[0]
    raise HeldError(f"N {ndiv}, band {band} at {fit.temp:g} C: the ring's lock moved outside its runs "
                    f"after {GAIN_ROUNDS} pairs")


@dataclass(frozen=True)
class AtLock:
    """A case's filter fitted to the admittance at VCTRL with its loads, and the pump's current at its
    locked VCTRL over the fit's at VREF, as the linear loop takes them."""

    r: float
    c1: float
    c2: float
    pump: float


def lock_deck(setup, locks):
    """The filter, the pump and the ring on VCTRL, loaded as in ladclk_core, with VCTRL held by a source at
    each case's lock ({(N, band): (V, ICP)}): the pump's source and sink currents there at the case's band
    and ICP, then an AC analysis about the idle operating point."""
    vdd = setup.vdd
    lines = fitting.tuning_preamble(setup, "ladclk held bands, pump and admittance at VCTRL at each lock")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie", window=False, pump_supplies=True)
    lines += [f"vctl vctrl 0 dc {vdd / 2:.4f} ac 1", ".control"]
    for index, ((_, band), (vctrl, code)) in enumerate(sorted(locks.items())):
        lines += vcofixture.band_alters(band, vdd)
        lines += [f"alter vicp{bit} dc = {vdd if value else 0}" for bit, value in enumerate(bits(code, 5))]
        lines.append(f"alter vctl dc = {vctrl:.5f}")

        # source and sink, each alone
        for side, sign in (("up", ""), ("dn", "-")):
            lines += [f"alter v{side} dc = {vdd}", f"alter v{side}b dc = 0", "op"]
            lines += fitting.echo(f"lock{index}_{side}", f"{sign}i(vctl)")
            lines += [f"alter v{side} dc = 0", f"alter v{side}b dc = {vdd}", "destroy all"]

        # idle admittance
        lines += [f"ac dec 1 {LOAD_FREQUENCIES[0]:g} {LOAD_FREQUENCIES[-1]:g}", "let y = -i(vctl)"]
        for point, _ in enumerate(LOAD_FREQUENCIES):
            lines += fitting.echo(f"lock{index}_f{point}", f"real(frequency[{point}])")
            lines += fitting.echo(f"lock{index}_re{point}", f"real(y[{point}])")
            lines += fitting.echo(f"lock{index}_im{point}", f"imag(y[{point}])")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def at_locks(setup, fit, gains, codes):
    """Each case's filter with its loads and pump at its lock ({(N, band): Gain}, with ICP from `codes`), as
    {(N, band): AtLock}, and the run's CPU time."""
    if not gains:
        return {}, 0.0
    locks = {key: (gain.vctrl, codes(*key)) for key, gain in gains.items()}
    cpu = run_ngspice(setup.folder, "held_lock", lock_deck(setup, locks))
    names = [f"lock{index}_{part}" for index, _ in enumerate(locks) for part in ("up", "dn")]
    names += [f"lock{index}_{part}{point}" for index, _ in enumerate(locks) for point, _ in enumerate(LOAD_FREQUENCIES)
              for part in ("f", "re", "im")]
    values = fitting.read_echoes((setup.folder / "held_lock.log").read_text(), names)
    found = {}
    for index, key in enumerate(sorted(locks)):
        vctrl, code = locks[key]
        label = f"N {key[0]}, band {key[1]} at {vctrl:.4f} V"
        frequencies = [values[f"lock{index}_f{point}"] for point, _ in enumerate(LOAD_FREQUENCIES)]
        admittances = [complex(values[f"lock{index}_re{point}"], values[f"lock{index}_im{point}"])
                       for point, _ in enumerate(LOAD_FREQUENCIES)]
        try:
            r, c1, c2 = fitting.filter_values(frequencies, admittances)
            pump = (values[f"lock{index}_up"] + values[f"lock{index}_dn"]) / 2 / fit.pump_current(code, key[1])
        except fitting.FitError as error:
            raise HeldError(f"{label}: {error}") from None
        if not min(values[f"lock{index}_up"], values[f"lock{index}_dn"]) > 0:
            raise HeldError(f"{label}: the pump gives {values[f'lock{index}_up']:.4g} A up and "
                            f"{values[f'lock{index}_dn']:.4g} A down at ICP {code}")
        found[key] = AtLock(r, c1, c2, pump)
    return found, cpu


def shortfall_pct(fit, band, frequency):
    """How far a band's range misses a frequency outside it, in percent, negative."""
    curve = fit.curve(band)
    if frequency > curve.high:
        return 100 * (curve.high / frequency - 1)
    if frequency < curve.low:
        return 100 * (frequency / curve.low - 1)
    raise HeldError(f"band {band} holds {frequency / 1e6:.1f} MHz")


def gain(case, gains):
    """The ring's gain of a case ({(N, band): Gain} at the temperature of its loop), in Hz/V."""
    if (case.ndiv, case.band) not in gains:
        raise HeldError(f"{case.label()}: no ring gain was read")
    return gains[(case.ndiv, case.band)].kvco


def loop(fit, ndiv, band, icp, kvco, lock=None):
    """The linear loop with a given ring gain, with the pump and the filter with its loads read at the lock
    (AtLock) where given, else with the fit's pump at VREF and its filter alone."""
    if lock is None:
        lock = AtLock(fit.r, fit.c1, fit.c2, 1.0)
    return pll.Loop(icp=fit.pump_current(icp, band) * lock.pump, r=lock.r, c1=lock.c1, c2=lock.c2, kvco=kvco,
                    n=ndiv, fref=fit.fref)


def inside(fits, found):
    """The cases whose band holds N x fref at the temperature of their loop, and those whose band misses it."""
    holding = [case for case in found if fits[case.at].holds(case.band, case.ndiv * fits[case.at].fref)]
    return holding, [case for case in found if case not in holding]
