import argparse
import math
import os
import resource
import sys

import numpy as np

from ladclk import behavioural, measure, trim, vcofixture
from ladclk import fit as fit_module
from ladclk import lines as filtered
from ladclk.behavioural import BehaviouralError
from ladclk.blocks import Setup, bits, controls, core_instance, loads, view_name
from ladclk.fit import FitError, park_choice
from ladclk.spicerun import LoopError, PausedRun, children_cpu, run_ngspice
from ladclk.trim import TrimError

FREF = 40e6
TREF = 1 / FREF
PHASE_STEP = 2.5e-9
SETTLE_MIN = 1.5e-6
SETTLE_RESIDUAL = 10e-12
MEASURE_CYCLES = 20
MAX_STEP = 30e-12
VREF_SHARE = 0.47
WINDOW = 0.40
ICP_TYPICAL = 16
# typical band: the drawn ring at tt, VCTRL at VREF_SHARE of the supply
BAND_TYPICAL = 2
BAND_TYPICAL_FREQUENCY = 632e6
BAND_STEP = 1.10

# band guess: ten ns take the ring past its start and the lines' kick, to within 0.3% of its frequency
GUESS_SETTLE = 10e-9
GUESS_STOP = 20e-9
GUESS_STEP = 40e-12
GUESS_FLOOR = 0.1
GUESS_SPREAD = 0.1
GUESS_RUNS = 3

# The transistor loop's operating point converges at some VCTRL presets and not at others a mV
# away, and ngspice's fallback, a 10 us transient of the running ring, does not end. The runs take
# a 1 ps fallback instead, a failed point shows in VCTRL or the supply current at time zero, and
# the preset moves a mV at a time, up and down in turn, until the point converges.
PRESET_STEP = 1e-3
PRESET_TRIES = 11
PRESET_HOLD = 1e-3
SUPPLY_HOLD = 10e-3
TRANSISTOR_INIT = "set num_threads=1\noptran 1 1 1 1p 1p 0\n"
PROBE_STOP = 10e-12
SOURCE_EDGE = 100e-12

# settling run
SETTLING_FIRST_FALL = 5e-9
SETTLING_STEP = 100e-12

# short run: reference edges on CKFB's first two rises, LOCK_CYCLES - 1 cycles in lock from the
# second for the spur and power, then the plan's 2.5 ns step. The run still drifts in lock by 10 ps a
# cycle at tt and 31 ps at ff, which over the 11 cycles after a 400 ps step was as large as the step
# itself and set the agreement with the model
SHORT_STEP = 2.5e-9
LOCK_CYCLES = 4
STEP_CYCLES = 11
SHORT_MARGIN = 1e-9

# KLU takes the same time steps as the default solver on the whole core, in about two thirds of the CPU
SHORT_OPTIONS = (".option klu",)

# The short run holds the reference high until CKFB first rises. It pauses once CKFB is low and
# again as CKFB leaves its low level, when a reference fall starts at once, and does so for CKFB's
# first two rises, because the divider powers up mid-count. The remaining falls follow the second
# rise's crossing. CKFB rises twice within RISE_PERIODS divider periods.
RISE_PERIODS = 3
SYNCED = 2
RISE_MARGIN = 10e-9
PAUSE_LOW = 0.02
PAUSE_LEAVE = 0.05
PAUSE_HIGH = 0.8
PERIOD_WINDOW = 8e-9

# the falls on CKFB's rises are steep, so that CKREF rises close to CKFB's crossing, and short,
# so that the next can follow a short first count
FIRST_EDGE = 10e-12
SYNC_LOW = 1e-9

# the secant step of the running lines needs a correction of at least 0.5 mV, and a ring gain
# within a factor 2 of the fit's
SECANT_MIN = 0.5e-3
SECANT_SPREAD = 2.0


def tuning_curve(setup, band, icp, ndiv, points=None, name=None):
    """CKOUT frequency of one band at several VCTRL values, real loads on CKV."""
    vref = VREF_SHARE * setup.vdd
    if points is None:
        points = np.linspace(vref - WINDOW, vref + WINDOW, 5)
    name = name or f"tune_band{band}"
    stop, settle = 50e-9, 20e-9
    lines = setup.preamble(f"ladclk tuning curve, band {band}")
    lines += [f"vsup vdda 0 {setup.vdd}", "vref refin 0 0",
              "xrefinv refin 0 0 vdig vdig ckref sky130_fd_sc_hd__inv_2",
              f"vctl vctrl 0 dc {points[0]:.4f}"]
    lines += controls(setup.vdd, band, icp, ndiv) + [core_instance()] + loads()
    lines += [".save v(ckout)", ".control", "set wr_singlescale", "set wr_vecnames"]

    # one transient from its own operating point for each value, because the ring's
    # frequency keeps moving for over 100 ns after a step of VCTRL
    for index, value in enumerate(points):
        lines += [f"alter vctl dc = {value:.4f}", f"tran 5p {stop:.3g} 0 20p",
                  f"wrdata {name}_{index}.txt v(ckout)"]
    lines += [".endc", ".end"]
    run_ngspice(setup.folder, name, "\n".join(lines) + "\n")
    frequencies = []
    for index in range(len(points)):
        wave = measure.load_wrdata(setup.folder / f"{name}_{index}.txt", ["v(ckout)"])
        frequencies.append(measure.frequency(wave["time"], wave["v(ckout)"], setup.vdd / 2,
                                             start=settle, stop=stop))
    return np.asarray(points), np.array(frequencies)


def reference_falls(falls, vdd):
    """PWL points of a reference source that falls at each time of `falls`, low for half the
    period that follows (half of TREF after the last)."""
    falls = np.asarray(falls, dtype=float)
    if falls.size == 0 or falls[0] <= 0 or np.any(np.diff(falls) <= 2 * SOURCE_EDGE):
        raise LoopError("reference falls must be positive and rising")
    points = [(0.0, vdd)]
    for index, fall in enumerate(falls):
        following = falls[index + 1] - fall if index + 1 < falls.size else TREF
        low = min(TREF, following) / 2
        points += [(fall, vdd), (fall + SOURCE_EDGE, 0.0), (fall + low, 0.0), (fall + low + SOURCE_EDGE, vdd)]
    return points


def reference_lines(vdd, first_edge):
    """CKREF from a source through 50 Ohm and a kit inverter: held high (None), a pulse from
    first_edge (a number), or falling at each time of a list."""
    if first_edge is None:
        source = f"vref refsrc 0 {vdd}"
    elif np.ndim(first_edge) == 0:
        source = (f"vref refsrc 0 pulse({vdd} 0 {first_edge:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                  f"{TREF / 2 - SOURCE_EDGE:.6g} {TREF:.6g})")
    else:
        points = " ".join(f"{time:.12g} {value:.6g}" for time, value in reference_falls(first_edge, vdd))
        source = f"vref refsrc 0 pwl({points})"
    return [source, "rref refsrc refin 50", "xrefinv refin 0 0 vdig vdig ckref sky130_fd_sc_hd__inv_2"]


def loop_deck(setup, band, icp, ndiv, vctrl, first_edge, stop, title, data, start=None, options=(), supply=1.0):
    """The transistor core at a preset VCTRL, the reference held high or pulsing from first_edge.
    `start` holds the running values of the ring's filtered lines, `options` extra option lines,
    and `supply` the resistance from the supply source to VDDA in Ohms."""
    lines = setup.preamble(title) + list(options)
    lines += [f"vsup vsup 0 {setup.vdd}", f"rsup vsup vdda {supply:g}"]
    lines += reference_lines(setup.vdd, first_edge)
    lines += controls(setup.vdd, band, icp, ndiv) + [core_instance()] + loads()
    # filter preset, and the detector idle as after a reset (its power-up state is arbitrary)
    lines += [f".ic v(vctrl)={vctrl:.5f} v(xcore.xlpf.zero)={vctrl:.5f}"]
    if start is not None:
        lines += [start.ic_line("xcore.xvco")]
    lines += [f".ic v(xcore.xpfd.ref_a)=0 v(xcore.xpfd.fb_a)=0 v(xcore.xpfd.ref_b)={setup.vdd} "
              f"v(xcore.xpfd.fb_b)={setup.vdd}"]
    lines += [".save v(ckref) v(ckfb) v(ckout) v(vctrl) i(vsup)",
              f".tran 5p {stop:.6g} 0 {MAX_STEP:.3g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data} v(ckref) v(ckfb) v(ckout) v(vctrl) i(vsup)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_folder(setup):
    folder = setup.folder / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(TRANSISTOR_INIT)
    return folder


def started_at(wave, vctrl):
    """Whether a transistor run starts from a converged operating point: VCTRL at its preset and
    the core drawing less than 10 mA from the 1 Ohm supply."""
    return abs(wave["v(vctrl)"][0] - vctrl) <= PRESET_HOLD and abs(wave["i(vsup)"][0]) < SUPPLY_HOLD


def preset_trials(vctrl, trial):
    """The first preset, from vctrl in mV steps up and down in turn, from which the loop's operating
    point converges, its attempt and its record; `trial` runs a deck at a preset and returns its record,
    or None when the run failed."""
    for attempt in range(PRESET_TRIES):
        preset = vctrl + PRESET_STEP * ((attempt + 1) // 2) * (1 if attempt % 2 else -1)
        wave = trial(preset)
        if wave is not None and started_at(wave, preset):
            return preset, attempt, wave
    raise LoopError(f"the loop's operating point converges at no preset within "
                    f"{PRESET_STEP * (PRESET_TRIES // 2) * 1e3:.0f} mV of {vctrl:.4f} V")


def abandoned(run):
    """Quit a paused run whose operating point failed, and keep its log. The log holds the failure
    that made the trial move on (a singular matrix, for one), so it is not raised again here."""
    try:
        run.finish()
    except LoopError:
        pass


def converged_preset(setup, band, icp, ndiv, vctrl, start=None, options=(), supply=1.0):
    """The first preset from which the loop's operating point converges, by short probe runs."""
    folder = transistor_folder(setup)

    def probe(preset):
        text = loop_deck(setup, band, icp, ndiv, preset, None, PROBE_STOP, "ladclk loop, operating point", "probe.txt",
                         start, options, supply)
        (folder / "probe.txt").unlink(missing_ok=True)
        try:
            run_ngspice(folder, "probe", text)
        except LoopError:
            return None
        return measure.load_wrdata(folder / "probe.txt", ["v(vctrl)", "i(vsup)"])

    preset, attempt, _ = preset_trials(vctrl, probe)
    return preset, attempt


def running_start(setup, fit, band, target, options=(), supply=None):
    """Running values of the ring's filtered lines near the lock point, and the VCTRL at which the
    ring runs at `target` with them, so that a transistor run starts in lock. The first probe runs
    at the fitted VCTRL, the second at that VCTRL corrected by the frequency error over the fit's
    Kvco, and a secant step through the two gives the VCTRL. The ring's gain with its lines held
    is steeper than the fit's curve, whose points each start from their own operating point.
    `supply` sets the probe's supply resistance where it is not the fixture's own."""
    fitted = fit.vctrl_for(band, target)
    kvco = fit.kvco(band, target)
    preamble = fit_module.tuning_preamble(setup, "ladclk loop, running lines") + list(options)
    try:
        found = filtered.running_lines(setup.folder, preamble, setup.vdd, band, fitted, period=1 / target, supply=supply)
        corrected = fitted - (found.frequency - target) / kvco
        if abs(corrected - fitted) < SECANT_MIN:
            return found, corrected
        checked = filtered.probe(setup.folder, preamble, setup.vdd, band, corrected, 1 / target, found, "lines_probe",
                              supply)
    except filtered.LinesError as error:
        raise LoopError(f"running lines: {error}") from None
    return checked, secant_vctrl(fitted, found.frequency, corrected, checked.frequency, target, kvco)


def secant_vctrl(first, first_frequency, second, second_frequency, target, kvco):
    """VCTRL for `target` on the line through two probe points, whose slope must lie within a
    factor SECANT_SPREAD of the fit's Kvco."""
    slope = (second_frequency - first_frequency) / (second - first)
    if not kvco / SECANT_SPREAD < slope < kvco * SECANT_SPREAD:
        raise LoopError(f"the ring's gain between {first:.4f} and {second:.4f} V is {slope / 1e6:.0f} MHz/V, "
                        f"the fit's {kvco / 1e6:.0f} MHz/V")
    return second - (second_frequency - target) / slope


def around(band):
    return {code for code in (band - 1, band, band + 1) if 0 <= code <= 7}


def typical_band(target):
    return min(max(BAND_TYPICAL + round(math.log(target / BAND_TYPICAL_FREQUENCY) / math.log(BAND_STEP)), 0), 7)


def guess_deck(preamble, vdd, band, vctrl):
    """The oscillator fixture at one band with VCTRL held by vwin, from its own operating point."""
    lines = list(preamble)
    lines += vcofixture.circuit(vdd, f"dc {vdd}", [f"dc {vdd if bit else 0}" for bit in bits(band, 3)], "dc 0", "tie")
    lines += [".save v(ckv)", ".control", "set wr_singlescale", "set wr_vecnames", f"alter vwin dc = {vctrl:.5f}",
              f"tran {GUESS_STEP:g} {GUESS_STOP:g} 0 {GUESS_STEP:g}", "wrdata band_guess.txt v(ckv)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(setup, preamble, band, vctrl):
    (setup.folder / "band_guess.txt").unlink(missing_ok=True)
    run_ngspice(setup.folder, "band_guess", guess_deck(preamble, setup.vdd, band, vctrl))
    wave = measure.load_wrdata(setup.folder / "band_guess.txt", ["v(ckv)"])
    return measure.frequency(wave["time"], wave["v(ckv)"], setup.vdd / 2, start=GUESS_SETTLE, stop=GUESS_STOP)


def band_guess(setup, target):
    """The band whose ring runs nearest the target near VPARK, from short runs of the ring alone with
    VCTRL at VREF_SHARE of the supply. The first run takes the typical band. Another run follows at
    the band the runs point to while the estimate lies within its doubt of a midpoint between two
    codes, up to GUESS_RUNS in all. The doubt is GUESS_FLOOR plus GUESS_SPREAD for each code from the
    band run last, because BAND_STEP holds to about 1%."""
    preamble = fit_module.tuning_preamble(setup, "ladclk loop, band guess")
    vctrl = VREF_SHARE * setup.vdd
    band, measured = typical_band(target), {}
    for _ in range(GUESS_RUNS):
        measured[band] = ring_frequency(setup, preamble, band, vctrl)
        estimate = band_estimate(measured, target)
        nearer = min(max(round(estimate), 0), 7)
        doubt = GUESS_FLOOR + GUESS_SPREAD * abs(estimate - band)
        if nearer in measured or all(abs(estimate - code - 0.5) >= doubt for code in range(7)):
            return nearer
        band = nearer
    return band


def band_estimate(measured, target):
    """The code, as a real number, at which frequencies measured at some bands put the target, by
    the step between the two measured bands nearest the target, else BAND_STEP."""
    nearest = min(measured, key=lambda band: abs(math.log(measured[band] / target)))
    step = BAND_STEP
    others = sorted((band for band in measured if band != nearest), key=lambda band: abs(band - nearest))
    if others:
        other = others[0]
        step = (measured[other] / measured[nearest]) ** (1 / (other - nearest))
        if not 1 < step < BAND_STEP ** 2:
            raise LoopError(f"bands {nearest} and {other} run at {measured[nearest] / 1e6:.1f} and "
                            f"{measured[other] / 1e6:.1f} MHz, a step of {step:.3f} a code")
    return nearest + math.log(target / measured[nearest]) / math.log(step)


def characterise(setup, target, centre=None):
    """Block fit over the chosen band and its neighbours, from `centre` or else the typical band. The
    search takes the band nearest the target at VPARK, so a band at the edge of the fitted set moves
    the set towards the target."""
    bands = around(typical_band(target) if centre is None else centre)
    for _ in range(8):
        fit = fit_module.characterize(setup, sorted(bands))
        holding = [band for band in sorted(bands) if fit.holds(band, target)]
        if not holding:
            wider = {band for band in (min(bands) - 1, max(bands) + 1) if 0 <= band <= 7} - bands
            if not wider:
                raise LoopError(f"no band holds {target / 1e6:.1f} MHz at {setup.corner}")
            bands |= wider
            continue
        band = park_choice(fit, holding, target)
        parked = fit.frequency(band, fit.vpark)
        outward = band + 1 if parked < target else band - 1
        if 0 <= outward <= 7 and outward not in bands:
            # the next fit centres on the band that the measured step points to
            low, high = min(bands), max(bands)
            step = BAND_STEP
            if high > low:
                step = (fit.frequency(high, fit.vpark) / fit.frequency(low, fit.vpark)) ** (1 / (high - low))
            centre = band + round(math.log(target / parked) / math.log(step))
            bands = around(min(max(centre, 0), 7)) | {band, outward}
            continue
        return fit, band
    raise LoopError(f"no band choice for {target / 1e6:.1f} MHz after fitting bands {sorted(bands)}")


def settling_deck(setup, fit, band, icp, ndiv, vctrl, osdi, first_fall, stop):
    """Behavioural oscillator and divider, fitted at this corner, closing the loop through the
    transistor detector, pump and filter. CKFB leaves the model through a kit buffer so that
    the detector sees real edges, and the model's first CKFB edge comes PHASE_STEP after the
    reference's first fall."""
    vdd = setup.vdd
    rate = fit.frequency(band, vctrl) / ndiv
    start_phase = -(first_fall + PHASE_STEP) * rate
    if not -0.5 < start_phase < 0:
        raise LoopError(f"CKFB cannot start low before its first edge (phase {start_phase:.3f})")
    lines = setup.preamble("ladclk settling run, behavioural oscillator and divider")
    lines += [f"vsup vsup 0 {vdd}", "rsup vsup vdda 1"]
    lines += reference_lines(vdd, first_fall)
    lines += controls(vdd, band, icp, ndiv)
    lines += ["xpfd vdda 0 ckref ckfb up upb dn dnb ladclk_pfd",
              "xcp vdda 0 up upb dn dnb ibcp icp0 icp1 icp2 icp3 icp4 park en vctrl ladclk_cp",
              "xlpf vctrl 0 ladclk_lpf"]
    # the behavioural oscillator stands for the whole VCO, so its IBCP to the pump is the band
    # current that the block fit measured at this corner
    lines += behavioural.vco_model(fit, [band], vdd)
    lines += ["nvco vctrl en band0 band1 band2 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 bias phv phfb ckv ckfb_vco 0 vco_model",
              f"ivco_ibcp ibcp 0 dc {fit.band_current[band]:.6g}"]

    # kit buffer for real CKFB edges, and the control logic's clock input as in the core
    lines += ["xfbbuf ckfb_vco 0 0 vdig vdig ckfb sky130_fd_sc_hd__buf_2",
              "xfbload ckfb 0 0 vdig vdig ckfb_logic sky130_fd_sc_hd__inv_2"]
    lines += [f".ic v(vctrl)={vctrl:.5f} v(xlpf.zero)={vctrl:.5f} v(bias)=1 "
              f"v(phfb)={start_phase:.9g} v(phv)={start_phase * ndiv:.9g}",
              f".ic v(xpfd.ref_a)=0 v(xpfd.fb_a)=0 v(xpfd.ref_b)={vdd} v(xpfd.fb_b)={vdd}"]
    lines += [".save v(ckref) v(ckfb) v(vctrl)", ".control", *[f"pre_osdi {path}" for path in osdi.values()],
              "set wr_singlescale", "set wr_vecnames", f"tran 10p {stop:.6g} 0 {SETTLING_STEP:g}",
              "wrdata settling.txt v(ckref) v(ckfb) v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_run(setup, fit, band, icp, ndiv, vctrl, settle):
    """lock_error over the last MEASURE_CYCLES reference cycles after the model's settling time,
    the measured step, and the delay from the reference source's mid-fall to CKREF."""
    folder = setup.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    osdi = behavioural.compile_models(folder)
    first_fall = SETTLING_FIRST_FALL
    stop = first_fall + settle + MEASURE_CYCLES * TREF + 2e-9
    cpu = run_ngspice(folder, "settling", settling_deck(setup, fit, band, icp, ndiv, vctrl, osdi, first_fall, stop))
    wave = measure.load_wrdata(folder / "settling.txt", ["v(ckref)", "v(ckfb)", "v(vctrl)"])
    if abs(wave["v(vctrl)"][0] - vctrl) > PRESET_HOLD:
        raise LoopError(f"the settling run starts at VCTRL {wave['v(vctrl)'][0]:.4f} V, not at {vctrl:.4f} V")
    level = setup.vdd / 2
    ref = measure.crossings(wave["time"], wave["v(ckref)"], level, "rise")
    fb = measure.crossings(wave["time"], wave["v(ckfb)"], level, "rise")
    step = measure.edge_errors(ref[:1], fb, TREF)[0]
    lock = measure.lock_error(ref, fb, TREF, MEASURE_CYCLES)
    return lock, step, ref[0] - (first_fall + SOURCE_EDGE / 2), cpu


def short_deck(setup, band, icp, ndiv, vctrl, start, stop):
    """The core with the reference source held high by a PWL that the pauses alter, paused once CKFB is low."""
    text = loop_deck(setup, band, icp, ndiv, vctrl, None, stop, "ladclk transistor loop, started in lock", "short.txt",
                     start, SHORT_OPTIONS)
    held = f"vref refsrc 0 {setup.vdd}\n"
    control = text[text.index("\nrun\n"):text.index("\n.endc\n")]
    return (text.replace(held, f"vref refsrc 0 pwl(0 {setup.vdd:g} {stop:.6g} {setup.vdd:g})\n")
            .replace(control, f"\nstop when v(ckfb) < {PAUSE_LOW * setup.vdd:.4g}\nrun"))


def short_reference(falls, vdd):
    """PWL points of the short run's reference source: the first SYNCED falls steep and short, the
    rest as reference_falls gives them."""
    falls = list(falls)
    points = [(0.0, vdd)]
    for fall in falls[:SYNCED]:
        points += [(fall, vdd), (fall + FIRST_EDGE, 0.0), (fall + SYNC_LOW, 0.0), (fall + SYNC_LOW + SOURCE_EDGE, vdd)]
    if len(falls) > SYNCED:
        points += reference_falls(falls[SYNCED:], vdd)[1:]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise LoopError("the reference's falls on CKFB's first rises come too close together")
    return points


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + " ]"


def short_falls(synced, last_rise, period, ndiv, delay):
    """Reference source falls for the short run: the SYNCED falls on CKFB's first rises, then falls
    that make CKREF rise with CKFB after each N CKOUT periods from the last of those rises, to
    LOCK_CYCLES edges, then SHORT_STEP earlier for STEP_CYCLES more, so that CKFB lags by the step."""
    first = last_rise + ndiv * period
    edges = [first + TREF * cycle for cycle in range(LOCK_CYCLES - SYNCED)]
    last = edges[-1]
    edges += [last + TREF * cycle - SHORT_STEP for cycle in range(1, STEP_CYCLES + 1)]
    return np.array(list(synced) + [edge - delay - SOURCE_EDGE / 2 for edge in edges])


def paused_record(folder, name):
    return measure.load_wrdata(folder / name, ["v(ckfb)", "v(ckout)", "v(vctrl)", "i(vsup)"])


def started_short_run(setup, band, icp, ndiv, vctrl, start, stop):
    """The short run paused as CKFB leaves its low level, at the first preset whose operating point converges."""
    folder = transistor_folder(setup)
    record = "wrdata short_leave.txt v(ckfb) v(ckout) v(vctrl) i(vsup)"
    leave = [f"stop when v(ckfb) > {PAUSE_LEAVE * setup.vdd:.4g}", "resume", record]
    runs = []

    def trial(preset):
        if runs:
            abandoned(runs.pop())
        (folder / "short_leave.txt").unlink(missing_ok=True)
        runs.append(PausedRun(folder, "short", short_deck(setup, band, icp, ndiv, preset, start, stop)))
        try:
            runs[-1].send(["delete all", *leave])
        except LoopError:
            return None
        return paused_record(folder, "short_leave.txt")

    try:
        preset, attempt, wave = preset_trials(vctrl, trial)
    except LoopError:
        for run in runs:
            abandoned(run)
        raise
    return runs[-1], preset, attempt, wave


def correction_faults(errors, vctrl_before, vctrl_after, kvco):
    """Reasons a step's correction is wrong: the edge error must shrink, and VCTRL must move the
    way that speeds a late feedback (up for a positive Kvco)."""
    errors = np.asarray(errors, dtype=float)
    faults = []
    if not abs(errors[-1]) < abs(errors[0]):
        faults.append(f"the edge error grows from {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    move = (vctrl_after - vctrl_before) * np.sign(errors[0]) * np.sign(kvco)
    if not move > 0:
        faults.append(f"VCTRL moves {(vctrl_after - vctrl_before) * 1e3:+.2f} mV after a step of "
                      f"{errors[0] * 1e12:+.1f} ps with Kvco {kvco / 1e6:+.0f} MHz/V")
    return faults


def cycle_mean(time, values, begin, end):
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise LoopError(f"no samples between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def short_run(setup, fit, band, icp, ndiv, delay):
    """The whole transistor core started in lock, with a SHORT_STEP phase step after LOCK_CYCLES."""
    target = ndiv * FREF
    before = children_cpu()
    start, vctrl = running_start(setup, fit, band, target)
    lines_cpu = children_cpu() - before

    before = children_cpu()
    folder = transistor_folder(setup)
    vdd, level = setup.vdd, setup.vdd / 2
    limit = RISE_PERIODS * ndiv / target + RISE_MARGIN + (LOCK_CYCLES + STEP_CYCLES + 1) * TREF
    paused, preset, attempts, wave = started_short_run(setup, band, icp, ndiv, vctrl, start, limit)
    try:
        synced, rise = [], None
        for index in range(SYNCED):
            if index:
                paused.send(["delete all", f"stop when v(ckfb) < {PAUSE_LOW * vdd:.4g}", "resume", "delete all",
                             f"stop when v(ckfb) > {PAUSE_LEAVE * vdd:.4g}", "resume",
                             "wrdata short_leave.txt v(ckfb) v(ckout) v(vctrl) i(vsup)"])
                wave = paused_record(folder, "short_leave.txt")
            leaving = wave["time"][-1]
            if wave["v(ckfb)"][-1] <= PAUSE_LEAVE * vdd:
                raise LoopError(f"CKFB rises {index} times within {leaving * 1e9:.0f} ns of start, {SYNCED} are needed")

            # a fall at once, then CKFB's crossing
            synced.append(leaving + 1e-12)
            paused.send([f"alter @vref[pwl] = {pwl_vector(short_reference(synced, vdd))}", "delete all",
                         f"stop when v(ckfb) > {PAUSE_HIGH * vdd:.4g}", "resume",
                         "wrdata short_rise.txt v(ckfb) v(ckout) v(vctrl) i(vsup)"])
            risen = paused_record(folder, "short_rise.txt")
            rises = measure.crossings(risen["time"], risen["v(ckfb)"], level, "rise")
            if rises.size != index + 1:
                raise LoopError(f"CKFB crosses mid-supply {rises.size} times by its rise {index + 1}")
            rise = rises[-1]

        out = measure.crossings(risen["time"], risen["v(ckout)"], level, "rise")
        before_rise = out[(out > rise - PERIOD_WINDOW) & (out < rise)]
        if before_rise.size < 3:
            raise LoopError(f"CKOUT rises {before_rise.size} times in the {PERIOD_WINDOW * 1e9:.0f} ns "
                            f"before CKFB's rise {SYNCED}")
        period = (before_rise[-1] - before_rise[0]) / (before_rise.size - 1)
        falls = short_falls(synced, rise, period, ndiv, delay)
        stop = falls[-1] + delay + SHORT_STEP + SHORT_MARGIN
        paused.send([f"alter @vref[pwl] = {pwl_vector(short_reference(falls, vdd))}", "delete all",
                     f"stop when time > {stop:.6g}", "resume",
                     "wrdata short.txt v(ckref) v(ckfb) v(ckout) v(vctrl) i(vsup)"])
    finally:
        paused.finish()
    cpu = children_cpu() - before

    names = ["v(ckref)", "v(ckfb)", "v(ckout)", "v(vctrl)", "i(vsup)"]
    wave = measure.load_wrdata(folder / "short.txt", names)
    if not started_at(wave, preset):
        raise LoopError(f"the short run does not start from its operating point at VCTRL {preset:.4f} V")
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ckref)"], level, "rise")
    fb = measure.crossings(time, wave["v(ckfb)"], level, "rise")
    out = measure.crossings(time, wave["v(ckout)"], level, "rise")
    if ref.size != LOCK_CYCLES + STEP_CYCLES:
        raise LoopError(f"CKREF rises {ref.size} times in the short run, not {LOCK_CYCLES + STEP_CYCLES}")
    errors = measure.edge_errors(ref, fb, TREF)

    # every CKFB period after the divider's first count holds N CKOUT rises
    first_count = int(measure.counts_per_period(fb[:2], out)[0])
    counted = fb[1:][fb[1:] <= ref[-1] + TREF / 4]
    counts = measure.counts_per_period(counted, out)
    return {"start": start, "vctrl": vctrl, "preset": preset, "attempts": attempts, "first_count": first_count,
            "lines_cpu": lines_cpu, "cpu": cpu, "time": time, "wave": wave, "ref": ref, "fb": fb, "out": out,
            "errors": errors, "counts": counts}


def run(ndiv, plot=None):
    """The loop rows at this corner from two runs. lock_error_ps comes from the settling run, and
    spur_dbc and power_mw from the short run's cycles in lock. agreement_pct is the largest difference
    between the short run's edge errors after its step and the model's, started with the same step and
    the same frequency error, over the STEP_CYCLES edges, in percent of the step."""
    setup = Setup()
    target = ndiv * FREF

    # model at this corner
    before = children_cpu() + own_cpu()
    guess = band_guess(setup, target)
    guessed = children_cpu() + own_cpu()
    fit, band = characterise(setup, target, guess)
    guess_cpu, fit_cpu = guessed - before, children_cpu() + own_cpu() - guessed
    icp = trim.icp_for(ndiv, band)
    model = fit.loop(ndiv, band, icp)
    vctrl = fit.vctrl_for(band, target)
    settle = max(model.settle_time(PHASE_STEP, SETTLE_RESIDUAL), SETTLE_MIN)
    residual = float(abs(model.phase_step_error(PHASE_STEP, [settle])[0]))

    # settling run
    lock, settling_step, delay, settling_cpu = settling_run(setup, fit, band, icp, ndiv, vctrl, settle)
    print(f"lock_error_ps {lock * 1e12:.1f} from the settling run: behavioural oscillator and divider fitted at "
          f"{setup.corner}, transistor detector, pump and filter, {settle * 1e6:.2f} us from a "
          f"{settling_step * 1e9:.2f} ns step, then {MEASURE_CYCLES} cycles", file=sys.stderr)

    # short whole-transistor run
    short = short_run(setup, fit, band, icp, ndiv, delay)
    print(f"spur_dbc, power_mw, agreement_pct, the counts and the correction from the short run: transistor "
          f"core at band {band}, ICP {icp}, VCTRL {short['preset']:.4f} V ({vctrl:.4f} V fitted), lines at their "
          f"running values, {LOCK_CYCLES - 1} reference cycles in lock, then a {SHORT_STEP * 1e12:.0f} ps step for "
          f"{STEP_CYCLES}", file=sys.stderr)
    time, wave, ref, fb, errors = short["time"], short["wave"], short["ref"], short["fb"], short["errors"]
    counts = short["counts"]
    if counts.size < LOCK_CYCLES + STEP_CYCLES - 2 or np.any(counts != ndiv):
        raise LoopError(f"CKFB periods hold {counts.tolist()} CKOUT rises, every one must hold {ndiv}")

    # cycles in lock between the first CKREF edge, which comes as CKFB first rises, and the step
    # at edge LOCK_CYCLES
    out_locked = short["out"][(short["out"] >= ref[1]) & (short["out"] < ref[LOCK_CYCLES])]
    spur = measure.spur_dbc(out_locked, FREF)
    current = -cycle_mean(time, wave["i(vsup)"], ref[1], ref[LOCK_CYCLES - 1] + TREF)
    short_lock = float(np.max(np.abs(errors[1:LOCK_CYCLES])))
    drift = measure.error_drift(errors[1:LOCK_CYCLES])

    # the step and its correction
    stepped = errors[LOCK_CYCLES:]
    step = stepped[0]
    vctrl_before = cycle_mean(time, wave["v(vctrl)"], ref[LOCK_CYCLES - 2], ref[LOCK_CYCLES - 1])
    # a phase step leaves the frequency as it was, so VCTRL rises and comes back within the run:
    # its move is read over the two cycles after the step
    vctrl_after = cycle_mean(time, wave["v(vctrl)"], ref[LOCK_CYCLES], ref[LOCK_CYCLES + 2])
    faults = correction_faults(stepped, vctrl_before, vctrl_after, model.kvco)
    if faults:
        raise LoopError("the short run's correction is wrong: " + ", ".join(faults))

    # the model from the same frequency error, step and count
    kvco = fit.kvco(band, target)
    offset = -drift / TREF * target / kvco
    model_edges, model_errors = behavioural.phase_step(
        fit, ndiv, band, icp, vctrl + offset, step, (STEP_CYCLES + 2) * TREF, setup.folder / "model")
    if model_errors.size < stepped.size:
        raise LoopError(f"the model gives {model_errors.size} reference edges, the short run {stepped.size}")
    agreement = measure.agreement_pct(model_errors[:stepped.size], stepped, step)

    figures = {
        "lock_error_ps": lock * 1e12,
        "spur_dbc": spur,
        "power_mw": current * setup.vdd * 1e3,
        "agreement_pct": agreement,
        "cpu_s": children_cpu() + own_cpu(),
        "guess_cpu_s": guess_cpu,
        "fit_cpu_s": fit_cpu,
        "lines_cpu_s": short["lines_cpu"],
        "settling_cpu_s": settling_cpu,
        "short_cpu_s": short["cpu"],
        "settle_us": settle * 1e6,
        "residual_ps": residual * 1e12,
        "settling_step_ps": settling_step * 1e12,
        "short_first_error_ps": errors[0] * 1e12,
        "short_lock_error_ps": short_lock * 1e12,
        "short_drift_ps_per_cycle": drift * 1e12,
        "short_step_ps": step * 1e12,
        "short_final_error_ps": stepped[-1] * 1e12,
        "short_vctrl_move_mv": (vctrl_after - vctrl_before) * 1e3,
        "short_counts": int(counts.size),
        "first_count": short["first_count"],
        "lines_frequency_mhz": short["start"].frequency / 1e6,
        "vctrl_fitted_v": vctrl,
        "vctrl_running_v": short["vctrl"],
        "vctrl_preset_v": short["preset"],
        "preset_attempts": short["attempts"] + 1,
        "model_offset_mv": offset * 1e3,
        "kvco_mhz_per_v": model.kvco / 1e6,
        "vco_shape_per_v3": fit.shape,
        "kick_fast": fit.kick_fast,
        "kick_fast_ns": fit.kick_fast_tau * 1e9,
        "kick_slow": fit.kick_slow,
        "kick_slow_ns": fit.kick_slow_tau * 1e9,
        "crossover_mhz": model.crossover() / 1e6,
        "phase_margin_deg": model.phase_margin(),
        "band": band,
        "icp": icp,
        "ndiv": ndiv,
    }
    if plot:
        plot_lock(plot, setup, time, wave["v(vctrl)"], ref, errors, figures,
                  model_edges - model_edges[0] + ref[LOCK_CYCLES], model_errors)
    return figures


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def plot_lock(path, setup, time, vctrl, ref, errors, figures, model_edges, model_errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time * 1e6, vctrl, lw=0.6)
    top.set_ylabel("VCTRL (V)")
    top.set_title(f"ladclk loop, {setup.corner}, N = {figures['ndiv']}, transistors, {view_name(setup)}", fontsize=10)
    bottom.plot(np.asarray(ref[:len(errors)]) * 1e6, np.asarray(errors) * 1e12, ".-", ms=3, lw=0.6,
                label="transistors")
    bottom.plot(np.asarray(model_edges) * 1e6, np.asarray(model_errors) * 1e12, "-", lw=0.8,
                label="behavioural model")
    bottom.legend(fontsize=8)
    bottom.set_ylabel("CKFB - CKREF (ps)")
    bottom.set_xlabel("time (us)")
    bottom.axhline(0, color="grey", lw=0.5)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop of ladclk at one corner")
    parser.add_argument("--plot", help="PNG of the lock transient")
    args = parser.parse_args()
    try:
        ndiv = int(os.environ.get("LADCLK_N", "16"))
    except ValueError:
        sys.exit(f"loop: N must be a whole number from 12 to 18, not '{os.environ['LADCLK_N']}'")
    if not 12 <= ndiv <= 18:
        sys.exit(f"loop: N must be from 12 to 18, not {ndiv}")
    try:
        figures = run(ndiv, args.plot or os.environ.get("LADCLK_PLOT"))
    except (LoopError, BehaviouralError, FitError, TrimError, measure.MeasurementError) as error:
        sys.exit(f"loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
