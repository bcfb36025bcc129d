import math
from dataclasses import dataclass

import numpy as np

FREF = 40e6
UNIT = 1e7


class LoopError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a positive finite number, got {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """Type-2 charge-pump loop: pump current icp (A), filter r (Ohm), c1 and c2 (F),
    oscillator gain kvco (Hz/V at CKV), ratio n and reference frequency fref (Hz).

    G(s) = Icp Z(s) Kvco / (N s) exp(-s Tref/2), with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),
    Cs = C1 C2 / (C1 + C2), and the exponential for the detector's sampling.
    """

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: float
    fref: float = FREF

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref"):
            _positive(name, getattr(self, name))

    # filter

    @property
    def tau_zero(self):
        return self.r * self.c1

    @property
    def tau_pole(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.tau_zero) / (s * (self.c1 + self.c2) * (1 + s * self.tau_pole))

    # transfers

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        delay = np.exp(-s / (2 * self.fref))
        return self.icp * self.impedance(f) * self.kvco / (self.n * s) * delay

    def closed_loop(self, f):
        """Output phase over reference phase, divided by N (1 at low frequency)."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        """Transfer of the oscillator's own phase noise to the output, 1/(1 + G)."""
        return 1 / (1 + self.open_loop(f))

    # figures

    def crossover(self):
        """Frequency at which |G| = 1, in Hz."""
        low, high = 1.0, self.fref
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise LoopError("|G| does not cross 1 between 1 Hz and the reference frequency")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        """180 degrees plus the phase of G at the crossover, sampling delay included."""
        return 180.0 + math.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Highest frequency at which |G/(1 + G)| is still 1/sqrt(2), in Hz (-3 dB, peaking aside)."""
        grid = np.logspace(0, math.log10(self.fref / 2), 4000)
        magnitude = np.abs(self.closed_loop(grid))
        above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise LoopError("closed-loop magnitude has no -3 dB point below half the reference frequency")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def peaking_db(self):
        grid = np.logspace(0, math.log10(self.fref / 2), 4000)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    # time response

    def phase_step_error(self, step, times):
        """Edge error (s) left at each time after a reference phase step of `step` seconds.

        The error is step/(s (1 + G(s))), with a second-order Pade form of the sampling delay,
        summed over its poles in a frequency unit of 10 Mrad/s to keep the polynomials in range.
        """
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size == 0 or np.any(times < 0):
            raise LoopError("times must be a non-negative list")
        numerator, denominator = self._error_rational(UNIT)
        numerator = numerator[:-1]
        if numerator.size >= denominator.size:
            raise LoopError("phase-step error is not strictly proper")
        poles = np.roots(denominator)
        if np.any(poles.real >= 0):
            raise LoopError("closed loop is unstable")
        if np.min(np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size)) < 1e-9:
            raise LoopError("closed loop has a repeated pole")
        residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
        response = np.exp(np.outer(times * UNIT, poles)) @ residues
        return step * response.real

    def settle_time(self, step, residual, stop=20e-6, points=4000):
        """First time after which the edge error of a phase step stays within `residual`."""
        times = np.linspace(0, stop, points)
        errors = np.abs(self.phase_step_error(step, times))
        outside = np.nonzero(errors > residual)[0]
        if outside.size == 0:
            return 0.0
        if outside[-1] == times.size - 1:
            raise LoopError(f"a {step * 1e9:.3g} ns step is still over {residual * 1e12:.3g} ps after {stop * 1e6:.3g} us")
        return float(times[outside[-1] + 1])

    def _error_rational(self, unit):
        """Numerator and denominator of 1/(1 + G) in s/unit, highest power first."""
        gain = self.icp * self.kvco / (self.n * (self.c1 + self.c2)) / unit ** 2
        zero, pole = self.tau_zero * unit, self.tau_pole * unit
        half = unit / (2 * self.fref)

        # exp(-s T) ~ (1 - s T/2 + (s T)^2/12) / (1 + s T/2 + (s T)^2/12)
        pade_num = np.array([half ** 2 / 12, -half / 2, 1.0])
        pade_den = np.array([half ** 2 / 12, half / 2, 1.0])
        gain_num = np.polymul([gain * zero, gain], pade_num)
        gain_den = np.polymul([pole, 1.0, 0.0, 0.0], pade_den)
        return gain_den, np.polyadd(gain_den, gain_num)


def crossover_estimate(icp, r, c1, c2, kvco, n, fref=FREF):
    """fc ~ Icp R Kvco C1/(C1 + C2)/(2 pi N), the plan's hand formula (Kvco in Hz/V)."""
    return icp * r * kvco * c1 / (c1 + c2) / (2 * math.pi * n)
