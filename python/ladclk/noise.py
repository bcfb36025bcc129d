import argparse
import functools
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from ladclk import fit as block_fit
from ladclk import lines as filtered
from ladclk import measure, pll, trim, vcofixture
from ladclk.blocks import ROOT, Setup, bits, controls, view_name
from ladclk.netlist import NetlistError, schematic_names
from ladclk.spicerun import LoopError, run_ngspice
from ladclk.vcofixture import BAND_STEP

FREF = 40e6
NDIV = 16
CARRIER = NDIV * FREF
OFFSET_LOW = 10e3
OFFSET_HIGH = 20e6
BOLTZMANN = 1.380649e-23
BAND_START = 4
FREQUENCY_TOLERANCE = 0.02

# VCTRL is set on the ring itself, with its lines at their running values, to this share of the carrier
SET_TOLERANCE = 1e-3
SET_TRIES = 5

RING = ("rn1", "rn2", "rn3", "rn4", "rn5")
KICKED = "rn3"
REFERENCES = ("nf", "pf", "ns", "ps")
KICKS = 24
KICK_CYCLES = 5
SETTLE_CYCLES = 3
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
LINEAR_LIMIT = 0.2
INJECTION = 2e-6
INJECTION_SPACING = 20e-9
INSTANTS = 24
WARMUP = 30e-9
STEP = 10e-12
NOISE_SWEEP = "dec 2 10k 100meg"

# the plan's allocation for the divider and buffer, which are not simulated here
DIVIDER_BUDGET = 2e-12

SOURCES = ("ring", "bias", "pump", "filter", "divider")


class NoiseError(RuntimeError):
    pass


# integration

def integrate(frequencies, density):
    """Integral of a density over frequency, each interval taken as a power law."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError(f"frequencies and density must be matching lists of at least 2, got {f.shape} and {s.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("frequencies or density hold a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(s <= 0):
        raise NoiseError("density must be positive to integrate as a power law")
    ratio = f[1:] / f[:-1]
    slope = np.log(s[1:] / s[:-1]) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    parts = np.where(flat, s[:-1] * f[:-1] * np.log(ratio), s[:-1] * f[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(parts))


def rms_jitter(frequencies, ssb, carrier=CARRIER):
    """rms jitter in seconds from single-sideband phase noise L(f) in 1/Hz."""
    if not carrier > 0:
        raise NoiseError(f"carrier must be positive, got {carrier}")
    return math.sqrt(2 * integrate(frequencies, ssb)) / (2 * math.pi * carrier)


def density_at(frequencies, values, frequency):
    return float(loglog(frequencies, values, np.array([frequency]))[0])


def offsets(points=241):
    return np.logspace(math.log10(OFFSET_LOW), math.log10(OFFSET_HIGH), points)


def loglog(frequencies, values, at):
    """Power-law interpolation of positive values, clamped at the ends."""
    f = np.asarray(frequencies, dtype=float)
    v = np.asarray(values, dtype=float)
    if np.any(v <= 0) or not np.all(np.isfinite(v)):
        raise NoiseError("a spectrum to interpolate holds a value that is not positive and finite")
    if np.min(at) < f[0] * 0.999 or np.max(at) > f[-1] * 1.001:
        raise NoiseError(f"offsets {np.min(at):.3g} to {np.max(at):.3g} Hz reach outside the analysis "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(v)))


# ngspice raw files and noise by device

def load_raw(path):
    """One plot of an ngspice raw file, ascii or binary, as a dict of real arrays."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    data = path.read_bytes()
    mark = data.find(b"\nBinary:\n")
    if mark < 0:
        lines, values = data.decode(errors="replace").splitlines(), None
    else:
        lines, values = data[:mark].decode(errors="replace").splitlines(), data[mark + len(b"\nBinary:\n"):]
    fields = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no 'Variables:' line, not an ngspice raw file")
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex data, a noise plot is real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: the variable or point count is missing or not a number") from None
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 2 or not parts[0].isdigit():
            raise NoiseError(f"{path}: variable line {line!r} is garbled")
        name = parts[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count or len(set(names)) != count:
        raise NoiseError(f"{path}: {len(names)} distinct variable names, the header says {count}")

    # ngspice writes nan for a component that the kit's model makes negative, so the values are
    # checked where they are used. A binary plot holds each point's variables as doubles, and an
    # ascii plot each point's index first.
    if values is not None:
        if len(values) != points * count * 8:
            raise NoiseError(f"{path}: {len(values)} bytes of values, {points} points of {count} variables "
                             f"need {points * count * 8}")
        table = np.frombuffer(values, dtype="<f8").reshape(points, count)
        return {name: table[:, index].copy() for index, name in enumerate(names)}
    if start + count >= len(lines) or not lines[start + count].startswith("Values:"):
        raise NoiseError(f"{path}: no 'Values:' line after the variables")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, {points} points of {count} variables need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(plot):
    """Noise power by device from a noise plot kept by device.

    Returns {device: (total, flicker)}, each in output units squared per Hz, and the
    components that are not finite. A device's total is the vector whose name is not
    another's with a suffix, and its flicker is the component that ends in 1overf.
    ngspice leaves a component that is not finite out of its device's total, and that
    total is used as it stands.
    """
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise NoiseError("the noise plot has no contribution by device (run noise with a fifth argument of 1)")
    for name in ("frequency", "onoise_spectrum"):
        if name in plot and not np.all(np.isfinite(plot[name])):
            raise NoiseError(f"{name} holds a value that is not finite")
    present = set(names)

    def parent(name):
        for mark in (".", "_"):
            head = name.rsplit(mark, 1)[0]
            if head != name and head in present:
                return head
        return None

    # an extracted VCO gives thousands of components, so they are checked as one table
    heads = {name: parent(name) for name in names}
    finite = dict(zip(names, np.all(np.isfinite(np.array([plot[name] for name in names], dtype=float)), axis=1)))
    devices = {}
    for name in names:
        if heads[name] is None:
            if not finite[name]:
                raise NoiseError(f"the noise of {name} is not finite")
            devices[name] = [plot[name] ** 2, np.zeros_like(plot[name])]
    skipped = []
    for name in names:
        head = heads[name]
        if head is None:
            continue
        if not finite[name]:
            if name[len(head) + 1:] == "1overf":
                raise NoiseError(f"the flicker noise {name} is not finite")
            skipped.append(name)
        elif name[len(head) + 1:] == "1overf":
            devices[head][1] = plot[name] ** 2
    result = {}
    for name, (total, flicker) in devices.items():
        # onoise.m.xvco.xnr.MODEL and onoise_r.xvco.xrf.rbody both belong to their instance
        body = name[len("onoise") + 1:]
        if len(body) > 2 and body[1] == ".":
            body = body[2:]
        instance = body.rsplit(".", 1)[0] if "." in body else body
        previous = result.get(instance, (0, 0))
        result[instance] = (previous[0] + total, previous[1] + flicker)
    total = sum(value[0] for value in result.values())
    if "onoise_spectrum" in plot:
        check = plot["onoise_spectrum"] ** 2
        if not np.allclose(total, check, rtol=1e-3, atol=1e-40):
            raise NoiseError("contributions by device do not add up to the output noise")
    return result, skipped


# oscillator

def impulse_sensitivity(edges, kicks, charge, settle_cycles=SETTLE_CYCLES):
    """Phase of each kick in the cycle (0 to 1 after a rising edge) and the phase step per charge.

    Each kick is followed by the next or by the end of the edges. The period is taken from
    the three edges before a kick and the shift from the last two edges before the next one,
    which must be at least settle_cycles after the kick. A later edge is a phase lag, so its
    sensitivity is negative.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be a rising list of at least four times")
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be a rising list of times")
    if not charge > 0:
        raise NoiseError(f"kick charge must be positive, got {charge}")
    bounds = np.append(kicks[1:], edges[-1] + 1e-15)
    phases, sensitivity = [], []
    for kick, bound in zip(kicks, bounds):
        before = edges[edges < kick][-3:]
        if before.size < 3:
            raise NoiseError(f"fewer than three edges before the kick at {kick:.6g} s")
        period = float(np.mean(np.diff(before)))
        after = edges[(edges > kick + settle_cycles * period) & (edges < bound)][-2:]
        if after.size < 2:
            raise NoiseError(f"fewer than two settled edges after the kick at {kick:.6g} s")
        cycles = np.round((after - before[-1]) / period)
        shift = float(np.mean(after - before[-1] - cycles * period))
        phases.append(((kick - before[-1]) / period) % 1.0)
        sensitivity.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(sensitivity)


def periodic(phases, values, at):
    """Linear interpolation of samples of a periodic function of phase (period 1)."""
    order = np.argsort(phases)
    x = np.asarray(phases, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    x = np.concatenate([x[-1:] - 1, x, x[:1] + 1])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


def ring_phase_noise(frequencies, sensitivity, white, flicker):
    """Free-running phase noise S_phi(f) in rad^2/Hz (single-sided) of a ring from its
    sensitivity and frozen noise currents.

    sensitivity: [node, instant] in rad/C, at instants spread evenly over a cycle.
    white: [node, instant, frequency] in A^2/Hz, the thermal noise of every device into that node.
    flicker: {device: [node, instant, frequency]} in A^2/Hz.
    White noise folds from every harmonic, so it takes the mean square of the sensitivity; flicker
    is slow against the cycle, so each device takes the mean of the sensitivity weighted by its
    own modulation, and devices add in power.
    """
    f = np.asarray(frequencies, dtype=float)
    g = np.asarray(sensitivity, dtype=float)
    w = np.asarray(white, dtype=float)
    if w.shape != g.shape + f.shape:
        raise NoiseError(f"white noise has shape {w.shape}, the sensitivity and frequencies need {g.shape + f.shape}")
    phase = np.mean(g[:, :, None] ** 2 * w, axis=1).sum(axis=0)
    for device, values in flicker.items():
        values = np.asarray(values, dtype=float)
        if values.shape != w.shape:
            raise NoiseError(f"flicker of {device} has shape {values.shape}, not {w.shape}")
        phase = phase + (np.mean(g[:, :, None] * np.sqrt(values), axis=1) ** 2).sum(axis=0)
    return phase / (2 * math.pi * f) ** 2


# loop transfers, free-running or reference-side S_phi in, output L(f) out

def through_error(loop, frequencies, phase):
    return phase * np.abs(loop.error(frequencies)) ** 2 / 2


def through_reference(loop, frequencies, phase):
    return phase * (loop.n * np.abs(loop.closed_loop(frequencies))) ** 2 / 2


def frequency_to_phase(frequencies, density):
    """S_phi from a frequency-noise density in Hz^2/Hz."""
    f = np.asarray(frequencies, dtype=float)
    return np.asarray(density, dtype=float) / f ** 2


def pump_to_phase(white, flicker, duty, icp):
    """Reference-side S_phi of a pump that conducts for a fraction duty of each reference cycle.

    Gating white noise keeps duty of its power, and gating flicker keeps duty squared at low
    frequency. The detector and pump gain is Icp/(2 pi) per radian.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty must lie between 0 and 1, got {duty}")
    if not icp > 0:
        raise NoiseError(f"pump current must be positive, got {icp}")
    current = duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)
    return current * (2 * math.pi / icp) ** 2


def filter_to_phase(frequencies, r, c1, c2, temp_c, kvco):
    """Free-running S_phi from the thermal noise of the filter resistor, before the loop."""
    f = np.asarray(frequencies, dtype=float)
    series = c1 * c2 / (c1 + c2)
    voltage = 4 * BOLTZMANN * (temp_c + 273.15) * r
    share = np.abs(c1 / (c1 + c2) / (1 + 2j * math.pi * f * r * series)) ** 2
    return voltage * share * (kvco / f) ** 2


def white_reference_for(loop, jitter, frequencies):
    """Flat reference-side S_phi that gives `jitter` at the output, for a budget that stands in."""
    unit = through_reference(loop, frequencies, np.ones_like(frequencies))
    return (jitter * 2 * math.pi * CARRIER) ** 2 / (2 * integrate(frequencies, unit))


# decks

def node(name):
    return f"xvco.{name}"


def preamble(setup, title, transient=False):
    """Deck start with the divider's input stage, which the fit's oscillator fixture loads CKV with.

    KLU speeds the transients but breaks .noise, so the noise decks go without it.
    """
    stage = setup.folder / "ladclk_div_input.spice"
    stage.write_text(vcofixture.divider_input_stage("\n".join(path.read_text() for path in setup.blocks)))
    return setup.preamble(title) + [f".include {stage}"] + ([".option klu"] if transient else [])


def vco_lines(setup, band):
    """The fit's oscillator fixture: real loads on CKV, the pump idle and VCTRL from vwin."""
    vdd = setup.vdd
    supplies = [f"dc {vdd if bit else 0}" for bit in bits(band, 3)]
    return vcofixture.circuit(vdd, f"dc {vdd} ac 1", supplies, "dc 0", "tie")


def held_lines(setup, band, vctrl):
    """The VCO alone with VCTRL held. With every ring node and both references held too, the
    loads on CKV and IBCP change no current into a held node, so they are kept small."""
    lines = [f"vsup vdda 0 {setup.vdd}", f"vctl vctrl 0 dc {vctrl:.5f}"]
    lines += controls(setup.vdd, band, 0, NDIV)
    return lines + ["xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco",
                    "xckload ckv 0 0 vdda vdda ckv_load sky130_fd_sc_hd__inv_2",
                    "xibload ibcp ibcp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 "
                    "pd=36.64 ps=41.22 $ copy of the pump's reference"]


def next_vctrl(tries, slope, target=CARRIER):
    """VCTRL for the target from the runs so far, each (vctrl, frequency): along the fitted slope
    after one run, then through the last two."""
    if not tries:
        raise NoiseError("no run to set VCTRL from")
    values = np.asarray(tries, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)) or np.any(values[:, 1] <= 0):
        raise NoiseError(f"runs must be pairs of a voltage and a positive frequency, got {tries}")
    if not slope > 0:
        raise NoiseError(f"the fitted slope must be positive, got {slope}")
    (v1, f1) = values[-1]
    if len(values) > 1:
        (v0, f0) = values[-2]
        if f1 != f0 and (f1 - f0) / (v1 - v0) > 0:
            slope = (f1 - f0) / (v1 - v0)
    return float(v1 + (target - f1) / slope)


def set_vctrl(setup, fit, band, vctrl, slope):
    """VCTRL at which the fixture's ring runs at the carrier with its lines at their running values,
    from the fitted VCTRL, the lines' starts there, the fit's miss there and the number of runs.

    The first run starts from the operating point, and its frequency is taken to the running lines
    by the fit's sensitivity for the first step. Every later run starts its lines where the one
    before found their running values, and only those runs set the secant, because the first
    run's correction is off by up to about 1% at ff.
    """
    lines_preamble = preamble(setup, "ladclk noise, ring with its lines running", transient=True)
    found = filtered.probe(setup.folder, lines_preamble, setup.vdd, band, vctrl, 1 / fit.frequency(band, vctrl),
                           None, "lines_probe")
    deviation = {line: found.diode[line] - found.running[line] for line in filtered.FILTERED}
    tries = [(vctrl, fit.sensitivity.corrected(found.frequency, deviation))]
    while len(tries) == 1 or abs(tries[-1][1] / CARRIER - 1) > SET_TOLERANCE:
        if len(tries) >= SET_TRIES:
            runs = ", ".join(f"{frequency / 1e6:.2f} MHz at {vctrl:.4f} V" for vctrl, frequency in tries)
            raise NoiseError(f"the ring runs at {runs} after {SET_TRIES} runs, "
                             f"not within {100 * SET_TOLERANCE:.1f}% of {CARRIER / 1e6:.0f} MHz")
        guess = next_vctrl(tries[1:] or tries, slope)
        found = filtered.probe(setup.folder, lines_preamble, setup.vdd, band, guess, 1 / tries[-1][1], found,
                               "lines_probe")
        tries.append((guess, found.frequency))

    # a probe's CPU time holds those of the probes it started from
    vctrl, frequency = tries[-1]
    return vctrl, found, fit.frequency(band, vctrl) / frequency - 1, tries, found.cpu_s


def transient(setup, name, band, vctrl, stop, extra, running):
    """A transient of the fixture from its operating point with the filtered lines started at
    their running values, because the ring's start would otherwise kick them off by a few mV."""
    saves = [f"v({node(name)})" for name in RING + REFERENCES]
    lines = preamble(setup, f"ladclk noise, {name}", transient=True) + vco_lines(setup, band) + extra
    lines.append(running.ic_line())
    lines += [".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter vwin dc = {vctrl:.5f}", f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              f"wrdata {name}.txt " + " ".join(saves), ".endc", ".end"]
    cpu = run_ngspice(setup.folder, name, "\n".join(lines) + "\n")
    return measure.load_wrdata(setup.folder / f"{name}.txt", saves), cpu


def free_run(wave, level):
    """Period, node voltages at evenly spread instants of one settled cycle, node phases and
    the references' mean voltages, from the record of the free-running ring before WARMUP."""
    kept = wave["time"] <= WARMUP
    wave = {name: values[kept] for name, values in wave.items()}
    time = wave["time"]
    rises = {}
    for name in RING:
        edges = measure.crossings(time, wave[f"v({node(name)})"], level, "rise")
        edges = edges[edges > WARMUP - 10e-9]
        if edges.size < 5:
            raise NoiseError(f"ring node {name} has {edges.size} rising edges in the last 20 ns, the ring does not run")
        rises[name] = edges
    first = rises[RING[0]]
    period = float(np.mean(np.diff(first)))
    start = first[-2] - period
    instants = start + (np.arange(INSTANTS) + 0.5) / INSTANTS * period
    voltages = np.array([np.interp(instants, time, wave[f"v({node(name)})"]) for name in RING])
    lags = np.array([((rises[name][rises[name] > start][0] - start) / period) % 1.0 for name in RING])
    window = time > first[-4]
    references = {name: float(np.mean(wave[f"v({node(name)})"][window])) for name in REFERENCES}
    return period, voltages, lags, references


def kick_times(period):
    return WARMUP + np.arange(KICKS) * KICK_CYCLES * period + (np.arange(KICKS) + 0.5) / KICKS * period


def sensitivity_run(setup, band, vctrl, period, lines):
    """The free-running ring until WARMUP, then its sensitivity to charge from kicks on one node,
    then to each reference line from small currents injected into them one after another. period
    is the lines probe's, which places the kicks, and the free-running part gives the ring's own."""
    kicks = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in kicks:
        points += [f"{time:.9e} 0", f"{time + KICK_WIDTH / 2:.9e} {peak:.6e}", f"{time + KICK_WIDTH:.9e} 0"]
    settled = kicks[-1] + KICK_CYCLES * period
    steps = [settled + 10e-9 + INJECTION_SPACING * index for index in range(len(REFERENCES))]
    stop = steps[-1] + INJECTION_SPACING + 1e-9
    extra = ["ikick 0 {} pwl({})".format(node(KICKED), " ".join(points))]
    for name, time in zip(REFERENCES, steps):
        extra.append(f"i{name} 0 {node(name)} pwl(0 0 {time:.9e} 0 {time + 100e-12:.9e} {INJECTION:.3e})")
    wave, cpu = transient(setup, "kicks", band, vctrl, stop, extra, lines)
    time = wave["time"]
    edges = measure.crossings(time, wave[f"v({node(RING[0])})"], setup.vdd / 2, "rise")
    phases, gamma = impulse_sensitivity(edges[edges < settled + 5e-9], kicks, KICK_CHARGE)
    worst = float(np.max(np.abs(gamma))) * KICK_CHARGE
    if worst > LINEAR_LIMIT:
        raise NoiseError(f"a kick moved the phase by {worst:.3f} rad, over {LINEAR_LIMIT} rad, so it is not small")

    # whole cycles only, because the references ripple at the ring frequency
    def state(begin, end):
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < 3:
            raise NoiseError(f"{inside.size} ring edges between {begin:.6g} and {end:.6g} s")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = time[window][-1] - time[window][0]
        values = [float(np.trapezoid(wave[f"v({node(name)})"][window], time[window]) / span) for name in REFERENCES]
        return (inside.size - 1) / (inside[-1] - inside[0]), values

    states = [state(steps[0] - 10e-9, steps[0])]
    states += [state(step + INJECTION_SPACING / 2, step + INJECTION_SPACING) for step in steps]
    moves = np.array([np.subtract(after[1], before[1]) for before, after in zip(states, states[1:])])
    shifts = np.array([after[0] - before[0] for before, after in zip(states, states[1:])])
    if np.any(np.abs(np.diag(moves)) < 0.3e-3):
        raise NoiseError(f"the injected currents moved the references by only {np.diag(moves) * 1e3} mV")
    try:
        slopes = np.linalg.solve(moves, shifts)
    except np.linalg.LinAlgError:
        raise NoiseError(f"the reference steps {moves * 1e3} mV do not separate the slopes") from None
    return phases, gamma, dict(zip(REFERENCES, slopes)), free_run(wave, setup.vdd / 2), cpu


def noise_plot_runs(setup, name, lines, runs):
    """One ngspice run of several noise analyses, each written to its own raw file."""
    body = list(lines) + [".control", "set filetype=binary"]
    for index, (output, source, extra) in enumerate(runs):
        body += extra
        # destroying the plots keeps every analysis as cheap as the first and its plot as noise1
        body += [f"noise {output} {source} {NOISE_SWEEP} 1", "setplot noise1",
                 f"write {name}_{index}.raw all", "destroy all"]
    body += [".endc", ".end"]
    cpu = run_ngspice(setup.folder, name, "\n".join(body) + "\n")
    return [load_raw(setup.folder / f"{name}_{index}.raw") for index in range(len(runs))], cpu


def frozen_ring(setup, band, vctrl, voltages, references):
    """Noise current of every device into each ring node, with the ring held at instants of a cycle."""
    # every analysis finds its operating point afresh. With each ring node held, three source steps
    # reach it in 0.09 s at ff, where the dynamic gmin stepping of the default takes 0.36 s.
    lines = setup.preamble("ladclk noise, frozen ring") + [".option gminsteps=0 srcsteps=3"]
    lines += held_lines(setup, band, vctrl)
    for index, name in enumerate(RING):
        lines += [f"vhold{index} {node(name)} 0 dc {voltages[index, 0]:.5f} ac 1",
                  f"hsense{index} sense{index} 0 vhold{index} 1"]
    # the references are held so that their noise is left to the bias part
    lines += [f"vref_{name} {node(name)} 0 dc {value:.5f}" for name, value in references.items()]
    runs = []
    for instant in range(voltages.shape[1]):
        extra = [f"alter vhold{index} dc = {voltages[index, instant]:.5f}" for index in range(len(RING))]
        for index in range(len(RING)):
            runs.append((f"v(sense{index})", f"vhold{index}", extra if index == 0 else []))
    plots, cpu = noise_plot_runs(setup, "frozen", lines, runs)
    frequencies = plots[0]["frequency"]
    shape = (len(RING), voltages.shape[1], frequencies.size)
    white = np.zeros(shape)
    flicker = {}
    skipped = set()
    for number, plot in enumerate(plots):
        instant, index = divmod(number, len(RING))
        devices, unread = device_noise(plot)
        skipped.update(unread)
        for device, (total, slow) in devices.items():
            white[index, instant] += np.maximum(total - slow, 0)
            flicker.setdefault(device, np.zeros(shape))[index, instant] = slow
    return frequencies, white, flicker, skipped, cpu


def bias_noise(setup, band, vctrl, slopes):
    """Frequency noise from the reference lines in Hz^2/Hz, with the devices of ladclk_vco
    alone, by device. The fixture's own devices reach the references through VCTRL and are
    left out, because the pump and filter are counted apart."""
    lines = preamble(setup, "ladclk noise, band bias") + vco_lines(setup, band)
    sums = ["fn"] + [f"fsum{index}" for index in range(1, len(REFERENCES))] + ["0"]
    lines += [f"e{name} {sums[index]} {sums[index + 1]} {node(name)} 0 {slopes[name]:.6e}"
              for index, name in enumerate(REFERENCES)]
    (plot,), cpu = noise_plot_runs(setup, "bias", lines, [("v(fn)", "vsup", [f"alter vwin dc = {vctrl:.5f}"])])
    devices, skipped = device_noise(plot)
    own = {name: value for name, value in devices.items() if name.startswith(node(""))}
    if not own:
        raise NoiseError("no device of ladclk_vco appears in the bias noise")
    total = sum(value[0] for value in own.values())
    fixture = sum(value[0] for name, value in devices.items() if name not in own)
    return plot["frequency"], total, own, fixture, skipped, cpu


def pump_noise(setup, band, icp, vctrl):
    """Noise of the pump's output current with UP and DN both asserted, as in the reset pulse."""
    lines = setup.preamble("ladclk noise, pump") + [f"vsup vdda 0 {setup.vdd}"]
    lines += controls(setup.vdd, band, icp, NDIV)
    lines += ["xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco",
              "xckload1 ckv 0 0 vdda vdda ckv_div sky130_fd_sc_hd__inv_2",
              "xckload2 ckv 0 0 vdda vdda ckv_buf sky130_fd_sc_hd__inv_2",
              "xcp vdda 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp",
              # kit inverters drive the switches as the detector's output stages would
              "xdrvup 0 0 0 vdig vdig up sky130_fd_sc_hd__inv_2",
              "xdrvupb vdig 0 0 vdig vdig upb sky130_fd_sc_hd__inv_2",
              "xdrvdn 0 0 0 vdig vdig dn sky130_fd_sc_hd__inv_2",
              "xdrvdnb vdig 0 0 vdig vdig dnb sky130_fd_sc_hd__inv_2",
              f"vhold vctrl 0 dc {vctrl:.5f} ac 1", "hsense sense 0 vhold 1"]
    (plot,), cpu = noise_plot_runs(setup, "pump", lines, [("v(sense)", "vhold", [])])
    devices, skipped = device_noise(plot)
    flicker = sum(value[1] for value in devices.values())
    total = plot["onoise_spectrum"] ** 2
    return plot["frequency"], total - flicker, flicker, skipped, cpu


# budget

def by_instance(setup, devices):
    """Noise of an extracted VCO's fingers summed under their schematic instance."""
    if not getattr(setup, "extracted", False):
        return devices
    text = "\n".join(path.read_text() for path in setup.blocks)
    try:
        names = schematic_names(text, (ROOT / "spice/ladclk_vco.spice").read_text())
    except NetlistError as error:
        raise NoiseError(str(error)) from None
    summed = {}
    for device, value in devices.items():
        head, _, tail = device.partition(".")
        name = f"{head}.{names.get(tail, tail)}" if head == "xvco" else device
        previous = summed.get(name, (0, 0))
        summed[name] = (previous[0] + value[0], previous[1] + value[1])
    return summed


def choose_band(setup, characterize, start=None):
    """The band that the search takes: of those that hold the carrier, the one whose frequency at
    VPARK lies nearest it, found by walking from `start` towards the carrier."""
    band, tried, holding = BAND_START if start is None else start, set(), {}
    while band not in tried and 0 <= band <= 7:
        tried.add(band)
        fit = characterize(setup, bands=[band])
        parked = fit.frequency(band, fit.vref)
        if fit.holds(band, CARRIER):
            holding[band] = (fit, abs(math.log(parked / CARRIER)))
            if holding[band][1] <= math.log(BAND_STEP) / 2:
                break
        band += -1 if parked > CARRIER else 1
    if not holding:
        raise NoiseError(f"no band holds {CARRIER / 1e6:.0f} MHz at {setup.corner} (tried {sorted(tried)})")
    chosen = min(holding, key=lambda code: (holding[code][1], -code))
    return holding[chosen][0], chosen


def start_band(setup):
    """The band to start the search from: BAND_START moved by the band plan's step from its middle
    point, read in one short run, and that run's CPU time."""
    run = block_fit.tuning_deck(setup, [(BAND_START, "$fit_mid")])
    cpu = run_ngspice(setup.folder, "start_band", run)
    middle = block_fit.read_point(setup.folder, "tune_0", setup.vdd / 2).frequency
    return band_towards(BAND_START, middle), cpu


def band_towards(band, frequency, target=CARRIER):
    if not (math.isfinite(frequency) and frequency > 0):
        raise NoiseError(f"the band's middle frequency is {frequency}, not a positive number")
    return min(max(band + round(math.log(target / frequency) / math.log(BAND_STEP)), 0), 7)


def budget(setup):
    start, cpu_start = start_band(setup)
    # the linear loop needs no kick, so the fits take the shape point alone
    fit, band = choose_band(setup, functools.partial(block_fit.characterize, kick=False), start)
    icp = trim.icp_for(NDIV, band)
    loop = fit.loop(NDIV, band, icp)
    fitted = fit.vctrl_for(band, CARRIER)
    grid = offsets()

    vctrl, lines, miss, tries, cpu_lines = set_vctrl(setup, fit, band, fitted, loop.kvco)
    phases, gamma, slopes, free, cpu_kicks = sensitivity_run(setup, band, vctrl, 1 / lines.frequency, lines)
    period, voltages, lags, references = free

    # each node sees the kicked node's sensitivity, shifted by its own lag in the cycle
    instants = (np.arange(INSTANTS) + 0.5) / INSTANTS
    kicked = RING.index(KICKED)
    sensitivity = np.array([periodic(phases, gamma, instants - lags[index] + lags[kicked])
                            for index in range(len(RING))])
    frequencies, white, flicker, skipped, cpu_frozen = frozen_ring(setup, band, vctrl, voltages, references)
    ring_free = ring_phase_noise(frequencies, sensitivity, white, flicker)

    bias_frequencies, bias_density, bias_devices, bias_fixture, unread, cpu_bias = bias_noise(setup, band, vctrl, slopes)
    skipped.update(unread)
    pump_frequencies, pump_white, pump_flicker, unread, cpu_pump = pump_noise(setup, band, icp, vctrl)
    skipped.update(unread)
    duty = fit.pfd_reset_s * FREF
    current = fit.pump_current(icp, band)

    # a floor far below any device keeps a source without flicker on the log scale
    pump_phase = pump_to_phase(loglog(pump_frequencies, pump_white, grid),
                               loglog(pump_frequencies, np.maximum(pump_flicker, 1e-60), grid), duty, current)
    divider_phase = np.full_like(grid, white_reference_for(loop, DIVIDER_BUDGET, grid))
    spectra = {
        "ring": through_error(loop, grid, loglog(frequencies, ring_free, grid)),
        "bias": through_error(loop, grid, frequency_to_phase(grid, loglog(bias_frequencies, bias_density, grid))),
        "pump": through_reference(loop, grid, pump_phase),
        "filter": through_error(loop, grid, filter_to_phase(grid, fit.r, fit.c1, fit.c2, fit.temp, loop.kvco)),
        "divider": through_reference(loop, grid, divider_phase),
    }
    total = sum(spectra.values())

    figures = {"rj_ps": rms_jitter(grid, total) * 1e12}
    for name in SOURCES:
        figures[f"rj_{name}_ps"] = rms_jitter(grid, spectra[name]) * 1e12
    figures["pn_1mhz_dbc"] = 10 * math.log10(density_at(grid, total, 1e6))
    figures["crossover_mhz"] = loop.crossover() / 1e6
    figures["phase_margin_deg"] = loop.phase_margin()
    figures["pn_ring_free_1mhz_dbc"] = 10 * math.log10(density_at(frequencies, ring_free, 1e6) / 2)
    figures["bias_fnoise_1mhz_hz"] = math.sqrt(density_at(bias_frequencies, bias_density, 1e6))
    figures["bias_fnoise_10khz_hz"] = math.sqrt(density_at(bias_frequencies, bias_density, 1e4))
    figures["band"] = band
    figures["icp"] = icp
    figures["vctrl_v"] = vctrl
    figures["vctrl_fitted_v"] = fitted
    figures["fit_miss_pct"] = 100 * miss
    figures["vctrl_runs"] = len(tries)
    figures["kvco_mhz_per_v"] = loop.kvco / 1e6
    figures["pump_duty"] = duty
    figures["kicks"] = phases.size
    figures["ring_mhz"] = 1e-6 / period

    at_1mhz = {device: math.sqrt(density_at(bias_frequencies, value[0] + 1e-60, 1e6))
               for device, value in by_instance(setup, bias_devices).items()}
    details = {
        "bias_top": sorted(at_1mhz.items(), key=lambda item: -item[1])[:4],
        "slopes": slopes,
        "skipped": sorted(skipped),
        "bias_fixture": math.sqrt(density_at(bias_frequencies, bias_fixture + 1e-60, 1e6)),
        "miss": miss,
        "tries": tries,
        "cpu_runs": {"start": cpu_start, "fit": sum(fit.cpu.values()), "lines": cpu_lines, "kicks": cpu_kicks,
                     "frozen": cpu_frozen, "bias": cpu_bias, "pump": cpu_pump},
    }
    return figures, grid, spectra, total, details


def plot_budget(path, corner, grid, spectra, total, figures, view="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"ring": "ring (ISF and .noise)", "bias": "band bias and mirrors", "pump": "pump",
              "filter": "filter resistor", "divider": "divider and buffer (2 ps budget, not simulated)"}
    fig, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name in SOURCES:
        style = "--" if name == "divider" else "-"
        axis.semilogx(grid, 10 * np.log10(spectra[name]), style, lw=1,
                      label=f"{labels[name]}, {figures[f'rj_{name}_ps']:.1f} ps")
    axis.semilogx(grid, 10 * np.log10(total), "k", lw=1.6, label=f"total, {figures['rj_ps']:.1f} ps rms")
    axis.set_xlabel("offset from 640 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"ladclk phase noise estimate, {corner}, {view}, fc {figures['crossover_mhz']:.2f} MHz",
                   fontsize=10)
    axis.grid(alpha=0.3, which="both")
    lowest = min(float(np.min(10 * np.log10(spectrum))) for spectrum in spectra.values())
    axis.set_ylim(lowest - 25, float(np.max(10 * np.log10(total))) + 5)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="noise budget of ladclk at 640 MHz at one corner")
    parser.add_argument("--corner", default="tt", help="corner of a run by hand (signoff sets its own)")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            setup = Setup()
        else:
            setup = block_fit.hand_setup(args.corner, ROOT / "build/noise")
        figures, grid, spectra, total, details = budget(setup)
        if args.plot:
            plot_budget(args.plot, setup.corner, grid, spectra, total, figures, view_name(setup))
    except (NoiseError, LoopError, pll.LoopError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"noise: {error}")

    print("note: rj_ps is an estimate from the ring's impulse sensitivity and .noise of the VCO, pump and "
          "filter, weighted by the fitted loop, not from a transient (ngspice devices are silent in transient)")
    print("note: the divider, buffer and detector edges are not simulated, the plan's 2 ps allocation for the "
          "divider and buffer stands in, and the reference is taken as noiseless")
    for device, value in details["bias_top"]:
        print(f"note: bias source {device} gives {value:.3g} Hz/rtHz at 1 MHz")
    print(f"note: the fixture's own devices (pass gates, filter, idle pump) give {details['bias_fixture']:.3g} Hz/rtHz "
          "at 1 MHz through VCTRL, left out of the bias")
    for name in details["skipped"]:
        print(f"note: ngspice gives no finite value for {name}, which its device total leaves out")
    for name, value in details["slopes"].items():
        print(f"note: ring frequency moves {value / 1e6:.1f} MHz/V with v({name})")
    if abs(details["miss"]) > FREQUENCY_TOLERANCE:
        print(f"note: the fit reads {100 * details['miss']:+.2f}% against the ring at the VCTRL set for "
              f"{CARRIER / 1e6:.0f} MHz, over its {100 * FREQUENCY_TOLERANCE:.0f}% check")
    for number, (vctrl, frequency) in enumerate(details["tries"]):
        told = "the first run, taken to the running lines by the fit," if number == 0 else "the ring"
        print(f"note: {told} runs at {frequency / 1e6:.3f} MHz at VCTRL {vctrl:.5f} V")
    for name, value in details["cpu_runs"].items():
        print(f"note: {name} run took {value:.1f} s of CPU")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
