import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# input checks

def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}, not a finite number")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value}")
    return value


def _times(name, values, minimum=0):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {times.shape}")
    if times.size < minimum:
        raise MeasurementError(f"{name} holds {times.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{name} does not rise at index {index} ({times[index - 1]:.9g} then {times[index]:.9g})")
    return times


def _waveform(t, v):
    t = _times("time", t, minimum=2)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasurementError(f"waveform has shape {v.shape} but time has shape {t.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("waveform holds a value that is not finite")
    return t, v


def window(t, start=None, stop=None):
    """Return (start, stop), defaulting to the ends of the record, and fail when the
    window is empty or reaches outside the record."""
    t = _times("time", t, minimum=2)
    start = t[0] if start is None else _finite("start", start)
    stop = t[-1] if stop is None else _finite("stop", stop)
    if start >= stop:
        raise MeasurementError(f"window start {start:.9g} s is not before stop {stop:.9g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start:.9g} to {stop:.9g} s reaches outside the record {t[0]:.9g} to {t[-1]:.9g} s")
    return start, stop


# ngspice wrdata

def load_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name, with the scale under 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    # header
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: file is empty")
    header_line, header = rows[0]
    if header[0] != "time":
        raise MeasurementError(
            f"{path}:{header_line}: header starts with {header[0]!r}, not 'time' "
            "(write the file with 'set wr_vecnames' from a transient)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(
            f"{path}:{header_line}: header repeats {', '.join(repeated)} "
            "(write the file with 'set wr_singlescale')")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows) - 1} data rows, a waveform needs at least 2")

    # data rows
    data = np.empty((len(rows) - 1, len(header)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[index])):
            raise MeasurementError(f"{path}:{number}: value that is not finite: {' '.join(fields)!r}")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise MeasurementError(
            f"{path}:{rows[index + 1][0]}: time {data[index, 0]:.9g} falls from {data[index - 1, 0]:.9g}")

    # ngspice repeats a time point at a breakpoint, and wrdata's 8 digits can merge two
    # close points, so rows of equal time keep the last one, the value after the step
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct time points")

    # selection
    wanted = header[1:] if names is None else list(names)
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise MeasurementError(
            f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(header[1:]) or 'none'})")
    result = {"time": data[:, 0].copy()}
    for name in wanted:
        result[name] = data[:, header.index(name)].copy()
    return result


# crossings and frequency

def crossings(t, v, level, edge, minimum=0):
    """Times at which v crosses level ('rise' or 'fall'), interpolated linearly.

    A sample exactly at the level counts as above it, so a touch gives one rise
    and one fall at the same time.
    """
    t, v = _waveform(t, v)
    level = _finite("level", level)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    if times.size < minimum:
        raise MeasurementError(
            f"{times.size} {edge} crossings of {level:.9g}, at least {minimum} are needed")
    return times


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    start, stop = window(t, start, stop)
    times = crossings(t, v, level, "rise")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 2:
        raise MeasurementError(
            f"{times.size} rising crossings of {level:.9g} between {start:.9g} and {stop:.9g} s, "
            "at least 2 are needed for a frequency")
    return (times.size - 1) / (times[-1] - times[0])


# edge timing

def edge_errors(ref_edges, fb_edges, period):
    """fb - ref for every reference edge, positive when the feedback lags.

    Each reference edge takes the nearest feedback edge, which must lie within
    less than half a period.
    """
    ref = _times("reference edges", ref_edges, minimum=1)
    fb = _times("feedback edges", fb_edges, minimum=1)
    period = _positive("period", period)

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref
    unpaired = np.abs(errors) >= period / 2
    if np.any(unpaired):
        index = int(np.argmax(unpaired))
        raise MeasurementError(
            f"reference edge {index} at {ref[index]:.9g} s has no feedback edge within half a period "
            f"({period / 2:.9g} s), nearest is {fb[nearest[index]]:.9g} s")
    return errors


def lock_error(ref_edges, fb_edges, period, cycles=20):
    """Largest absolute edge error over the last `cycles` reference edges, in seconds."""
    ref = _times("reference edges", ref_edges)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, got {cycles!r}")
    if ref.size < cycles:
        raise MeasurementError(f"{ref.size} reference edges, the lock window needs {cycles}")
    errors = edge_errors(ref[-cycles:], fb_edges, period)
    return float(np.max(np.abs(errors)))


# settling

def settling_time(t, x, final, tolerance):
    """First time after which x stays within final +- tolerance to the end of the record.

    The entry into the band is interpolated between the last sample outside and
    the first inside. A record that is inside from its first sample fails,
    because it does not show when x settled.
    """
    t, x = _waveform(t, x)
    final = _finite("final", final)
    tolerance = _positive("tolerance", tolerance)

    outside = np.abs(x - final) > tolerance
    if outside[-1]:
        raise MeasurementError(
            f"not settled: {x[-1]:.9g} at the end ({t[-1]:.9g} s) is outside {final:.9g} +- {tolerance:.9g}")
    if not np.any(outside):
        raise MeasurementError(
            f"inside {final:.9g} +- {tolerance:.9g} from the first sample, the settling is not in the record")
    last = int(np.flatnonzero(outside)[-1])
    bound = final + tolerance if x[last] > final else final - tolerance
    fraction = (bound - x[last]) / (x[last + 1] - x[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


# reference spur

def spur_dbc(edges, fmod, fcarrier=None):
    """Sideband at fmod from the phase modulation of the output's rising edges, in dBc.

    The ideal edges (a line in edge index) and a sine and cosine at fmod are fitted
    to the edge times together by least squares. Fitting the line alone first would
    take part of the modulation into its slope and read low over a short record.
    The timing amplitude is turned into the phase deviation beta, and
    20*log10(beta/2) is the first sideband of narrow-band PM.
    """
    times = _times("edges", edges, minimum=3)
    fmod = _positive("fmod", fmod)
    span = times[-1] - times[0]
    periods = span * fmod
    if periods < 2:
        raise MeasurementError(
            f"edges span {periods:.3g} periods of {fmod:.9g} Hz, at least 2 whole periods are needed")

    # missing or extra edges
    intervals = np.diff(times)
    mean_period = span / (times.size - 1)
    stray = np.abs(intervals - mean_period) > mean_period / 2
    if np.any(stray):
        index = int(np.argmax(stray))
        raise MeasurementError(
            f"edge interval {index} is {intervals[index]:.9g} s against a mean period of {mean_period:.9g} s, "
            "an edge is missing or extra")
    if fmod >= 0.5 / mean_period:
        raise MeasurementError(
            f"fmod {fmod:.9g} Hz is not below half the edge rate ({0.5 / mean_period:.9g} Hz)")

    # joint fit, times taken from the first edge for conditioning
    offset = times - times[0]
    index = np.arange(times.size, dtype=float)
    angle = 2 * np.pi * fmod * offset
    basis = np.column_stack([np.ones_like(offset), index, np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, offset, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("edge fit is singular, the edges cannot resolve fmod")
    period = coefficients[1]
    carrier = 1 / period if fcarrier is None else _positive("fcarrier", fcarrier)

    beta = 2 * np.pi * carrier * math.hypot(coefficients[2], coefficients[3])
    if beta == 0:
        raise MeasurementError(f"no phase modulation at {fmod:.9g} Hz is resolved, the spur has no finite level")
    return 20 * math.log10(beta / 2)


# model against transistors

def agreement_pct(model_errors, transistor_errors, step):
    """Largest |model - transistor| edge error over the same reference edges, in percent of |step|."""
    step = _finite("step", step)
    if step == 0:
        raise MeasurementError("the step must not be zero")
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    for name, errors in (("model", model), ("transistor", transistor)):
        if errors.ndim != 1 or errors.size == 0:
            raise MeasurementError(f"{name} edge errors must be a non-empty list, got shape {errors.shape}")
        if not np.all(np.isfinite(errors)):
            raise MeasurementError(f"{name} edge errors hold a value that is not finite")
    if model.size != transistor.size:
        raise MeasurementError(
            f"{model.size} model edge errors against {transistor.size} transistor edge errors, "
            "the two must cover the same reference edges")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))


# divider count and drift

def counts_per_period(fb_edges, out_edges, end=None):
    """Output rising edges in each feedback period, counted over (fb[k], fb[k+1]]. The output's
    record must reach the last feedback edge: `end` is where it ends, else its last edge."""
    fb = _times("feedback edges", fb_edges, minimum=2)
    out = _times("output edges", out_edges, minimum=1)
    end = out[-1] if end is None else _finite("end", end)
    if out[0] > fb[0] or end < fb[-1]:
        raise MeasurementError("the output edges do not cover the feedback periods")
    index = np.searchsorted(out, fb, side="right")
    return np.diff(index)


def error_drift(errors):
    """Least-squares slope of edge errors against reference cycle, in seconds per cycle.
    A negative slope is a feedback that runs fast."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasurementError(f"a drift needs at least 2 edge errors, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("edge errors hold a value that is not finite")
    cycles = np.arange(errors.size, dtype=float)
    return float(np.polyfit(cycles, errors, 1)[0])
