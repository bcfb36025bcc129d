import math
from pathlib import Path

import numpy as np
import pytest

from ladclk.measure import (
    MeasurementError,
    agreement_pct,
    counts_per_period,
    crossings,
    edge_errors,
    error_drift,
    frequency,
    load_wrdata,
    lock_error,
    settling_time,
    spur_dbc,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


# load_wrdata

def test_wrdata_reads_ngspice_format():
    data = load_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"].tolist() == [0.0, 5e-12, 1e-11, 2e-11, 4e-11, 8e-11]
    assert data["v(a)"][1] == 1.25663673e-03
    assert data["v(b)"][0] == 0.5


def test_wrdata_selects_names():
    data = load_wrdata(CASES / "wrdata_tran.txt", names=["v(b)"])
    assert list(data) == ["time", "v(b)"]
    assert data["v(b)"][5] == 5.40201549e-01


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        load_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "0 data rows"),
    (" time v(a)\n 0.0 1.0\n", "1 data rows"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n", "wr_singlescale"),
    (" v(a) v(b)\n 0 1\n 1 2\n", "not 'time'"),
    (" 0.0 1.0\n 1e-9 2.0\n 2e-9 2.0\n", "wr_vecnames"),
    (" time v(a)\n 0.0 1.0\n 1e-9 1.0 2.0\n", ":3: 3 columns"),
    (" time v(a)\n 0.0 1.0\n 1e-9\n", ":3: 1 columns"),
    (" time v(a)\n 0.0 1.0\n 1e-9 1.0x\n", ":3: not a row of numbers"),
    (" time v(a)\n 0.0 1.0\n 1e-9 nan\n", ":3: value that is not finite"),
    (" time v(a)\n 1e-9 1.0\n 1e-9 2.0\n", "fewer than 2 distinct time points"),
    (" time v(a)\n 0.0 1.0\n 2e-9 1.0\n 1e-9 2.0\n", ":4: time 1e-09 falls from 2e-09"),
    (" time v(a)\n 0.0 1.0\n time v(a)\n 1e-9 1.0\n", ":3: not a row of numbers"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        load_wrdata(path)


def test_wrdata_binary(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(MeasurementError, match="not a text file"):
        load_wrdata(path)


def test_wrdata_missing_name():
    with pytest.raises(MeasurementError, match=r"no vector v\(ckfb\)"):
        load_wrdata(CASES / "wrdata_tran.txt", names=["v(a)", "v(ckfb)"])


# crossings

def sawtooth():
    # 10 ns period, rises over 8 ns and falls over 2 ns, sampled off the corners
    corners = np.array([0, 8, 10, 18, 20, 28, 30]) * NS
    levels = np.array([0, 1, 0, 1, 0, 1, 0], dtype=float)
    t = np.linspace(0, 30 * NS, 101)
    return t, np.interp(t, corners, levels)


def test_crossings_rise_and_fall():
    t, v = sawtooth()
    assert crossings(t, v, 0.25, "rise") == pytest.approx(np.array([2, 12, 22]) * NS, abs=1e-6 * PS)
    assert crossings(t, v, 0.25, "fall") == pytest.approx(np.array([9.5, 19.5, 29.5]) * NS, abs=1e-6 * PS)


def test_crossings_minimum():
    t, v = sawtooth()
    assert crossings(t, v, 0.25, "rise", minimum=3).size == 3
    with pytest.raises(MeasurementError, match="3 rise crossings of 0.25, at least 4"):
        crossings(t, v, 0.25, "rise", minimum=4)


def test_crossings_bad_input():
    t, v = sawtooth()
    with pytest.raises(MeasurementError, match="'rise' or 'fall'"):
        crossings(t, v, 0.25, "rising")
    with pytest.raises(MeasurementError, match="does not rise"):
        crossings(t[::-1], v, 0.25, "rise")
    with pytest.raises(MeasurementError, match="shape"):
        crossings(t, v[:-1], 0.25, "rise")
    v = v.copy()
    v[7] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        crossings(t, v, 0.25, "rise")


# frequency

def stepped_clock():
    # 40 MHz for the first microsecond, then 50 MHz
    t = np.arange(0, 200001) * 10 * PS
    cycles = np.where(t < 1e-6, 40e6 * t, 40 + 50e6 * (t - 1e-6))
    return t, np.sin(2 * np.pi * cycles)


def test_frequency_sine():
    t = np.arange(0, 100001) * PS
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 640e6 * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(640e6, rel=1e-9)


def test_frequency_window():
    t, v = stepped_clock()
    assert frequency(t, v, 0.5, stop=1e-6) == pytest.approx(40e6, rel=1e-6)
    assert frequency(t, v, 0.5, start=1e-6) == pytest.approx(50e6, rel=1e-6)
    # 90 crossings at 1/12 cycle, the first at 40 MHz and the last at 50 MHz
    first = (1 / 12) / 40e6
    last = 1e-6 + (49 + 1 / 12) / 50e6
    assert frequency(t, v, 0.5) == pytest.approx(89 / (last - first), rel=1e-6)


def test_frequency_too_few_crossings():
    t, v = stepped_clock()
    with pytest.raises(MeasurementError, match="1 rising crossings"):
        frequency(t, v, 0.5, start=1.0e-6, stop=1.02e-6)
    with pytest.raises(MeasurementError, match="0 rising crossings"):
        frequency(t, v, 2.0)


def test_frequency_window_outside_record():
    t, v = stepped_clock()
    with pytest.raises(MeasurementError, match="outside the record"):
        frequency(t, v, 0.5, start=1e-6, stop=3e-6)
    with pytest.raises(MeasurementError, match="not before stop"):
        frequency(t, v, 0.5, start=1e-6, stop=0.5e-6)


# edge errors and lock error

PERIOD = 25 * NS


def test_edge_errors_sign_and_pairing():
    ref = np.arange(10) * PERIOD
    offsets = np.array([100, -50, 30, 0, -12, 7, 5, -3, 2, 1]) * PS
    # extra feedback edges at both ends must be left unpaired
    fb = np.concatenate([[-PERIOD], ref + offsets, [10 * PERIOD]])
    assert edge_errors(ref, fb, PERIOD) == pytest.approx(offsets, abs=1e-6 * PS)


def test_edge_errors_unpaired():
    ref = np.arange(10) * PERIOD
    fb = np.delete(ref + 20 * PS, 4)
    with pytest.raises(MeasurementError, match="reference edge 4 .* no feedback edge within half a period"):
        edge_errors(ref, fb, PERIOD)
    with pytest.raises(MeasurementError, match="period must be positive"):
        edge_errors(ref, ref, -PERIOD)


def lock_case(first, last):
    # 25 reference edges, a large error just before the 20-edge window
    errors = np.tile([10.0, -10.0], 13)[:25] * PS
    errors[4] = 300 * PS
    errors[5] = first * PS
    errors[24] = last * PS
    ref = 1e-6 + np.arange(25) * PERIOD
    return ref, ref + errors


@pytest.mark.parametrize("first, last", [(40, 30), (-40, 30), (30, -40), (30, 40)])
def test_lock_error_worst_at_either_end(first, last):
    ref, fb = lock_case(first, last)
    assert lock_error(ref, fb, PERIOD) == pytest.approx(40 * PS, abs=1e-6 * PS)


def test_lock_error_window_length():
    ref, fb = lock_case(40, 30)
    assert lock_error(ref, fb, PERIOD, cycles=21) == pytest.approx(300 * PS, abs=1e-6 * PS)
    with pytest.raises(MeasurementError, match="25 reference edges, the lock window needs 26"):
        lock_error(ref, fb, PERIOD, cycles=26)


# settling

def test_settling_exponential():
    tau = 100 * NS
    t = np.arange(0, 20001) * 0.1 * NS
    rising = 1 - np.exp(-t / tau)
    falling = 1 + 0.5 * np.exp(-t / tau)
    assert settling_time(t, rising, 1.0, 0.01) == pytest.approx(tau * math.log(100), abs=0.01 * NS)
    assert settling_time(t, falling, 1.0, 0.01) == pytest.approx(tau * math.log(50), abs=0.01 * NS)


def test_settling_takes_last_entry():
    # enters the band at 99 ns, leaves at 160 ns, enters again at 240 ns
    corners = np.array([0, 100, 150, 200, 250, 400]) * NS
    levels = [0.0, 1.0, 1.0, 1.05, 1.0, 1.0]
    t = np.linspace(0, 400 * NS, 571)
    x = np.interp(t, corners, levels)
    assert settling_time(t, x, 1.0, 0.01) == pytest.approx(240 * NS, abs=1e-6 * PS)


def test_settling_failures():
    t = np.arange(0, 1001) * NS
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(t, np.cos(2 * np.pi * 10e6 * t), 0.0, 0.1)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(t, np.minimum(t / (500 * NS), 1.02), 1.0, 0.01)
    with pytest.raises(MeasurementError, match="from the first sample"):
        settling_time(t, np.full(t.size, 1.001), 1.0, 0.01)
    with pytest.raises(MeasurementError, match="tolerance must be positive"):
        settling_time(t, np.zeros(t.size), 0.0, 0.0)


# reference spur

def pm_edges(tones, start=1.5e-6, span=0.5e-6, fcarrier=640e6):
    """Rising edges of a clock whose phase is 2*pi*fcarrier*t + sum of beta*sin(2*pi*f*t + phi)."""
    index = np.arange(math.ceil(start * fcarrier), math.floor((start + span) * fcarrier) + 1)
    times = index / fcarrier
    for _ in range(6):
        deviation = sum(beta * np.sin(2 * np.pi * f * times + phi) for f, beta, phi in tones)
        times = (index - deviation / (2 * np.pi)) / fcarrier
    return times


SPUR_001 = 20 * math.log10(0.01 / 2)


def test_spur_known_beta():
    assert SPUR_001 == pytest.approx(-46.02, abs=0.01)
    assert spur_dbc(pm_edges([(40e6, 0.01, 0.7)]), 40e6) == pytest.approx(SPUR_001, abs=0.2)
    assert spur_dbc(pm_edges([(40e6, 0.02, -1.2)]), 40e6) == pytest.approx(SPUR_001 + 6.02, abs=0.2)
    assert spur_dbc(pm_edges([(40e6, 0.01, 0.7)]), 40e6, fcarrier=640e6) == pytest.approx(SPUR_001, abs=0.2)


@pytest.mark.parametrize("periods", [2.1, 2.3])
def test_spur_short_window(periods):
    edges = pm_edges([(40e6, 0.01, 0.7)], span=periods / 40e6)
    assert spur_dbc(edges, 40e6) == pytest.approx(SPUR_001, abs=0.2)


def test_spur_other_tone_does_not_show():
    assert spur_dbc(pm_edges([(10e6, 0.01, 0.4)]), 40e6) < SPUR_001 - 40
    mixed = pm_edges([(10e6, 0.05, 0.4), (40e6, 0.01, 0.7), (120e6, 0.03, 2.0)])
    assert spur_dbc(mixed, 40e6) == pytest.approx(SPUR_001, abs=0.2)


def test_spur_failures():
    with pytest.raises(MeasurementError, match="at least 2 whole periods"):
        spur_dbc(pm_edges([(40e6, 0.01, 0.7)], span=1.5 / 40e6), 40e6)
    with pytest.raises(MeasurementError, match="an edge is missing or extra"):
        spur_dbc(np.delete(pm_edges([(40e6, 0.01, 0.7)]), 100), 40e6)
    with pytest.raises(MeasurementError, match="not below half the edge rate"):
        spur_dbc(pm_edges([(40e6, 0.01, 0.7)]), 330e6)
    with pytest.raises(MeasurementError, match="does not rise"):
        spur_dbc(pm_edges([(40e6, 0.01, 0.7)])[::-1], 40e6)


def test_wrdata_equal_times_keep_the_last(tmp_path):
    path = tmp_path / "breakpoint.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    wave = load_wrdata(path)
    assert wave["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(a)"] == pytest.approx([1.0, 2.0, 3.0])


# agreement of model and transistor loop

def step_response(step=2.5 * NS, cycles=60):
    edges = np.arange(cycles)
    return step * np.exp(-edges / 12.0) * np.cos(edges / 9.0)


def test_agreement_equal_pair_is_zero():
    errors = step_response()
    assert agreement_pct(errors, errors.copy(), 2.5 * NS) == 0.0


@pytest.mark.parametrize("order", ["model first", "transistor first"])
def test_agreement_factor_of_two_is_fifty(order):
    full, half = step_response(), step_response() / 2
    pair = (full, half) if order == "model first" else (half, full)
    assert agreement_pct(*pair, 2.5 * NS) == pytest.approx(50.0, abs=1e-9)


def test_agreement_sign_of_step_does_not_matter():
    errors = step_response(step=-2.5 * NS)
    assert agreement_pct(errors, errors / 2, -2.5 * NS) == pytest.approx(50.0, abs=1e-9)


def test_agreement_wrong_sign_is_two_hundred():
    errors = step_response()
    assert agreement_pct(errors, -errors, 2.5 * NS) == pytest.approx(200.0, abs=1e-9)


def test_agreement_late_difference_counts():
    model = step_response()
    transistor = model.copy()
    transistor[-1] += 100 * PS
    assert agreement_pct(model, transistor, 2.5 * NS) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("model, transistor, step, message", [
    ([], [], 2.5 * NS, "non-empty"),
    ([1 * NS, 2 * NS], [1 * NS], 2.5 * NS, "same reference edges"),
    ([1 * NS], [float("nan")], 2.5 * NS, "not finite"),
    ([1 * NS], [1 * NS], 0.0, "must not be zero"),
    ([[1 * NS]], [[1 * NS]], 2.5 * NS, "non-empty list"),
])
def test_agreement_failures(model, transistor, step, message):
    with pytest.raises(MeasurementError, match=message):
        agreement_pct(model, transistor, step)


# divider count and drift

def clock(period, count, start=0.0):
    return start + period * np.arange(count)


def test_counts_per_period_of_a_divider_by_16():
    out = clock(1 / 640e6, 200, start=0.1 * NS)
    fb = out[3::16][:10] + 50 * PS
    assert counts_per_period(fb, out).tolist() == [16] * 9


def test_counts_per_period_show_a_missed_and_an_extra_edge():
    out = clock(1 / 640e6, 200, start=0.1 * NS)
    fb = out[3::16][:6] + 50 * PS
    assert counts_per_period(fb, np.delete(out, 40)).tolist() == [16, 16, 15, 16, 16]
    extra = np.sort(np.append(out, out[60] + 0.5 / 640e6))
    assert counts_per_period(fb, extra).tolist() == [16, 16, 16, 17, 16]


def test_counts_per_period_fail_when_the_output_ends_early():
    out = clock(1 / 640e6, 50)
    with pytest.raises(MeasurementError, match="do not cover"):
        counts_per_period(clock(25 * NS, 5), out)


def test_counts_per_period_take_the_end_of_the_record():
    out = clock(1 / 640e6, 33, start=0.1 * NS)
    fb = out[[0, 16, 32]] + 50 * PS
    with pytest.raises(MeasurementError, match="do not cover"):
        counts_per_period(fb, out)
    assert counts_per_period(fb, out, end=fb[-1] + 10 * PS).tolist() == [16, 16]


def test_counts_per_period_need_two_feedback_edges():
    with pytest.raises(MeasurementError, match="at least 2"):
        counts_per_period([1 * NS], clock(1 / 640e6, 50))


@pytest.mark.parametrize("slope", [-3 * PS, 2 * PS])
def test_drift_known_slope(slope):
    errors = 40 * PS + slope * np.arange(6) + np.array([0, 0.2, -0.2, 0.1, -0.1, 0]) * PS
    assert error_drift(errors) == pytest.approx(slope, abs=0.1 * PS)


@pytest.mark.parametrize("errors", [[1 * PS], [1 * PS, math.nan]])
def test_drift_refuses_bad_input(errors):
    with pytest.raises(MeasurementError):
        error_drift(errors)
