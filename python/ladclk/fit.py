import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ladclk import lines as filtered, measure, pll, vcofixture
from ladclk.blocks import BLOCKS, Setup, bits, hand_blocks
from ladclk.corner import header as corner_header
from ladclk.spicerun import LoopError, run_ngspice
from ladclk.vcofixture import BAND_STEP, REACH_DOWN, REACH_UP

FREF = 40e6
TREF = 1 / FREF
WINDOW = 0.40
BANDS = tuple(range(8))
ICP_CODES = (7, 31)
BAND_CURRENT_SPREAD = 0.01
ICP_MAX = 31
PARK_STEP = 0.01
PARK_AGREE = 2e-3
LPF_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)

KINDS = ("mid", "bottom", "top")

# shape point and VCTRL ramp of the kick run. The ramp is as slow as a long pump pulse,
# because a faster step kicks the ring's bias the other way for a period.
SHAPE_OFFSET = 0.20
KICK_HEIGHT = 0.10
KICK_AFTER = 50e-9
KICK_RAMP = 5e-9
KICK_TAUS = np.geomspace(0.5e-9, 100e-9, 93)
KICK_LIMIT = 3.0
# a VREF that the ramp moves by less than this share of the ramp's height leaves no slow share to fit
VREF_PULL_FLOOR = 0.02
SHAPE_LIMIT = 5.0

# the window ends may differ from VREF -+ 0.40 V by the pass gate's drop alone
WINDOW_TOLERANCE = 2e-3

# tuning runs. The ring starts from its operating point and is read over four cycles from the second
# after its first rising edge, the same cycles in every run, so that the lines' correction holds for
# each. After its first cycle the extracted ring's period stays within 0.2% of its later value. Trap
# at 55 steps a cycle reads about 0.3% low, as the transistor loop does at its 30 ps step.
STEPS_PER_CYCLE = vcofixture.STEPS_PER_CYCLE
SETTLE_PERIODS = 2
MEASURE_PERIODS = 4
HALVES_AGREE = 3e-3
TUNE_STEP = 40e-12
TUNE_STOP = 25e-9
# the first edge comes 1.5 to 2 periods after the start, and one more period covers a short guess
START_PERIODS = 2
START_TIME = 1e-9
RUN_PERIODS = START_PERIODS + SETTLE_PERIODS + MEASURE_PERIODS + 1

# of a set of more than four bands the tuning runs take four, and the others are interpolated by a
# cubic in the band code through the log of each point's frequency. On the extraction at tt that
# cubic through bands 0, 2, 4 and 7 lies within 0.06% of every band's measured points.
INTERPOLATED_FROM = 4
POINT_VECTORS = ["v(ckv)", "v(vctrl)", "v(xvco.vref)", "v(xvco.nf)", "v(xvco.nfr)", "v(xvco.pf)", "v(xvco.pfr)"]

# the window ends of the first band are sized from its middle point by the band plan's reach,
# which the extracted ring exceeds by up to about 8% at the bottom
FIRST_REACH = 1.15

# currents that push each filtered line about 2 mV through its 10 MOhm in the operating point and
# stop as the run starts, for the lines' sensitivity. A charge pulse after the start would leave
# the bias nodes behind the lines at their unpushed values, which they leave only over tens of ns.
PUSH = {"nf": 0.2e-9, "pf": 0.2e-9}
PUSH_FALL = 0.1e-9

# detector run. Only the first UP pulse is read, and it ends within 0.5 ns of the reference edge
# at tt, ss and ff, so the run stops 1.5 ns after that edge.
PFD_EDGE = 1e-9
PFD_STOP = 2.5e-9
# the step's own control refines the edges, and a 10 ps bound keeps the ring's run short
PFD_STEP = 10e-12
EDGE = 100e-12


class FitError(ValueError):
    pass


# tuning curve arithmetic

def quadratic(points, frequencies):
    """Coefficients (c0, c1, c2) of f = c0 + c1 v + c2 v^2 through three points."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.shape != (3,) or frequencies.shape != (3,):
        raise FitError(f"a band needs exactly three points, got {points.size} and {frequencies.size}")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies))):
        raise FitError("tuning points hold a value that is not finite")
    if np.any(np.diff(points) <= 0):
        raise FitError(f"control voltages do not rise: {points}")
    if np.any(frequencies <= 0):
        raise FitError(f"frequencies must be positive: {frequencies}")
    return np.linalg.solve(np.vander(points, 3, increasing=True), frequencies)


def shape_product(vctrl, points):
    """(v - p0)(v - p1)(v - p2), zero at the three points of a band."""
    return float((vctrl - points[0]) * (vctrl - points[1]) * (vctrl - points[2]))


def shape_slope(vctrl, points):
    a, b, c = (vctrl - point for point in points)
    return float(a * b + a * c + b * c)


@dataclass(frozen=True)
class TuningCurve:
    """Tuning curve of one band, valid between its lowest and highest point.

    The quadratic through the three points is scaled by 1 + shape (v - p0)(v - p1)(v - p2),
    so that it keeps its points and takes the bend that every band shares.
    """

    points: np.ndarray
    frequencies: np.ndarray
    shape: float = 0.0
    coefficients: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        points = np.asarray(self.points, dtype=float)
        frequencies = np.asarray(self.frequencies, dtype=float)
        object.__setattr__(self, "points", points)
        object.__setattr__(self, "frequencies", frequencies)
        object.__setattr__(self, "shape", float(self.shape))
        coefficients = quadratic(points, frequencies)
        object.__setattr__(self, "coefficients", coefficients)
        if not math.isfinite(self.shape) or abs(self.shape) > SHAPE_LIMIT:
            raise FitError(f"shape term {self.shape} per V^3 is not a number within +-{SHAPE_LIMIT}")

        # the slope is a quartic in v, so it is checked on a fine grid that holds both ends
        grid = np.linspace(points[0], points[-1], 401)
        slopes = [self.slope_at(v) for v in grid]
        if min(slopes) <= 0:
            raise FitError(f"tuning curve is not monotonic over {points[0]:.3f} to {points[-1]:.3f} V "
                           f"(slope {slopes[0] / 1e6:.1f} and {slopes[-1] / 1e6:.1f} MHz/V at the ends, "
                           f"{min(slopes) / 1e6:.1f} MHz/V at least, points {frequencies / 1e6} MHz)")

    @property
    def low(self):
        return float(self.frequencies[0])

    @property
    def high(self):
        return float(self.frequencies[-1])

    def _inside(self, vctrl):
        vctrl = float(vctrl)
        tolerance = 1e-9
        if not self.points[0] - tolerance <= vctrl <= self.points[-1] + tolerance:
            raise FitError(f"VCTRL {vctrl:.4f} V is outside the window {self.points[0]:.4f} to {self.points[-1]:.4f} V")
        return vctrl

    def _quadratic(self, vctrl):
        c0, c1, c2 = self.coefficients
        return float(c0 + c1 * vctrl + c2 * vctrl * vctrl)

    def slope_at(self, vctrl):
        c0, c1, c2 = self.coefficients
        slope = c1 + 2 * c2 * vctrl
        return float(slope * (1 + self.shape * shape_product(vctrl, self.points))
                     + self._quadratic(vctrl) * self.shape * shape_slope(vctrl, self.points))

    def frequency(self, vctrl):
        vctrl = self._inside(vctrl)
        return self._quadratic(vctrl) * (1 + self.shape * shape_product(vctrl, self.points))

    def holds(self, frequency):
        return self.low <= float(frequency) <= self.high

    def vctrl_for(self, frequency):
        frequency = float(frequency)
        if not self.holds(frequency):
            raise FitError(f"{frequency / 1e6:.2f} MHz is outside the band's {self.low / 1e6:.2f} "
                           f"to {self.high / 1e6:.2f} MHz")

        # bisection, since the curve rises over the whole window
        low, high = float(self.points[0]), float(self.points[-1])
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def kvco(self, frequency):
        return self.slope_at(self.vctrl_for(frequency))

    def relative_gain(self, frequency):
        """kappa = Kvco/f at the frequency, or at the nearer end of the band outside it."""
        frequency = float(frequency)
        if frequency < self.low:
            return self.slope_at(self.points[0]) / self.low
        if frequency > self.high:
            return self.slope_at(self.points[-1]) / self.high
        return self.kvco(frequency) / frequency


def shape_from(points, frequencies, vctrl, frequency):
    """Shape term that takes the quadratic through the band's three points to a fourth point."""
    points = np.asarray(points, dtype=float)
    product = shape_product(float(vctrl), points) if points.shape == (3,) else 0.0
    if not (math.isfinite(float(vctrl)) and math.isfinite(float(frequency)) and frequency > 0):
        raise FitError(f"the shape point ({vctrl} V, {frequency} Hz) is not a finite positive reading")
    if not points[0] < vctrl < points[-1] or abs(product) < 1e-4 * (points[-1] - points[0]) ** 3:
        raise FitError(f"the shape point at {float(vctrl):.4f} V must lie inside the window and away from its three points")
    base = TuningCurve(points, frequencies).frequency(vctrl)
    return (float(frequency) / base - 1) / product


# ring's answer to a ramp of VCTRL

def highpass(time, values, tau):
    """values less their first-order low-pass with time constant tau, from rest, on the record's own grid."""
    lagged = np.empty_like(values)
    lagged[0] = values[0]
    factors = np.exp(-np.diff(time) / tau)
    for index, factor in enumerate(factors, start=1):
        # exact for a value that moves linearly between samples
        lagged[index] = (values[index] - (values[index] - values[index - 1]) * tau / (time[index] - time[index - 1])
                         * (1 - factor) - (values[index - 1] - lagged[index - 1]) * factor)
    return values - lagged


def period_means(time, values, edges):
    """Mean of values over each period between successive edges."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    at = np.interp(edges, time, area)
    return np.diff(at) / np.diff(edges)


def recovery_tau(time, values, rest, since):
    """Time constant of the decay of values towards rest after `since`, from a straight fit to the
    logarithm of the deviation while it is above a tenth of its peak."""
    time, values = measure._waveform(time, values)
    after = time >= since
    deviation = np.abs(values[after] - rest)
    if deviation.size < 3 or deviation.max() <= 0:
        raise FitError("the record holds no decay after the ramp")
    peak = int(np.argmax(deviation))
    tail = deviation[peak:]
    kept = tail > 0.1 * tail[0]
    if np.count_nonzero(kept) < 3:
        raise FitError("the decay after the ramp is too short to fit")
    slope = np.polyfit(time[after][peak:][kept], np.log(tail[kept]), 1)[0]
    if not slope < 0:
        raise FitError("the deviation after the ramp does not decay")
    return float(-1 / slope)


def kick_from(time, vctrl, edges, start, stop, before, slow_tau):
    """The ring's answer to a VCTRL ramp as two lagging shares, the fast time constant, and the final frequency.

    The ring's frequency is taken as f_before + (f_after - f_before) (u - a1 hp1(u) - a2 hp2(u)), with u
    the ramp scaled from 0 to 1 and hp1, hp2 its high-passes of time constants tau1 and slow_tau. Each
    period's mean is fitted by least squares in f_after, a1 and a2 for every tau1 of a fixed grid. A fast
    share above 1 is a ring that slows while VCTRL rises. With no slow_tau, a2 is held at zero.
    """
    time, vctrl = measure._waveform(time, vctrl)
    edges = measure._times("CKV edges", edges, minimum=2)
    before = measure._positive("frequency before the ramp", before)
    if slow_tau is not None:
        slow_tau = measure._positive("slow time constant", slow_tau)
    if stop == start:
        raise FitError("the ramp has no height")
    moving = np.flatnonzero(np.abs(vctrl - start) > 0.01 * abs(stop - start))
    if moving.size == 0:
        raise FitError("VCTRL does not move in the record")
    edges = edges[edges >= time[max(moving[0] - 1, 0)]]
    if edges.size < 16:
        raise FitError(f"{edges.size} CKV edges after VCTRL starts to move, at least 16 are needed")
    scaled = (vctrl - start) / (stop - start)
    rates = 1 / np.diff(edges) - before
    ramp = period_means(time, scaled, edges)
    columns = [] if slow_tau is None else [-period_means(time, highpass(time, scaled, slow_tau), edges)]
    best = None
    for tau in KICK_TAUS:
        basis = np.column_stack([ramp, -period_means(time, highpass(time, scaled, tau), edges), *columns])
        solution, _, rank, _ = np.linalg.lstsq(basis, rates, rcond=None)
        if rank < basis.shape[1]:
            continue
        residual = float(np.sum((basis @ solution - rates) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), solution)
    if best is None:
        raise FitError("the ring's answer to the ramp cannot be fitted")
    _, tau, solution = best
    change, lag_fast = solution[:2]
    lag_slow = solution[2] if columns else 0.0
    if abs(change) < 1e-3 * before:
        raise FitError(f"the ramp moves the ring by {change / 1e6:.3f} MHz, too little to fit its answer")
    shares = (float(lag_fast / change), float(lag_slow / change))
    if not all(abs(share) < KICK_LIMIT for share in shares):
        raise FitError(f"the ring's lagging shares of the ramp are {shares[0]:.3g} and {shares[1]:.3g}, "
                       f"outside +-{KICK_LIMIT}")
    if tau in (KICK_TAUS[0], KICK_TAUS[-1]):
        raise FitError(f"the fast time constant of the ring's answer, {tau * 1e9:.3g} ns, "
                       "lies at the end of the searched range")
    return shares[0], tau, shares[1], float(before + change)


# pump current

def pump_ratio(codes, currents, band_current):
    """Line of Icp/I_B against (ICP + 1)/16 through the measured codes, as (offset, slope)."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size < 2 or codes.shape != currents.shape:
        raise FitError(f"the pump needs at least two codes with one current each, got {codes.size} and {currents.size}")
    if band_current <= 0 or not math.isfinite(band_current):
        raise FitError(f"band current must be positive, got {band_current}")
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise FitError(f"pump currents must be positive: {currents}")
    units = (codes + 1) / 16
    slope, offset = np.polyfit(units, currents / band_current, 1)
    if slope <= 0:
        raise FitError("pump current does not rise with ICP")
    return float(offset), float(slope)


# filter values

def filter_values(frequencies, admittances):
    """R, C1 and C2 of R + 1/(s C1) in parallel with 1/(s C2), from admittances at two or more frequencies.

    C1 and R come from a point near the zero and C2 from the highest point, refined in turn.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.size < 2 or frequencies.shape != admittances.shape:
        raise FitError("filter admittance needs two or more frequencies, one value each")
    if not np.all(np.isfinite(admittances)):
        raise FitError("filter admittance holds a value that is not finite")
    high = int(np.argmax(frequencies))
    total = admittances[int(np.argmin(frequencies))].imag / (2 * np.pi * frequencies.min())
    if total <= 0:
        raise FitError("filter admittance at the lowest frequency is not capacitive")
    mid = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    if mid == high:
        raise FitError("filter admittance needs a point near 1 MHz below the highest")
    omega_mid, omega_high = 2 * np.pi * frequencies[mid], 2 * np.pi * frequencies[high]
    c2 = admittances[high].imag / omega_high
    for _ in range(20):
        branch = 1 / (admittances[mid] - 1j * omega_mid * c2)
        r = branch.real
        c1 = -1 / (omega_mid * branch.imag)
        if not (r > 0 and c1 > 0):
            raise FitError(f"filter admittance does not fit R, C1 and C2 (R {r:.4g}, C1 {c1:.4g})")
        c2 = (admittances[high] - 1 / (r + 1 / (1j * omega_high * c1))).imag / omega_high
        if c2 <= 0:
            raise FitError(f"filter admittance gives C2 of {c2:.4g} F")
    return float(r), float(c1), float(c2)


def thevenin(v0, i0, v1, i1):
    """Source resistance and open-circuit voltage of a node that delivers i0 into a hold at v0 and i1 at v1."""
    if v1 == v0:
        raise FitError("the two held voltages are equal")
    conductance = (i0 - i1) / (v1 - v0)
    if not conductance > 0:
        raise FitError(f"the source shows no finite positive resistance ({i0:.4g} A at {v0:.4f} V, "
                       f"{i1:.4g} A at {v1:.4f} V)")
    return 1 / conductance, v0 + i0 / conductance


def lpf_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


# the fit

@dataclass
class BlockFit:
    corner: str
    vdd: float
    temp: float
    vref: float
    vpark: float
    r: float
    c1: float
    c2: float
    pfd_reset_s: float
    pfd_delay_s: float
    bands: dict
    band_current: dict
    pump_up: dict = field(default_factory=dict)
    pump_down: dict = field(default_factory=dict)
    park_ohm: float = float("nan")
    fref: float = FREF
    shape: float = 0.0
    kick_fast: float = 0.0
    kick_fast_tau: float = 1e-9
    kick_slow: float = 0.0
    kick_slow_tau: float = 1e-8
    # the lines' sensitivity, each band's points as read with the lines where the ring's start left them,
    # and the bands that the tuning runs took
    sensitivity: object = None
    operating: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    tuned: tuple = ()
    curves: dict = field(init=False, repr=False)

    def __post_init__(self):
        for share, tau in ((self.kick_fast, self.kick_fast_tau), (self.kick_slow, self.kick_slow_tau)):
            if not (abs(share) < KICK_LIMIT and tau > 0):
                raise FitError(f"ring kick of {share} with a time constant of {tau} s is out of range")
        self.curves = {}
        for band, (points, frequencies) in self.bands.items():
            try:
                self.curves[band] = TuningCurve(points, frequencies, self.shape)
            except FitError as error:
                raise FitError(f"band {band}: {error}") from None
        self._ratios = {}
        for band in self.pump_up:
            if band not in self.band_current:
                raise FitError(f"pump measured at band {band} without its band current")
            codes = sorted(self.pump_up[band])
            if sorted(self.pump_down.get(band, {})) != codes:
                raise FitError(f"band {band}: up and down currents are not at the same codes")
            mean = [(self.pump_up[band][code] + self.pump_down[band][code]) / 2 for code in codes]
            self._ratios[band] = pump_ratio(codes, mean, self.band_current[band])

    def curve(self, band):
        if band not in self.curves:
            raise FitError(f"band {band} was not characterised (have {sorted(self.curves)})")
        return self.curves[band]

    def frequency(self, band, vctrl):
        return self.curve(band).frequency(vctrl)

    def vctrl_for(self, band, frequency):
        return self.curve(band).vctrl_for(frequency)

    def kvco(self, band, frequency):
        return self.curve(band).kvco(frequency)

    def holds(self, band, frequency):
        return self.curve(band).holds(frequency)

    def pump_current(self, icp, band):
        if isinstance(icp, bool) or not isinstance(icp, (int, np.integer)) or not 0 <= icp <= ICP_MAX:
            raise FitError(f"ICP must be a whole number from 0 to {ICP_MAX}, got {icp!r}")
        if band not in self._ratios:
            raise FitError(f"the pump was not measured at band {band}")

        # a measured code is taken as measured, so that a fault in one DAC leg shows
        if icp in self.pump_up[band]:
            return (self.pump_up[band][icp] + self.pump_down[band][icp]) / 2
        offset, slope = self._ratios[band]
        return (offset + slope * (icp + 1) / 16) * self.band_current[band]

    def loop(self, ndiv, band, icp):
        target = ndiv * self.fref
        return pll.Loop(icp=self.pump_current(icp, band), r=self.r, c1=self.c1, c2=self.c2,
                        kvco=self.kvco(band, target), n=ndiv, fref=self.fref)


def park_choice(fit, bands, target):
    """The code the band search takes: frequency at VPARK nearest the target, ties to the higher code."""
    distance = {band: abs(fit.frequency(band, fit.vpark) - target) for band in bands}
    return min(sorted(bands, reverse=True), key=lambda band: distance[band])


# decks

def hand_setup(corner, folder, temp=None, vdd=None):
    """A run set up as Setup sets one up by hand, with the project's blocks, in a folder of the caller's,
    at the corner's own temperature and supply unless `temp` or `vdd` is given."""
    try:
        text = corner_header(corner, temp=temp, vdd=vdd)
    except ValueError as error:
        raise FitError(str(error)) from None

    # Setup's own constructor would write into the loop bench's folder, so the fields are set here
    setup = Setup.__new__(Setup)
    setup.corner = corner
    setup.folder = Path(folder) / corner
    setup.folder.mkdir(parents=True, exist_ok=True)
    setup.header = setup.folder / "header.spice"
    setup.header.write_text(text)
    setup.vdd = float(text.rsplit("vdd=", 1)[1])
    try:
        setup.blocks, setup.extracted = hand_blocks(BLOCKS)
    except LoopError as error:
        raise FitError(str(error)) from None
    for path in setup.blocks:
        if not path.is_file():
            raise FitError(f"missing input {path}")
    (setup.folder / ".spiceinit").write_text("set num_threads=1\n")
    return setup


def header_temp(path):
    found = re.findall(r"^\s*\.temp\s+(\S+)", path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FitError(f"{path} holds {len(found)} .temp lines, one is needed")
    return float(found[0])


def driven(name, value, vdd):
    """A control bit from a kit buffer, so that alter can move it between operating points."""
    return [f"v{name}_in {name}_in 0 dc {vdd if value else 0}",
            f"x{name}_drv {name}_in 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_1"]


def tied(name, value):
    high, low = (name, f"{name}_low") if value else (f"{name}_high", name)
    return [f"xtie{name} 0 0 vdig vdig {high} {low} sky130_fd_sc_hd__conb_1"]


def alter_bits(prefix, value, width, vdd):
    return [f"alter v{prefix}{index}_in dc = {vdd if bit else 0}" for index, bit in enumerate(bits(value, width))]


def echo(name, expression):
    return [f"let x = {expression}", f'echo "fit {name} = $&x"']


def pump_codes(bands):
    """ICP codes measured in each band: the two codes of the line and every code the trim table gives that band."""
    from ladclk.trim_table import ICP
    return {band: sorted(set(ICP_CODES) | {code for (_, entry_band), code in ICP.items() if entry_band == band})
            for band in bands}


def statics_states(bands, codes):
    """States of the statics sweep: at each band every code with UP and then DN, the codes rising at
    one band and falling at the next, then PARK at VREF and a step above. A point that switches a
    band bit or one of the pump's two largest legs falls back to gmin stepping, while a switch of the
    pump's side alone converges at once, so the order switches each band once and each leg twice."""
    states = []
    for number, band in enumerate(bands):
        order = codes[band] if number % 2 == 0 else codes[band][::-1]
        states += [(side, band, code) for code in order for side in ("up", "dn")]
    _, band, code = states[-1]
    return states + [("park", band, code)] * 2


def state_source(name, high, vdd):
    """A control input at VDD in the listed states of the sweep and at 0 V in the others."""
    terms = " + ".join(f"(abs(v(state) - {index}) < 0.5)" for index in high)
    return [f"b{name}_in {name}_in 0 v = {vdd} * ({terms or '0'})",
            f"x{name}_drv {name}_in 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_1"]


def sweep_anchors(band, vdd, lines=None):
    """Nodeset of the VCO's nets whose only DC path is a res_xhigh_po line: the change detector's
    delay nets at their inputs' levels, and the filtered lines at the values given."""
    levels = {f"dl{k}": vdd if bit else 0.0 for k, bit in enumerate(bits(band, 3))}
    levels["dle"] = vdd
    levels.update(lines or {})
    return ".nodeset " + " ".join(f"v(xvco.{net})={level:.4f}" for net, level in levels.items())


def statics_deck(setup, bands, vref, codes, lines_at=None):
    """Band and pump currents and the park source in one DC sweep over the states of the control
    bits, each point starting from the last, and the filter's admittance."""
    vdd = setup.vdd
    states = statics_states(bands, codes)
    lines = setup.preamble("ladclk block fit, band and pump currents, filter")
    lines += [".option klu", f"vsup vsup 0 {vdd}", "rsup vsup vdda 1", f"vdig vdig 0 {vdd}", "vstate state 0 dc 0"]

    # ngspice starts a DC sweep with a plain Newton pass whatever noopiter says. From the junction
    # guesses the nets behind the long res_xhigh_po lines have almost no conductance, and that pass
    # overflowed their voltage coefficient at ss with the ICP 16 leg at half size, so they are anchored.
    lines.append(sweep_anchors(states[0][1], vdd, lines_at))

    # oscillator and pump with every control bit driven
    lines += driven("en", 1, vdd)
    high = {name: [] for name in ["park", "up", "upb", "dn", "dnb"] + [f"band{k}" for k in range(3)]
            + [f"icp{k}" for k in range(5)]}
    for index, (side, band, code) in enumerate(states):
        for name in [f"band{k}" for k, bit in enumerate(bits(band, 3)) if bit]:
            high[name].append(index)
        for name in [f"icp{k}" for k, bit in enumerate(bits(code, 5)) if bit]:
            high[name].append(index)
        high[side].append(index)
        high["upb"].extend([] if side == "up" else [index])
        high["dnb"].extend([] if side == "dn" else [index])
    for name, indices in high.items():
        lines += state_source(name, indices, vdd)
    lines += [
        "xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp_vco ladclk_vco",
        "vprobe ibcp_vco ibcp 0",
        "xcp vdda 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp",
        "xlpf vctrl 0 ladclk_lpf",
        "vctl vctrl vctl_level 0",
        f"bctl vctl_level 0 v = {vref:.5f} + {PARK_STEP} * (v(state) > {len(states) - 1.5})",
    ]

    # filter alone
    lines += [f"vlpf lpfa 0 dc {vref:.5f} ac 1", "xlpfa lpfa 0 ladclk_lpf", ".control"]
    lines += [f"dc vstate 0 {len(states) - 1} 1", "let ictl = i(vctl)", "let iband = -i(vprobe)", "let level = v(vctrl)"]
    for index, (side, band, code) in enumerate(states[:-2]):
        sign = "" if side == "up" else "-"
        lines += echo(f"{side}_b{band}_c{code}", f"{sign}ictl[{index}]")
        lines += echo(f"ib_b{band}_c{code}_{side}", f"iband[{index}]")

    # park divider as a Thevenin source, from two held voltages
    for number, index in enumerate((len(states) - 2, len(states) - 1)):
        lines += echo(f"park_v{number}", f"level[{index}]") + echo(f"park_i{number}", f"ictl[{index}]")

    lines += [f"ac dec 1 {LPF_FREQUENCIES[0]:g} {LPF_FREQUENCIES[-1]:g}", "let y = -i(vlpf)"]
    for index, _ in enumerate(LPF_FREQUENCIES):
        lines += echo(f"lpf_f{index}", f"real(frequency[{index}])")
        lines += echo(f"lpf_re{index}", f"real(y[{index}])")
        lines += echo(f"lpf_im{index}", f"imag(y[{index}])")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_deck(setup):
    """The detector from coincident edges of kit inverters, into a pump biased by its own oscillator at band 4."""
    vdd = setup.vdd
    lines = setup.preamble("ladclk block fit, detector delay and reset")
    lines += [f"vsup vsup 0 {vdd}", "rsup vsup vdda 1", f"vdig vdig 0 {vdd}"]
    ties = [("en", 1), ("park", 0)] + [(f"band{k}", b) for k, b in enumerate(bits(4, 3))]
    ties += [(f"icp{k}", b) for k, b in enumerate(bits(16, 5))]
    for name, value in ties:
        lines += tied(name, value)
    pulse = f"pulse({vdd} 0 {PFD_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {TREF / 2 - EDGE:.6g} {TREF:.6g})"
    lines += [
        "xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco",
        "xcp vdda 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp",
        f"vctl vctrl 0 dc {0.47 * vdd:.4f}",
        f"vrs refsrc 0 {pulse}",
        "rrs refsrc refin 50",
        "xrinv refin 0 0 vdig vdig ckref sky130_fd_sc_hd__inv_2",
        f"vfs fbsrc 0 {pulse}",
        "rfs fbsrc fbin 50",
        "xfinv fbin 0 0 vdig vdig ckfb sky130_fd_sc_hd__inv_2",
        "xpfd vdda 0 ckref ckfb up upb dn dnb ladclk_pfd",
        f".ic v(xpfd.ref_a)=0 v(xpfd.fb_a)=0 v(xpfd.ref_b)={vdd} v(xpfd.fb_b)={vdd}",
        ".save v(ckref) v(up)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {PFD_STOP:.4g} 0 {PFD_STEP:.3g}",
        "wrdata fit_pfd.txt v(ckref) v(up)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tuning_preamble(setup, title):
    text = "\n".join(path.read_text() for path in setup.blocks)
    stage = setup.folder / "ladclk_div_input.spice"
    stage.write_text(vcofixture.divider_input_stage(text))
    return setup.preamble(title) + [f".include {stage}", ".option klu"]


def push_pulse(current):
    return f"[ {current:.4g} 0 0 {PUSH_FALL:.4g} {PUSH_FALL:.4g} 1 2 ]"


def point_lines(name, band, vdd, level, kind, guess, window, push=None, reach=1.0):
    """Control lines for one ring run from its own operating point, written to NAME.txt.

    guess is the expected CKV period as a control expression, or None for fixed settings. The run's
    own period is kept in $KIND_period for the next guess. push names a line whose start is pushed.
    The run is long enough for a period up to `reach` times the guess.
    """
    lines = [f"* {name}", *vcofixture.band_alters(band, vdd), "alter vpark dc = 0", f"alter vwin dc = {window}"]
    if push is not None:
        lines.append(f"alter @ipush_{push}[pulse] = {push_pulse(PUSH[push])}")
    if guess is None:
        lines += [f"set step = {TUNE_STEP:.4g}", f"set stop = {TUNE_STOP:.4g}"]
    else:
        lines += [f"let step = ({guess})/{STEPS_PER_CYCLE}",
                  f"let stop = {START_TIME:.4g} + ({guess})*{RUN_PERIODS}*{reach}",
                  'set step = "$&step"', 'set stop = "$&stop"']
    lines += ["tran $step $stop 0 $step", f"wrdata {name}.txt {' '.join(POINT_VECTORS)}"]

    # period for sizing the next run, where a failed measure is an ngspice error that fails the bench
    first, last = SETTLE_PERIODS, SETTLE_PERIODS + MEASURE_PERIODS
    lines += ["let first = -1", "let last = -1",
              f"meas tran first when v(ckv)={level:.4f} rise={first}",
              f"meas tran last when v(ckv)={level:.4f} rise={last}",
              f"let period = (last - first)/{last - first}", f'set {kind}_period = "$&period"']
    if push is not None:
        lines.append(f"alter @ipush_{push}[pulse] = {push_pulse(0.0)}")
    return lines + ["destroy all"]


def tuning_deck(setup, plan, chain=False, reference=None, reach=1.0):
    """Transients of the oscillator fixture, each from its own operating point, written to tune_INDEX.txt.

    plan holds (band, vctrl) pairs, vctrl a number or a control variable such as $fit_bottom.
    With chain, the plan's points come in threes (bottom, VREF, top) per band, and each run is
    sized from the last of its kind; else every run has fixed settings. With a reference band,
    that band's VREF point runs twice more, each with one filtered line pushed (push_nf.txt, push_pf.txt).
    Each chained run is long enough for a period up to `reach` times its guess.
    """
    vdd = setup.vdd
    level = vdd / 2
    lines = tuning_preamble(setup, "ladclk block fit, tuning curves")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", ["dc 0"] * 3, "dc 0", "tie")
    lines += [f"ipush_{line} 0 xvco.{line} pulse{push_pulse(0.0).replace('[', '(').replace(']', ')')}"
              for line in PUSH]
    lines += [".save " + " ".join(POINT_VECTORS), ".control", "set wr_singlescale", "set wr_vecnames"]

    # park level and VREF at the first band
    lines += vcofixture.band_alters(plan[0][0], vdd) + [f"alter vpark dc = {vdd}", "op"]
    lines += echo("vpark", "v(vctrl)") + echo("vref_park", "v(xvco.vref)")
    lines += ["alter vpark dc = 0", "op"] + echo("vref", "v(xvco.vref)")
    for name, offset in (("bottom", -WINDOW), ("mid", 0.0), ("top", WINDOW)):
        lines += [f"let x = v(xvco.vref) + {offset}", f'set fit_{name} = "$&x"']
    lines += ["destroy all"]

    previous = None
    for index, (band, vctrl) in enumerate(plan):
        kind = KINDS[index % 3] if chain else "point"
        if not chain or previous is None and kind == "mid":
            guess = None
        elif previous is None:
            guess = f"$mid_period*{REACH_DOWN}" if kind == "bottom" else f"$mid_period/{REACH_UP}"
        else:
            guess = f"${kind}_period/{BAND_STEP ** (band - previous):.6g}"
        window = vctrl if isinstance(vctrl, str) else f"{vctrl:.5f}"
        lines += point_lines(f"tune_{index}", band, vdd, level, kind, guess, window,
                             reach=FIRST_REACH * reach if previous is None and kind != "mid" else reach)
        if chain and kind == "top":
            previous = band
            if band == reference:
                for line in PUSH:
                    lines += point_lines(f"push_{line}", band, vdd, level, "push", "$mid_period", "$fit_mid", line)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Reading:
    """A ring run's frequency over its last cycles, its operating point's VCTRL and VREF, and the
    means of the filtered lines and their diode nodes over the same cycles."""

    frequency: float
    vctrl: float
    vref: float
    lines: dict
    diodes: dict

    def deviation(self):
        return {line: self.diodes[line] - self.lines[line] for line in filtered.FILTERED}


def settled_window(time, ckv, level, end=None):
    """The MEASURE_PERIODS cycles of CKV that follow its first SETTLE_PERIODS cycles, all before `end`,
    failing on a stalled, bursting or drifting ring."""
    edges = measure.crossings(time, ckv, level, "rise")
    if end is not None:
        edges = edges[edges <= end]
    needed = SETTLE_PERIODS + MEASURE_PERIODS + 1
    if edges.size < needed:
        raise FitError(f"CKV has {edges.size} rising edges, at least {needed} are needed")
    window = edges[SETTLE_PERIODS:needed]
    periods = np.diff(window)
    typical = float(np.median(periods))
    if np.max(np.abs(periods - typical)) > vcofixture.PERIOD_SPREAD * typical:
        raise FitError(f"CKV periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, "
                       "an edge is missing or extra")
    half = MEASURE_PERIODS // 2
    early, late = np.mean(periods[:half]), np.mean(periods[-half:])
    if abs(early / late - 1) > HALVES_AGREE:
        raise FitError(f"CKV runs at {1e-6 / early:.2f} MHz then {1e-6 / late:.2f} MHz, the ring has not settled")
    return window


def read_run(time, wave, level, end=None):
    """Reading of one ring run from its record, cut at `end` where given."""
    window = settled_window(time, wave["v(ckv)"], level, end)
    lines, diodes = filtered.window_means(time, wave, window)
    return Reading(frequency=float(MEASURE_PERIODS / (window[-1] - window[0])), vctrl=float(wave["v(vctrl)"][0]),
                   vref=float(wave["v(xvco.vref)"][0]), lines=lines, diodes=diodes)


def read_point(folder, name, level):
    wave = measure.load_wrdata(folder / f"{name}.txt", POINT_VECTORS)
    try:
        return read_run(wave["time"], wave, level)
    except (FitError, filtered.LinesError) as error:
        raise FitError(f"{name}: {error}") from None


def line_sensitivity(folder, plain, level):
    """Sensitivity of the ring to its lines' starts, from a plain run and the two pushed runs."""
    pushed = [read_point(folder, f"push_{line}", level) for line in PUSH]
    try:
        return filtered.sensitivity_from((plain.frequency, plain.lines, plain.diodes),
                                         [(run.frequency, run.lines, run.diodes) for run in pushed])
    except filtered.LinesError as error:
        raise FitError(f"lines' sensitivity: {error}") from None


def tuned_bands(bands):
    """Bands that the tuning runs take: every band of a set of up to four, else the first, the last,
    the middle one, which is the reference, and the one halfway to it."""
    bands = sorted(bands)
    if len(bands) <= INTERPOLATED_FROM:
        return bands
    return sorted({bands[0], bands[len(bands) // 4], bands[len(bands) // 2], bands[-1]})


def interpolate_bands(measured, bands, log=False):
    """Each band's three points from those of the measured bands, by the polynomial in the band code
    through every measured band, on the log of the values where `log` is set."""
    codes = sorted(measured)
    if not set(codes) <= set(bands):
        raise FitError(f"bands {codes} were measured, but the set is {sorted(bands)}")
    values = [np.asarray(measured[code], dtype=float) for code in codes]
    if any(value.shape != (3,) or not np.all(np.isfinite(value)) for value in values):
        raise FitError("each measured band needs three finite values")
    values = np.array(values)
    if log:
        if np.any(values <= 0):
            raise FitError("frequencies must be positive to interpolate")
        values = np.log(values)
    spread = np.array([np.polyval(np.polyfit(codes, values[:, kind], len(codes) - 1), list(bands))
                       for kind in range(3)]).T
    if log:
        spread = np.exp(spread)
    for code in codes:
        spread[list(bands).index(code)] = measured[code]
    return {band: spread[index] for index, band in enumerate(bands)}


def tuning_points(setup, plan):
    """CKV frequency at each (band, vctrl) of the plan, as arrays of VCTRL at the operating point and Hz,
    as read from the operating point, with the lines where the ring's start leaves them."""
    run_ngspice(setup.folder, "fit_point", tuning_deck(setup, plan))
    readings = [read_point(setup.folder, f"tune_{index}", setup.vdd / 2) for index, _ in enumerate(plan)]
    return np.array([reading.vctrl for reading in readings]), np.array([reading.frequency for reading in readings])


def kick_deck(setup, band, start, stop, ramp_at, period, after=KICK_AFTER):
    """The oscillator fixture with VCTRL held at start, then ramped to stop, from its own operating point."""
    vdd = setup.vdd
    step = period / STEPS_PER_CYCLE
    end = ramp_at + after
    lines = tuning_preamble(setup, "ladclk block fit, shape point and the ring's answer to a VCTRL step")
    lines += vcofixture.circuit(vdd, f"dc {vdd}", [f"dc {vdd if bit else 0}" for bit in bits(band, 3)], "dc 0", "tie",
                                window=False)
    lines += [f"vctl vctrl 0 pwl(0 {start:.5f} {ramp_at:.6g} {start:.5f} {ramp_at + KICK_RAMP:.6g} {stop:.5f})",
              ".save " + " ".join(POINT_VECTORS), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {end:.6g} 0 {step:.4g}", "wrdata fit_kick.txt " + " ".join(POINT_VECTORS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_timing(period):
    """Start of the ramp: the ring's start from its operating point, then the read cycles at the shape point."""
    return START_TIME + RUN_PERIODS * period


def shape_and_kick(setup, band, curve, sensitivity=None, kick=True):
    """Fourth point of one band and the ring's answer to a VCTRL ramp from there, in one transient,
    and the run's CPU time. With a sensitivity, the fourth point is taken to the lines' running values.
    Without the kick, the run stops a period after the fourth point and the kick is left at none."""
    start = float(curve.points[1]) + SHAPE_OFFSET
    stop = start + KICK_HEIGHT if kick else start
    period = 1 / curve.frequency(start)
    ramp_at = kick_timing(period)
    deck = kick_deck(setup, band, start, stop, ramp_at, period, KICK_AFTER if kick else period)
    cpu = run_ngspice(setup.folder, "fit_kick", deck)
    wave = measure.load_wrdata(setup.folder / "fit_kick.txt", POINT_VECTORS)
    time, level = wave["time"], setup.vdd / 2
    held = time <= ramp_at
    if abs(wave["v(vctrl)"][0] - start) > WINDOW_TOLERANCE:
        raise FitError(f"VCTRL is {wave['v(vctrl)'][0]:.4f} V at the shape point, not {start:.4f} V")
    try:
        reading = read_run(time, wave, level, end=ramp_at)
    except (FitError, filtered.LinesError) as error:
        raise FitError(f"shape point: {error}") from None
    before = reading.frequency
    shaped = before if sensitivity is None else sensitivity.corrected(before, reading.deviation())
    if not kick:
        return start, shaped, 0.0, BlockFit.kick_fast_tau, 0.0, BlockFit.kick_slow_tau, cpu
    edges = measure.crossings(time, wave["v(ckv)"], level, "rise")

    # the slow share is VREF, pulled along through the steering pair and settling through its divider
    vref = wave["v(xvco.vref)"]
    if np.max(np.abs(vref[~held] - vref[0])) < VREF_PULL_FLOOR * KICK_HEIGHT:
        fast, fast_tau, _, _ = kick_from(time, wave["v(vctrl)"], edges, start, stop, before, None)
        return start, shaped, fast, fast_tau, 0.0, BlockFit.kick_slow_tau, cpu
    slow_tau = recovery_tau(time, vref, vref[0], ramp_at + KICK_RAMP)
    fast, fast_tau, slow, _ = kick_from(time, wave["v(vctrl)"], edges, start, stop, before, slow_tau)
    return start, shaped, fast, fast_tau, slow, slow_tau, cpu


# reading runs

def read_echoes(log, names):
    values = {}
    for line in log.splitlines():
        found = re.match(r"^fit (\S+) = (\S+)\s*$", line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise FitError(f"figure {found.group(1)} is not a number: {found.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"run printed no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"run printed a value that is not finite for {', '.join(bad)}")
    return values


def statics_names(bands, codes):
    names = ["park_v0", "park_i0", "park_v1", "park_i1"]
    for band in bands:
        for code in codes[band]:
            names += [f"up_b{band}_c{code}", f"dn_b{band}_c{code}", f"ib_b{band}_c{code}_up", f"ib_b{band}_c{code}_dn"]
    for index, _ in enumerate(LPF_FREQUENCIES):
        names += [f"lpf_f{index}", f"lpf_re{index}", f"lpf_im{index}"]
    return names


def detector_timing(time, ckref, up, vdd):
    """Delay from CKREF's first rise to UP's rise, and the width of that UP pulse."""
    level = vdd / 2
    refs = measure.crossings(time, ckref, level, "rise", minimum=1)
    rises = measure.crossings(time, up, level, "rise")
    rises = rises[rises > refs[0]]
    if rises.size == 0:
        raise FitError("UP does not rise after the reference edge")
    falls = measure.crossings(time, up, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError("UP does not fall after its rise")
    delay, width = rises[0] - refs[0], falls[0] - rises[0]
    if not (0 < delay < TREF / 4 and 0 < width < TREF / 4):
        raise FitError(f"detector delay {delay * 1e12:.1f} ps or reset {width * 1e12:.1f} ps is out of range")
    return float(delay), float(width)


def characterize(setup, bands=range(8), kick=True, reach=1.0):
    bands = sorted(set(int(band) for band in bands))
    if not bands or any(band not in BANDS for band in bands):
        raise FitError(f"bands must be codes from 0 to 7, got {bands}")
    temp = header_temp(setup.header)
    vdd = setup.vdd

    # tuning curves, VREF and VPARK, and the lines' sensitivity at the middle band of the set
    reference = bands[len(bands) // 2]
    tuned = tuned_bands(bands)
    plan = [(band, f"$fit_{kind}") for band in tuned for kind in KINDS]
    deck = tuning_deck(setup, plan, chain=True, reference=reference, reach=reach)
    cpu = {"tuning": run_ngspice(setup.folder, "fit_tuning", deck)}
    park = read_echoes((setup.folder / "fit_tuning.log").read_text(), ["vpark", "vref_park", "vref"])
    vref = park["vref"]
    readings = {band: {} for band in tuned}
    for index, (band, _) in enumerate(plan):
        readings[band][KINDS[index % 3]] = read_point(setup.folder, f"tune_{index}", vdd / 2)
    sensitivity = line_sensitivity(setup.folder, readings[reference]["mid"], vdd / 2)
    expected = {"bottom": vref - WINDOW, "mid": vref, "top": vref + WINDOW}
    for band in tuned:
        for kind, reading in readings[band].items():
            if abs(reading.vctrl - expected[kind]) > WINDOW_TOLERANCE:
                raise FitError(f"band {band}: VCTRL is {reading.vctrl:.4f} V at the {kind} point, "
                               f"not {expected[kind]:.4f} V")
    order = ("bottom", "mid", "top")
    points = interpolate_bands({band: [readings[band][kind].vctrl for kind in order] for band in tuned}, bands)
    running = interpolate_bands({band: [sensitivity.corrected(readings[band][kind].frequency,
                                                              readings[band][kind].deviation()) for kind in order]
                                 for band in tuned}, bands, log=True)
    operating = interpolate_bands({band: [readings[band][kind].frequency for kind in order] for band in tuned},
                                  bands, log=True)
    for low, high in zip(bands, bands[1:]):
        if np.any(running[high] <= running[low]):
            raise FitError(f"band {high} does not run above band {low} at every point: "
                           f"{np.round(running[low] / 1e6, 2)} and {np.round(running[high] / 1e6, 2)} MHz")
    ordered = {band: list(zip(points[band], running[band])) for band in bands}

    # shape term and the ring's kick from the middle band of the set
    points = [vctrl for vctrl, _ in ordered[reference]]
    frequencies = [frequency for _, frequency in ordered[reference]]
    vctrl, frequency, *answer, cpu["kick" if kick else "shape"] = shape_and_kick(
        setup, reference, TuningCurve(points, frequencies), sensitivity, kick)
    shape = shape_from(points, frequencies, vctrl, frequency)

    # band and pump currents, filter
    codes = pump_codes(bands)
    cpu["statics"] = run_ngspice(setup.folder, "fit_statics",
                                 statics_deck(setup, bands, vref, codes, readings[reference]["mid"].lines))
    values = read_echoes((setup.folder / "fit_statics.log").read_text(), statics_names(bands, codes))
    band_current = {}
    for band in bands:
        samples = [values[f"ib_b{band}_c{code}_{side}"] for code in codes[band] for side in ("up", "dn")]
        if min(samples) <= 0:
            raise FitError(f"band {band}: no current into IBCP ({min(samples):.4g} A)")
        if max(samples) > min(samples) * (1 + BAND_CURRENT_SPREAD):
            raise FitError(f"band {band}: the band current moves with the pump's state, "
                           f"{min(samples):.4g} to {max(samples):.4g} A")
        band_current[band] = float(np.mean(samples))
    up = {band: {code: values[f"up_b{band}_c{code}"] for code in codes[band]} for band in bands}
    down = {band: {code: values[f"dn_b{band}_c{code}"] for code in codes[band]} for band in bands}
    lpf_frequencies = np.array([values[f"lpf_f{index}"] for index, _ in enumerate(LPF_FREQUENCIES)])
    admittances = np.array([complex(values[f"lpf_re{index}"], values[f"lpf_im{index}"])
                            for index, _ in enumerate(LPF_FREQUENCIES)])
    r, c1, c2 = filter_values(lpf_frequencies, admittances)
    park_ohm, vpark = thevenin(values["park_v0"], values["park_i0"], values["park_v1"], values["park_i1"])
    if abs(vpark - park["vpark"]) > PARK_AGREE:
        raise FitError(f"the park level is {park['vpark']:.4f} V in the fixture but {vpark:.4f} V "
                       "from the park divider's Thevenin source")

    # detector
    cpu["detector"] = run_ngspice(setup.folder, "fit_pfd", detector_deck(setup))
    wave = measure.load_wrdata(setup.folder / "fit_pfd.txt", ["v(ckref)", "v(up)"])
    delay, width = detector_timing(wave["time"], wave["v(ckref)"], wave["v(up)"], vdd)

    return BlockFit(
        corner=setup.corner, vdd=vdd, temp=temp, vref=vref, vpark=park["vpark"],
        r=r, c1=c1, c2=c2, pfd_reset_s=width, pfd_delay_s=delay,
        bands={band: (np.array([p for p, _ in points]), np.array([f for _, f in points]))
               for band, points in ordered.items()},
        band_current=band_current, pump_up=up, pump_down=down, park_ohm=park_ohm,
        shape=shape, kick_fast=answer[0], kick_fast_tau=answer[1], kick_slow=answer[2], kick_slow_tau=answer[3],
        sensitivity=sensitivity, cpu=cpu, operating=operating, tuned=tuple(tuned))
