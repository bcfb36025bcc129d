import math

import numpy as np
import pytest

from ladclk.fit import (BlockFit, FitError, TuningCurve, detector_timing, filter_values, header_temp, highpass,
                        kick_from, lpf_admittance, period_means, pump_ratio, quadratic, read_echoes, recovery_tau,
                        shape_from, thevenin)

POINTS = np.array([0.446, 0.846, 1.246])


def ideal_pump(band_current):
    return {code: (code + 1) / 16 * band_current for code in (7, 31)}


def plan_fit(**changes):
    """Eight bands a step of 1.10 apart, 650 MHz at VREF for band 4, and an ideal pump."""
    bands, currents = {}, {}
    for band in range(8):
        middle = 650e6 * 1.1 ** (band - 4)
        bands[band] = (POINTS, middle * np.array([0.75, 1.0, 1.19]))
        currents[band] = 47e-6 * 1.1 ** (band - 4)
    values = dict(corner="tt", vdd=1.8, temp=27.0, vref=0.846, vpark=0.846, r=8e3, c1=66e-12, c2=4.1e-12,
                  pfd_reset_s=215e-12, pfd_delay_s=140e-12, bands=bands, band_current=currents,
                  pump_up={band: ideal_pump(currents[band]) for band in range(8)},
                  pump_down={band: ideal_pump(currents[band]) for band in range(8)}, park_ohm=730.0)
    values.update(changes)
    return BlockFit(**values)


# tuning curve

def test_quadratic_through_three_points():
    c0, c1, c2 = 100e6, 500e6, -150e6
    frequencies = c0 + c1 * POINTS + c2 * POINTS ** 2
    assert quadratic(POINTS, frequencies) == pytest.approx([c0, c1, c2], rel=1e-9)


def test_curve_passes_its_points_and_the_quadratic_between():
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6])
    for point, frequency in zip(POINTS, [507e6, 671e6, 801e6]):
        assert curve.frequency(point) == pytest.approx(frequency, rel=1e-12)
    c0, c1, c2 = curve.coefficients
    assert curve.frequency(0.6) == pytest.approx(c0 + c1 * 0.6 + c2 * 0.36, rel=1e-12)


def test_slope_of_a_known_quadratic():
    # f = 1e8 + 5e8 v - 1.5e8 v^2 has a slope of 5e8 - 3e8 v
    frequencies = 1e8 + 5e8 * POINTS - 1.5e8 * POINTS ** 2
    curve = TuningCurve(POINTS, frequencies)
    frequency = 1e8 + 5e8 * 0.9 - 1.5e8 * 0.81
    assert curve.kvco(frequency) == pytest.approx(5e8 - 3e8 * 0.9, rel=1e-9)
    assert curve.vctrl_for(frequency) == pytest.approx(0.9, abs=1e-9)


def test_inverse_of_a_straight_line():
    curve = TuningCurve(POINTS, 1e9 * POINTS)
    assert curve.vctrl_for(600e6) == pytest.approx(0.6, abs=1e-12)
    assert curve.kvco(600e6) == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("frequency", [510e6, 640e6, 700e6, 799e6])
def test_inverse_returns_the_control_voltage(frequency):
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6])
    assert curve.frequency(curve.vctrl_for(frequency)) == pytest.approx(frequency, rel=1e-12)


def test_a_band_that_peaks_inside_its_window_is_refused():
    # rises then falls: the slope changes sign between the ends
    with pytest.raises(FitError, match="not monotonic"):
        TuningCurve(POINTS, [500e6, 700e6, 650e6])


def test_a_falling_band_is_refused():
    with pytest.raises(FitError, match="not monotonic"):
        TuningCurve(POINTS, [800e6, 670e6, 500e6])


def test_a_band_rising_at_its_points_but_bending_back_near_an_end_is_refused():
    # the points rise, yet the quadratic through them has its peak before the top point
    with pytest.raises(FitError, match="not monotonic"):
        TuningCurve(POINTS, [500e6, 700e6, 705e6])


def test_values_outside_the_window_are_refused():
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6])
    with pytest.raises(ValueError, match="outside"):
        curve.frequency(1.30)
    with pytest.raises(ValueError, match="outside"):
        curve.frequency(0.40)
    with pytest.raises(ValueError, match="outside"):
        curve.vctrl_for(820e6)
    with pytest.raises(ValueError, match="outside"):
        curve.vctrl_for(480e6)
    assert not curve.holds(480e6) and curve.holds(640e6)


def test_relative_gain_outside_takes_the_nearer_end():
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6])
    assert curve.relative_gain(450e6) == pytest.approx(curve.slope_at(POINTS[0]) / 507e6)
    assert curve.relative_gain(900e6) == pytest.approx(curve.slope_at(POINTS[-1]) / 801e6)
    assert curve.slope_at(POINTS[0]) > curve.slope_at(POINTS[-1])


@pytest.mark.parametrize("points, frequencies", [
    (POINTS[:2], [500e6, 600e6]),
    ([0.846, 0.446, 1.246], [600e6, 500e6, 700e6]),
    (POINTS, [500e6, float("nan"), 700e6]),
    (POINTS, [0.0, 600e6, 700e6]),
])
def test_garbled_points_fail(points, frequencies):
    with pytest.raises(FitError):
        TuningCurve(points, frequencies)


# pump

def test_ideal_pump_gives_unit_ratio():
    offset, slope = pump_ratio([7, 31], [23.5e-6, 94e-6], 47e-6)
    assert offset == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(1, rel=1e-12)


def test_pump_current_follows_the_code_and_the_band():
    fit = plan_fit()
    assert fit.pump_current(15, 4) == pytest.approx(47e-6, rel=1e-9)
    assert fit.pump_current(31, 4) == pytest.approx(94e-6, rel=1e-9)
    assert fit.pump_current(15, 5) == pytest.approx(47e-6 * 1.1, rel=1e-9)


def test_pump_current_is_the_mean_of_up_and_down():
    up = {band: {7: 0.5 * 47e-6, 31: 2.2 * 47e-6} for band in range(8)}
    down = {band: {7: 0.5 * 47e-6, 31: 1.8 * 47e-6} for band in range(8)}
    fit = plan_fit(band_current={band: 47e-6 for band in range(8)}, pump_up=up, pump_down=down)
    assert fit.pump_current(31, 2) == pytest.approx(2.0 * 47e-6, rel=1e-9)


def test_measured_code_is_taken_as_measured_not_from_the_line():
    # a DAC leg at half its size: code 16 gives 9 units where the line through 7 and 31 gives 17
    up = {band: {7: 0.5 * 47e-6, 16: 9 / 16 * 47e-6, 31: 2.0 * 47e-6} for band in range(8)}
    fit = plan_fit(band_current={band: 47e-6 for band in range(8)}, pump_up=up, pump_down=up)
    assert fit.pump_current(16, 3) == pytest.approx(9 / 16 * 47e-6, rel=1e-9)
    assert fit.pump_current(31, 3) == pytest.approx(2.0 * 47e-6, rel=1e-9)


@pytest.mark.parametrize("icp", [-1, 32, 1.5, True, "16"])
def test_pump_code_outside_the_trim_fails(icp):
    with pytest.raises(FitError):
        plan_fit().pump_current(icp, 4)


def test_pump_measured_at_unequal_codes_fails():
    down = {band: {7: 1e-5, 15: 2e-5} for band in range(8)}
    with pytest.raises(FitError, match="same codes"):
        plan_fit(pump_down=down)


def test_pump_falling_with_code_fails():
    with pytest.raises(FitError):
        pump_ratio([7, 31], [94e-6, 23.5e-6], 47e-6)


# filter and park

def test_filter_values_from_admittance():
    frequencies = np.logspace(3, 9, 7)
    admittance = lpf_admittance(frequencies, 8e3, 66e-12, 4.1e-12)
    r, c1, c2 = filter_values(frequencies, admittance)
    assert r == pytest.approx(8e3, rel=1e-6)
    assert c1 == pytest.approx(66e-12, rel=1e-6)
    assert c2 == pytest.approx(4.1e-12, rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    frequencies = np.logspace(3, 9, 7)
    r, c1, c2 = filter_values(frequencies, lpf_admittance(frequencies, 8e3, 4.1e-12, 66e-12))
    assert c1 == pytest.approx(4.1e-12, rel=1e-4) and c2 == pytest.approx(66e-12, rel=1e-4)


def test_filter_values_refuse_a_plain_resistor():
    frequencies = np.logspace(3, 9, 7)
    with pytest.raises(FitError):
        filter_values(frequencies, np.full(7, 1 / 8e3, dtype=complex))


def test_filter_values_refuse_a_value_that_is_not_finite():
    frequencies = np.logspace(3, 9, 7)
    admittance = lpf_admittance(frequencies, 8e3, 66e-12, 4.1e-12)
    admittance[3] = complex("nan")
    with pytest.raises(FitError):
        filter_values(frequencies, admittance)


def test_thevenin_of_a_known_divider():
    source, resistance = 0.846, 730.0
    v0, v1 = 0.85, 0.86
    ohm, volts = thevenin(v0, (source - v0) / resistance, v1, (source - v1) / resistance)
    assert ohm == pytest.approx(resistance, rel=1e-9)
    assert volts == pytest.approx(source, abs=1e-12)


def test_thevenin_refuses_a_current_that_rises_with_voltage():
    with pytest.raises(FitError):
        thevenin(0.85, -1e-6, 0.86, 1e-6)


# detector

def detector_waves(delay, width):
    time = np.linspace(0, 4e-9, 4001)
    ckref = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.8
    up = 1.8 * ((time >= 1e-9 + delay) & (time < 1e-9 + delay + width))
    return time, ckref, up.astype(float)


def test_detector_delay_and_reset():
    time, ckref, up = detector_waves(140e-12, 220e-12)
    delay, width = detector_timing(time, ckref, up, 1.8)
    # CKREF crosses half the supply 50 ps into its 100 ps edge
    assert delay == pytest.approx(90e-12, abs=2e-12)
    assert width == pytest.approx(220e-12, abs=2e-12)


def test_detector_with_no_up_pulse_fails():
    time, ckref, _ = detector_waves(140e-12, 220e-12)
    with pytest.raises(FitError, match="UP does not rise"):
        detector_timing(time, ckref, np.zeros_like(time), 1.8)


def test_detector_with_up_stuck_high_fails():
    time, ckref, up = detector_waves(140e-12, 10e-9)
    with pytest.raises(FitError, match="does not fall"):
        detector_timing(time, ckref, up, 1.8)


def test_detector_record_holds_a_slow_pulse_and_fails_on_a_late_one():
    from ladclk.fit import PFD_EDGE, PFD_STOP
    time, ckref, up = detector_waves(190e-12, 290e-12)
    kept = time <= PFD_STOP
    assert PFD_EDGE == 1e-9
    delay, width = detector_timing(time[kept], ckref[kept], up[kept], 1.8)
    assert (delay, width) == (pytest.approx(140e-12, abs=2e-12), pytest.approx(290e-12, abs=2e-12))
    time, ckref, up = detector_waves(190e-12, 1.5e-9)
    kept = time <= PFD_STOP
    with pytest.raises(FitError, match="does not fall"):
        detector_timing(time[kept], ckref[kept], up[kept], 1.8)


# run output

def test_echoes_are_read():
    log = "Note: something\nfit ib_b4_c7_up = 4.65e-05\nfit vpark = 0.8441\n"
    assert read_echoes(log, ["ib_b4_c7_up", "vpark"]) == {"ib_b4_c7_up": 4.65e-05, "vpark": 0.8441}


@pytest.mark.parametrize("log", ["fit vpark = 0.84\n", "fit vpark = 0.84\nfit vref = nan\n",
                                 "fit vpark = 0.84\nfit vref = 0.8x4\n", ""])
def test_missing_or_garbled_echoes_fail(log):
    with pytest.raises(FitError):
        read_echoes(log, ["vpark", "vref"])


def test_header_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    assert header_temp(path) == 125.0
    path.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(FitError):
        header_temp(path)


# the whole fit

def test_loop_at_a_lock_point():
    fit = plan_fit()
    loop = fit.loop(16, 4, 15)
    assert loop.icp == pytest.approx(47e-6, rel=1e-9)
    assert loop.kvco == pytest.approx(fit.kvco(4, 640e6), rel=1e-12)
    assert loop.n == 16 and loop.r == 8e3


def test_loop_outside_the_band_fails():
    with pytest.raises(ValueError):
        plan_fit().loop(12, 7, 15)


def test_a_non_monotonic_band_names_the_band():
    bands = {band: (POINTS, 650e6 * np.array([0.75, 1.0, 1.19])) for band in range(8)}
    bands[6] = (POINTS, np.array([600e6, 700e6, 650e6]))
    with pytest.raises(FitError, match="band 6"):
        plan_fit(bands=bands)


def test_band_not_characterised_fails():
    fit = plan_fit(bands={4: (POINTS, np.array([507e6, 671e6, 801e6]))})
    assert math.isfinite(fit.kvco(4, 640e6))
    with pytest.raises(FitError, match="not characterised"):
        fit.kvco(3, 600e6)


# decks

def deck_setup(tmp_path):
    from ladclk.blocks import ROOT, Setup
    setup = Setup.__new__(Setup)
    setup.corner, setup.vdd, setup.folder = "tt", 1.8, tmp_path
    setup.header = tmp_path / "header.spice"
    setup.header.write_text(".temp 27\n.param vdd=1.8\n")
    setup.blocks = [ROOT / "spice" / f"ladclk_{block}.spice" for block in ("pfd", "cp", "lpf", "vco", "div", "buf")]
    return setup


def test_chained_runs_are_sized_across_skipped_bands(tmp_path):
    from ladclk.fit import KINDS, tuning_deck
    plan = [(band, f"$fit_{kind}") for band in (2, 5) for kind in KINDS]
    text = tuning_deck(deck_setup(tmp_path), plan, chain=True)
    assert "let step = ($mid_period/1.331)/" in text
    assert "let step = ($mid_period*1.37)/" in text
    assert text.count("\ntran ") == 6 and text.count("wrdata tune_") == 6
    assert "alter vwin dc = $fit_top" in text

    # nine periods of the guess and a nanosecond, the first band's ends with the reach beyond the plan's
    assert "let stop = 1e-09 + ($mid_period/1.331)*9*1.0" in text
    assert "let stop = 1e-09 + ($mid_period*1.37)*9*1.15" in text
    assert text.count("rise=2\n") == 6 and text.count("rise=6\n") == 6


def test_single_runs_take_the_fixed_settings(tmp_path):
    from ladclk.fit import TUNE_STOP, tuning_deck
    text = tuning_deck(deck_setup(tmp_path), [(4, 0.8), (4, 0.9)])
    assert text.count("$mid_period") == 0
    assert text.count(f"set stop = {TUNE_STOP:.4g}") == 2
    assert "alter vwin dc = 0.90000" in text


# shape term

SHAPE = -0.4


def shaped(vctrl, frequencies=(507e6, 671e6, 801e6), shape=SHAPE):
    c0, c1, c2 = quadratic(POINTS, frequencies)
    product = (vctrl - POINTS[0]) * (vctrl - POINTS[1]) * (vctrl - POINTS[2])
    return (c0 + c1 * vctrl + c2 * vctrl ** 2) * (1 + shape * product)


def test_shaped_curve_keeps_its_points_and_bends_between():
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6], SHAPE)
    for point, frequency in zip(POINTS, [507e6, 671e6, 801e6]):
        assert curve.frequency(point) == pytest.approx(frequency, rel=1e-12)
    assert curve.frequency(1.046) == pytest.approx(shaped(1.046), rel=1e-12)
    assert curve.frequency(1.046) > TuningCurve(POINTS, [507e6, 671e6, 801e6]).frequency(1.046) * 1.005


def test_shaped_slope_and_inverse():
    curve = TuningCurve(POINTS, [507e6, 671e6, 801e6], SHAPE)
    for vctrl in (0.5, 0.9, 1.1):
        numeric = (shaped(vctrl + 1e-6) - shaped(vctrl - 1e-6)) / 2e-6
        assert curve.slope_at(vctrl) == pytest.approx(numeric, rel=1e-6)
        assert curve.vctrl_for(shaped(vctrl)) == pytest.approx(vctrl, abs=1e-9)
    assert curve.kvco(shaped(0.9)) == pytest.approx(curve.slope_at(0.9), rel=1e-6)


@pytest.mark.parametrize("vctrl", [0.946, 0.646])
def test_shape_from_a_fourth_point(vctrl):
    assert shape_from(POINTS, [507e6, 671e6, 801e6], vctrl, shaped(vctrl)) == pytest.approx(SHAPE, rel=1e-9)
    assert shape_from(POINTS, [507e6, 671e6, 801e6], vctrl, shaped(vctrl, shape=0.0)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vctrl, frequency", [(0.846, 671e6), (1.30, 810e6), (0.946, float("nan")), (0.946, 0.0)])
def test_shape_point_on_a_point_outside_or_garbled_fails(vctrl, frequency):
    with pytest.raises(FitError):
        shape_from(POINTS, [507e6, 671e6, 801e6], vctrl, frequency)


def test_a_shape_that_bends_the_band_back_is_refused():
    with pytest.raises(FitError, match="not monotonic"):
        TuningCurve(POINTS, [507e6, 671e6, 801e6], 4.5)


def test_fit_carries_the_shape_to_every_band():
    fit = plan_fit(shape=SHAPE)
    plain = plan_fit()
    for band in (2, 6):
        assert fit.curve(band).shape == SHAPE
        assert fit.frequency(band, 1.046) != pytest.approx(plain.frequency(band, 1.046), rel=1e-3)


# the ring's answer to a VCTRL ramp

def test_highpass_of_a_ramp():
    time = np.linspace(0, 100e-9, 2001)
    ramp = 1e7 * time
    tau = 20e-9
    assert highpass(time, ramp, tau) == pytest.approx(1e7 * tau * (1 - np.exp(-time / tau)), abs=1e-9)


def test_period_means():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.array([1e-9, 3e-9, 7e-9])
    assert period_means(time, np.full_like(time, 2.0), edges) == pytest.approx([2.0, 2.0])
    assert period_means(time, time, edges) == pytest.approx([2e-9, 5e-9])


def test_recovery_time_constant():
    time = np.linspace(0, 200e-9, 4001)
    values = 0.85 + 0.03 * np.exp(-np.clip(time - 40e-9, 0, None) / 21e-9)
    assert recovery_tau(time, values, 0.85, 40e-9) == pytest.approx(21e-9, rel=1e-3)
    with pytest.raises(FitError):
        recovery_tau(time, 0.85 + 1e-4 * time / 200e-9 + 1e-6, 0.85, 40e-9)
    with pytest.raises(FitError, match="no decay"):
        recovery_tau(time, np.full_like(time, 0.85), 0.85, 40e-9)


def ramp_record(start, stop, before, after, fast, fast_tau, slow, slow_tau):
    """CKV edges of a ring that follows a 5 ns VCTRL ramp as the kick model says."""
    time = np.arange(0, 80e-9, 20e-12)
    vctrl = np.interp(time, [0, 30e-9, 35e-9, 80e-9], [start, start, stop, stop])
    scaled = (vctrl - start) / (stop - start)
    rate = before + (after - before) * (scaled - fast * highpass(time, scaled, fast_tau)
                                        - slow * highpass(time, scaled, slow_tau))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return time, vctrl, edges


@pytest.mark.parametrize("start, stop, before, after", [(1.05, 1.15, 699e6, 737e6), (1.15, 1.05, 737e6, 699e6)])
def test_kick_from_a_known_ring(start, stop, before, after):
    time, vctrl, edges = ramp_record(start, stop, before, after, 1.4, 3.5e-9, 0.25, 21e-9)
    fast, fast_tau, slow, final = kick_from(time, vctrl, edges, start, stop, before, 21e-9)
    assert fast == pytest.approx(1.4, rel=0.03)
    assert fast_tau == pytest.approx(3.5e-9, rel=0.08)
    assert slow == pytest.approx(0.25, rel=0.05)
    assert final == pytest.approx(after, rel=1e-4)


def test_kick_from_without_the_slow_share():
    time, vctrl, edges = ramp_record(1.05, 1.15, 699e6, 737e6, 1.4, 3.5e-9, 0.0, 21e-9)
    fast, fast_tau, slow, final = kick_from(time, vctrl, edges, 1.05, 1.15, 699e6, None)
    assert fast == pytest.approx(1.4, rel=0.03) and fast_tau == pytest.approx(3.5e-9, rel=0.08)
    assert slow == 0.0 and final == pytest.approx(737e6, rel=1e-4)


def test_kick_from_a_ring_without_lag():
    time, vctrl, edges = ramp_record(1.05, 1.15, 699e6, 737e6, 0.0, 3.5e-9, 0.0, 21e-9)
    fast, _, slow, _ = kick_from(time, vctrl, edges, 1.05, 1.15, 699e6, 21e-9)
    assert abs(fast) < 0.02 and abs(slow) < 0.02


def test_kick_from_too_few_edges_or_no_ramp_fails():
    time, vctrl, edges = ramp_record(1.05, 1.15, 699e6, 737e6, 1.4, 3.5e-9, 0.25, 21e-9)
    with pytest.raises(FitError, match="edges"):
        kick_from(time, vctrl, edges[:30], 1.05, 1.15, 699e6, 21e-9)
    with pytest.raises(FitError, match="does not move"):
        kick_from(time, np.full_like(time, 1.05), edges, 1.05, 1.15, 699e6, 21e-9)
    with pytest.raises(FitError, match="no height"):
        kick_from(time, vctrl, edges, 1.05, 1.05, 699e6, 21e-9)


def test_kick_out_of_range_is_refused():
    with pytest.raises(FitError, match="kick"):
        plan_fit(kick_fast=3.5)
    with pytest.raises(FitError, match="kick"):
        plan_fit(kick_slow_tau=0.0)


# tuning runs

def ring_record(period=1.5e-9, stop=30e-9, drift=0.0, pf_kick=2e-3, delay=2.5e-9, first=1.0):
    """A ring that starts after `delay` with a first cycle of `first` times its period, then runs at
    1/period, its period growing by `drift` over the record, with PF kicked above its diode."""
    from ladclk.fit import POINT_VECTORS
    time = np.linspace(0, stop, 60001)
    local = period * (1 + drift * time / stop)
    local = np.where(time < delay + first * period, first * period, local)
    phase = np.cumsum(np.concatenate([[0.0], np.diff(time) / local[1:]]))
    phase -= np.interp(delay, time, phase) - 0.75
    ckv = np.where(time < delay, 0.0, 0.9 + 0.9 * np.sin(2 * np.pi * phase))
    wave = {"time": time, "v(ckv)": ckv}
    levels = {"v(vctrl)": 0.85, "v(xvco.vref)": 0.85, "v(xvco.nf)": 0.9, "v(xvco.nfr)": 0.9,
              "v(xvco.pf)": 0.75 + pf_kick, "v(xvco.pfr)": 0.75}
    wave.update({name: np.full_like(time, value) for name, value in levels.items()})
    assert set(wave) == {"time", *POINT_VECTORS}
    return wave


def test_a_run_is_read_over_the_cycles_after_its_start():
    from ladclk.fit import MEASURE_PERIODS, SETTLE_PERIODS, read_run, settled_window
    wave = ring_record(first=1.2)
    reading = read_run(wave["time"], wave, 0.9)
    assert reading.frequency == pytest.approx(1 / 1.5e-9, rel=1e-5)
    assert reading.deviation()["pf"] == pytest.approx(-2e-3, abs=1e-9)
    assert reading.deviation()["nf"] == pytest.approx(0.0, abs=1e-9)
    assert reading.vctrl == pytest.approx(0.85)

    # the same cycles however long the run, and from the second cycle on, past the slow first one
    window = settled_window(wave["time"], wave["v(ckv)"], 0.9)
    assert window.size == MEASURE_PERIODS + 1
    assert SETTLE_PERIODS == 2 and window[0] == pytest.approx(2.5e-9 + 1.8e-9 + 1.25 * 1.5e-9, abs=2e-12)
    cut = read_run(wave["time"], wave, 0.9, end=window[-1] + 1e-12)
    assert cut.frequency == pytest.approx(reading.frequency, rel=1e-9)


def test_a_drifting_ring_fails():
    wave = ring_record(drift=0.2, stop=15e-9)
    from ladclk.fit import read_run
    with pytest.raises(FitError, match="not settled"):
        read_run(wave["time"], wave, 0.9)


def test_a_short_or_stopped_record_fails():
    from ladclk.fit import read_run
    wave = ring_record(stop=11e-9)
    with pytest.raises(FitError, match="rising edges, at least 7"):
        read_run(wave["time"], wave, 0.9)
    wave = ring_record()
    with pytest.raises(FitError, match="rising edges"):
        read_run(wave["time"], wave, 0.9, end=10e-9)
    wave["v(ckv)"] = np.zeros_like(wave["time"])
    with pytest.raises(FitError, match="rising edges"):
        read_run(wave["time"], wave, 0.9)


def test_a_missing_edge_fails():
    from ladclk.fit import read_run
    wave = ring_record()
    late = (wave["time"] > 9.5e-9) & (wave["time"] < 11e-9)
    wave["v(ckv)"][late] = 0.0
    with pytest.raises(FitError, match="missing or extra"):
        read_run(wave["time"], wave, 0.9)


def test_reference_band_runs_twice_more_with_each_line_pushed(tmp_path):
    from ladclk.fit import KINDS, PUSH, tuning_deck
    plan = [(band, f"$fit_{kind}") for band in (3, 4, 5) for kind in KINDS]
    text = tuning_deck(deck_setup(tmp_path), plan, chain=True, reference=4)
    assert text.count("\ntran ") == 11
    for line in PUSH:
        assert f"wrdata push_{line}.txt" in text
        assert f"ipush_{line} 0 xvco.{line} pulse( 0 0 0 " in text
        assert f"alter @ipush_{line}[pulse] = [ {PUSH[line]:.4g} 0 0 " in text
    # the pushed runs follow band 4's top point and come before band 5
    assert text.index("* tune_5\n") < text.index("* push_nf") < text.index("* tune_6\n")
    assert "v(xvco.pfr)" in text


# statics sweep

def test_statics_states_take_each_code_up_then_down_rising_and_falling_by_band():
    from ladclk.fit import statics_states
    states = statics_states([2, 3], {2: [7, 31], 3: [7, 20, 31]})
    assert states[:4] == [("up", 2, 7), ("dn", 2, 7), ("up", 2, 31), ("dn", 2, 31)]
    assert states[4:10] == [("up", 3, 31), ("dn", 3, 31), ("up", 3, 20), ("dn", 3, 20), ("up", 3, 7), ("dn", 3, 7)]
    assert states[-2:] == [("park", 3, 7), ("park", 3, 7)]
    assert len(states) == 2 * 5 + 2


def test_state_source_is_high_in_its_states_only():
    from ladclk.fit import state_source
    source = state_source("up", [0, 2], 1.8)[0]
    assert source.startswith("bup_in up_in 0 v = 1.8 * (")
    expression = source.split("v = ", 1)[1].replace("abs", "np.abs")
    for state, high in [(0, 1.8), (1, 0.0), (2, 1.8), (3, 0.0)]:
        assert eval(expression.replace("v(state)", str(state))) == pytest.approx(high)
    assert state_source("park", [], 1.8)[0].endswith("* (0)")


def test_statics_deck_reads_each_state_of_the_sweep(tmp_path):
    from ladclk.fit import statics_deck, statics_names
    codes = {4: [7, 31]}
    text = statics_deck(deck_setup(tmp_path), [4], 0.85, codes)
    assert "dc vstate 0 5 1" in text
    assert text.index("let x = ictl[0]") < text.index("fit up_b4_c7 = ") < text.index("let x = -ictl[1]")
    assert text.index("let x = -ictl[1]") < text.index("fit dn_b4_c7 = ") < text.index("let x = ictl[2]")
    assert "let x = level[5]" in text
    assert all(f"fit {name} = " in text for name in statics_names([4], codes))


def test_statics_sweep_anchors_the_nets_behind_the_long_lines(tmp_path):
    from ladclk.fit import statics_deck, sweep_anchors
    assert sweep_anchors(5, 1.8) == ".nodeset v(xvco.dl0)=1.8000 v(xvco.dl1)=0.0000 v(xvco.dl2)=1.8000 v(xvco.dle)=1.8000"
    line = sweep_anchors(2, 1.71, {"nf": 0.8006, "pf": 0.8356})
    assert line.endswith("v(xvco.dl0)=0.0000 v(xvco.dl1)=1.7100 v(xvco.dl2)=0.0000 v(xvco.dle)=1.7100 "
                         "v(xvco.nf)=0.8006 v(xvco.pf)=0.8356")

    # the anchors follow the band of the sweep's first state and stand before the control section
    text = statics_deck(deck_setup(tmp_path), [3, 4], 0.85, {3: [7, 31], 4: [7, 31]}, {"nf": 0.8, "pf": 0.84})
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [sweep_anchors(3, 1.8, {"nf": 0.8, "pf": 0.84})]
    assert text.index(".nodeset") < text.index(".control")


# bands between the tuned ones

def test_a_full_set_tunes_four_bands_with_the_reference_among_them():
    from ladclk.fit import tuned_bands
    assert tuned_bands(range(8)) == [0, 2, 4, 7]
    assert tuned_bands([3, 4, 5]) == [3, 4, 5]
    assert tuned_bands([5]) == [5]
    assert tuned_bands([1, 2, 3, 4, 5]) == [1, 2, 3, 5]


def test_bands_between_are_interpolated_on_the_log_of_frequency():
    from ladclk.fit import interpolate_bands

    # a cubic in the band code on log f comes back exactly, kept where measured
    def points(band):
        return 640e6 * np.exp(0.09 * (band - 3) + 0.002 * band ** 2 - 1e-4 * band ** 3) * np.array([0.7, 1.0, 1.22])

    measured = {band: points(band) for band in (0, 2, 4, 7)}
    spread = interpolate_bands(measured, range(8), log=True)
    for band in range(8):
        assert spread[band] == pytest.approx(points(band), rel=1e-9)
    assert spread[2] is not measured[2] and list(spread[2]) == list(measured[2])

    # a straight line in the values where log is not set
    vctrl = {band: np.array([0.45, 0.85, 1.25]) + 1e-3 * band for band in (0, 2, 4, 7)}
    assert interpolate_bands(vctrl, range(8))[5] == pytest.approx([0.455, 0.855, 1.255])


def test_interpolation_refuses_bad_input():
    from ladclk.fit import interpolate_bands
    good = {band: np.array([5e8, 6e8, 7e8]) * 1.1 ** band for band in (0, 2, 4, 7)}
    with pytest.raises(FitError, match="measured"):
        interpolate_bands(good, [0, 2, 4])
    with pytest.raises(FitError, match="three finite"):
        interpolate_bands({**good, 4: np.array([5e8, np.nan, 7e8])}, range(8), log=True)
    with pytest.raises(FitError, match="three finite"):
        interpolate_bands({**good, 4: np.array([5e8, 7e8])}, range(8), log=True)
    with pytest.raises(FitError, match="positive"):
        interpolate_bands({**good, 4: np.array([5e8, -1.0, 7e8])}, range(8), log=True)


def test_a_shape_point_alone_stops_a_period_after_its_read_cycles(tmp_path):
    from ladclk.fit import KICK_AFTER, kick_deck, kick_timing
    period = 1.25e-9
    ramp_at = kick_timing(period)
    alone = kick_deck(deck_setup(tmp_path), 4, 1.05, 1.05, ramp_at, period, after=period)
    assert f"tran {period / 55:.4g} {ramp_at + period:.6g} 0 " in alone
    assert f"pwl(0 1.05000 {ramp_at:.6g} 1.05000 " in alone
    whole = kick_deck(deck_setup(tmp_path), 4, 1.05, 1.15, ramp_at, period)
    assert f"tran {period / 55:.4g} {ramp_at + KICK_AFTER:.6g} 0 " in whole
