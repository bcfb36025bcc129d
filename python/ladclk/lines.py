from dataclasses import dataclass

import numpy as np

from ladclk import measure, vcofixture
from ladclk.blocks import bits
from ladclk.spicerun import run_ngspice

# filtered reference lines of ladclk_vco and the diode nodes behind their 10 MOhm filters
FILTERED = {"nf": "nfr", "pf": "pfr"}

# the ring starts from its operating point, the lines take their start-up kick within about
# 10 ns and the diode nodes settle within 20 ns; the means are taken over whole cycles after that
PROBE_SETTLE = 20e-9
PROBE_MEASURE = 15e-9
PROBE_STEPS_PER_CYCLE = 55
PROBE_FIRST_PERIOD = 2.2e-9


class LinesError(ValueError):
    pass


@dataclass(frozen=True)
class RunningLines:
    """Initial values of the filtered lines that leave them at their running values once the ring runs.

    An operating point sets each line equal to its diode node with the ring stopped. When the ring
    starts, its gate charge kicks each line (PF rises about 2 mV at tt) and the diode node moves to
    its running value, and the line then creeps after it through the 10 MOhm filter for about 70 us.
    In the chip the change detector's window shorts each line to its diode while the ring runs, so
    a line starts at its diode's running value. `start` holds the initial values that give that.
    """

    band: int
    vctrl: float
    start: dict
    operating: dict
    running: dict
    diode: dict
    frequency: float
    cpu_s: float

    def residual(self):
        """Largest difference of a line from its diode's running value in the probe run, in volts."""
        return max(abs(self.running[line] - self.diode[line]) for line in FILTERED)

    def ic_line(self, instance="xvco"):
        return ".ic " + " ".join(f"v({instance}.{line})={self.start[line]:.6f}" for line in FILTERED)


def cycle_means(time, values, edges):
    """Mean of values over the whole cycles between the first and the last of `edges`."""
    time, values = measure._waveform(time, values)
    edges = measure._times("edges", edges, minimum=2)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise LinesError("the edges lie outside the record")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    at = np.interp([edges[0], edges[-1]], time, area)
    return float((at[1] - at[0]) / (edges[-1] - edges[0]))


def probe_deck(preamble, vdd, band, vctrl, period=None, supply=None):
    """The oscillator fixture at one band with VCTRL held by vwin, from its own operating point.
    `supply` replaces the fixture's supply resistance, in Ohms, where given."""
    period = PROBE_FIRST_PERIOD if period is None else period
    step = period / PROBE_STEPS_PER_CYCLE
    stop = PROBE_SETTLE + PROBE_MEASURE + 2 * period
    nodes = [f"v(xvco.{node})" for pair in FILTERED.items() for node in pair]
    lines = list(preamble)
    circuit = vcofixture.circuit(vdd, f"dc {vdd}", [f"dc {vdd if bit else 0}" for bit in bits(band, 3)], "dc 0", "tie")
    if supply is not None:
        circuit = supplied_through(circuit, supply)
    lines += circuit
    lines += [f".save v(ckv) {' '.join(nodes)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vwin dc = {vctrl:.5f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata lines_probe.txt v(ckv) {' '.join(nodes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supplied_through(circuit, supply):
    """Circuit lines with the resistor from vsup to vdda set to `supply` Ohms."""
    found = [index for index, line in enumerate(circuit) if line.split()[:3] == ["rsup", "vsup", "vdda"]]
    if len(found) != 1:
        raise LinesError(f"the fixture has {len(found)} supply resistors from vsup to vdda, not one")
    if not supply > 0:
        raise LinesError(f"the supply resistance must be positive, not {supply}")
    return circuit[:found[0]] + [f"rsup vsup vdda {supply:g}"] + circuit[found[0] + 1:]


def from_record(wave, vdd, band, vctrl, cpu_s=0.0, start=None):
    """RunningLines from a probe record holding v(ckv) and each line and diode node of the VCO.
    `start` holds the lines' initial values where the probe run set them, else the operating point did."""
    time = wave["time"]
    edges = measure.crossings(time, wave["v(ckv)"], vdd / 2, "rise")
    edges = edges[edges >= PROBE_SETTLE]
    if edges.size < 4:
        raise LinesError(f"CKV has {edges.size} rising edges after {PROBE_SETTLE * 1e9:.0f} ns, at least 4 are needed")
    operating, running, diode, corrected = {}, {}, {}, {}
    for line, behind in FILTERED.items():
        operating[line] = float(wave[f"v(xvco.{line})"][0])
        running[line] = cycle_means(time, wave[f"v(xvco.{line})"], edges)
        diode[line] = cycle_means(time, wave[f"v(xvco.{behind})"], edges)
        initial = operating[line] if start is None else start[line]
        corrected[line] = initial + diode[line] - running[line]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return RunningLines(band=band, vctrl=vctrl, start=corrected, operating=operating, running=running,
                        diode=diode, frequency=float(frequency), cpu_s=cpu_s)


def running_lines(folder, preamble, vdd, band, vctrl, period=None, runs=2, name="lines_probe", supply=None):
    """Short runs of the ring at `band` and `vctrl`, in `folder`, with `preamble` holding the
    models, the cells and the divider's input stage. `period` sizes the time step where known,
    and `supply` is the supply resistance where it is not the fixture's own.
    Each run after the first starts the lines where the one before put them, because a line's
    start moves its diode a little through the other line (PF's diode is fed from NF)."""
    if band not in range(8):
        raise LinesError(f"band must be a code from 0 to 7, got {band}")
    if runs < 1:
        raise LinesError(f"at least one probe run is needed, got {runs}")
    found = None
    for _ in range(runs):
        found = probe(folder, preamble, vdd, band, vctrl, period, found, name, supply)
        period = 1 / found.frequency
    return found


def probe(folder, preamble, vdd, band, vctrl, period, previous, name, supply=None):
    preamble = list(preamble) + ([] if previous is None else [previous.ic_line()])
    cpu = run_ngspice(folder, name, probe_deck(preamble, vdd, band, vctrl, period, supply))
    names = ["v(ckv)"] + [f"v(xvco.{node})" for pair in FILTERED.items() for node in pair]
    wave = measure.load_wrdata(folder / "lines_probe.txt", names)
    return from_record(wave, vdd, band, vctrl, cpu + (0.0 if previous is None else previous.cpu_s),
                       None if previous is None else previous.start)


def window_means(time, wave, edges):
    """Cycle means of each line and of its diode node over the whole cycles between `edges`."""
    lines = {line: cycle_means(time, wave[f"v(xvco.{line})"], edges) for line in FILTERED}
    diodes = {line: cycle_means(time, wave[f"v(xvco.{behind})"], edges) for line, behind in FILTERED.items()}
    return lines, diodes


@dataclass(frozen=True)
class Sensitivity:
    """How a ring's frequency and diode nodes follow the start of its filtered lines.

    gain holds the relative change of frequency per volt of each line, and follow[a][b] the move of
    line a's diode node per volt of line b, both as read in the same window as the runs they correct.
    """

    gain: dict
    follow: dict

    def shift(self, deviation):
        """Moves of the lines' starts that leave each line at its diode node, from a run's
        deviations (diode less line). The diodes move with the lines, so the moves solve
        (I - follow) x = deviation."""
        names = list(FILTERED)
        try:
            values = np.array([float(deviation[line]) for line in names])
        except (KeyError, TypeError, ValueError):
            raise LinesError(f"deviations must give a number for each of {', '.join(names)}") from None
        if not np.all(np.isfinite(values)):
            raise LinesError("a deviation is not finite")
        follow = np.array([[self.follow[a][b] for b in names] for a in names])
        moves = np.linalg.solve(np.eye(len(names)) - follow, values)
        return dict(zip(names, (float(move) for move in moves)))

    def corrected(self, frequency, deviation):
        """Frequency of a run from the operating point, taken to the lines' running values."""
        moves = self.shift(deviation)
        return float(frequency) * (1 + sum(self.gain[line] * moves[line] for line in FILTERED))


def sensitivity_from(plain, pushed, smallest=0.3e-3):
    """Sensitivity from a plain run and one run with each line's start pushed.

    Each run is (frequency, lines, diodes), with the cycle means of the lines and diode nodes.
    pushed holds one run for each line, in the order of FILTERED.
    """
    names = list(FILTERED)
    if len(pushed) != len(names):
        raise LinesError(f"{len(pushed)} pushed runs, one for each of {', '.join(names)} is needed")
    for run in [plain, *pushed]:
        frequency, lines, diodes = run
        if not (np.isfinite(frequency) and frequency > 0):
            raise LinesError(f"a run's frequency is {frequency}, not a positive number")
        if not all(np.isfinite(lines[line]) and np.isfinite(diodes[line]) for line in names):
            raise LinesError("a run's line or diode mean is not finite")
    moves = np.array([[run[1][line] - plain[1][line] for line in names] for run in pushed])
    pulled = np.array([[run[2][line] - plain[2][line] for line in names] for run in pushed])
    rates = np.array([run[0] / plain[0] - 1 for run in pushed])
    for index, line in enumerate(names):
        if abs(moves[index, index]) < smallest:
            raise LinesError(f"the pushed run moved {line} by {moves[index, index] * 1e3:.3f} mV, "
                             f"less than {smallest * 1e3:.1f} mV")
    if abs(np.linalg.det(moves)) < 0.25 * abs(np.prod(np.diag(moves))):
        raise LinesError(f"the pushed runs move the lines together ({moves * 1e3} mV), so their effects do not separate")
    gain = np.linalg.solve(moves, rates)
    follow = np.linalg.solve(moves, pulled).T
    return Sensitivity(gain=dict(zip(names, (float(value) for value in gain))),
                       follow={a: {b: float(follow[i, j]) for j, b in enumerate(names)} for i, a in enumerate(names)})
