from pathlib import Path

import numpy as np
import pytest

from ladclk import behavioural
from ladclk.fit import BlockFit, FitError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
STEP = 2.5 * NS


def typical_fit(scale=1.0, bands=range(8), **changes):
    """Blocks at tt as the README gives them: band 4 at 507, 671 and 801 MHz over VREF +- 0.4 V,
    a band step of 1.10, I_B of 47 uA at band 4, the 8 kOhm, 66 pF and 4.1 pF filter."""
    vdd = 1.8
    vref = 0.47 * vdd
    points = np.array([vref - 0.4, vref, vref + 0.4])
    curves, current, pump = {}, {}, {}
    for band in bands:
        ratio = 1.10 ** (band - 4)
        curves[band] = (points, scale * ratio * np.array([507e6, 671e6, 801e6]))
        current[band] = 47e-6 * ratio
        pump[band] = {code: (code + 1) / 16 * current[band] for code in (3, 15, 31)}
    return BlockFit(corner="tt", vdd=vdd, temp=27.0, vref=vref, vpark=vref, r=8e3, c1=66e-12, c2=4.1e-12,
                    pfd_reset_s=215 * PS, pfd_delay_s=150 * PS, bands=curves, band_current=current,
                    pump_up=pump, pump_down={band: dict(codes) for band, codes in pump.items()},
                    park_ohm=730.0, **changes)


# phase step with fixed codes

@pytest.fixture(scope="module")
def step_response(tmp_path_factory):
    fit = typical_fit(bands=[4])
    vctrl = fit.vctrl_for(4, 640e6)
    folder = tmp_path_factory.mktemp("step")
    edges, errors = behavioural.phase_step(fit, 16, 4, 16, vctrl, STEP, 3e-6, folder)
    return fit, edges, errors


def test_phase_step_starts_at_the_step(step_response):
    _, edges, errors = step_response
    assert errors[0] == pytest.approx(STEP, abs=30 * PS)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 25 * NS), abs=1 * PS)


def test_phase_step_follows_the_linear_loop(step_response):
    fit, edges, errors = step_response
    linear = fit.loop(16, 4, 16).phase_step_error(STEP, edges - edges[0])

    # the sampled loop corrects at each edge and leads the linear model's T/2 delay in
    # the first cycles, by up to 16% of the step. From the tenth edge they agree closely.
    assert np.max(np.abs(errors - linear)) < 0.20 * STEP
    assert np.max(np.abs(errors - linear)[10:]) < 0.05 * STEP


def test_phase_step_tells_a_doubled_pump(step_response):
    fit, edges, errors = step_response
    doubled = fit.loop(16, 4, 16)
    doubled = type(doubled)(2 * doubled.icp, doubled.r, doubled.c1, doubled.c2, doubled.kvco, doubled.n)
    linear = doubled.phase_step_error(STEP, edges - edges[0])
    assert np.max(np.abs(errors - linear)[10:]) > 0.10 * STEP


def test_phase_step_mirrors_a_negative_step(step_response, tmp_path):
    fit, _, errors = step_response
    vctrl = fit.vctrl_for(4, 640e6)
    _, negative = behavioural.phase_step(fit, 16, 4, 16, vctrl, -STEP, 3e-6, tmp_path)
    count = min(negative.size, errors.size)
    assert negative[0] == pytest.approx(-STEP, abs=30 * PS)
    assert np.max(np.abs(negative[:count] + errors[:count])) < 0.03 * STEP


def test_phase_step_short_first_count(step_response, tmp_path):
    # a first divider cycle of 12 at N = 16 brings the second CKFB edge four CKV periods early
    fit, _, errors = step_response
    vctrl = fit.vctrl_for(4, 640e6)
    _, short = behavioural.phase_step(fit, 16, 4, 16, vctrl, STEP, 1e-6, tmp_path, first_count=12)
    assert short[0] == pytest.approx(errors[0], abs=1 * PS)
    assert short[1] - errors[1] == pytest.approx(-4 / 640e6, rel=0.03)


def test_phase_step_tells_a_lagging_ring(step_response, tmp_path):
    # the ring of the fit at ff slows while VCTRL rises, then follows it in about 20 ns
    fit, _, errors = step_response
    lagging = typical_fit(bands=[4], kick_fast=1.4, kick_fast_tau=3.5 * NS, kick_slow=0.25, kick_slow_tau=21 * NS)
    vctrl = fit.vctrl_for(4, 640e6)
    _, slowed = behavioural.phase_step(lagging, 16, 4, 16, vctrl, STEP, 1e-6, tmp_path)
    count = min(slowed.size, errors.size)
    assert slowed[0] == pytest.approx(errors[0], abs=0.02 * STEP)
    assert slowed[2] - errors[2] > 0.04 * STEP
    assert np.max(np.abs(slowed[:count] - errors[:count])) > 0.04 * STEP


def test_phase_step_locks_on_the_shaped_curve(tmp_path):
    # at 720 MHz the shape term moves the lock point by about 20 mV
    fit = typical_fit(bands=[4], shape=-0.5)
    plain = typical_fit(bands=[4])
    vctrl = fit.vctrl_for(4, 720e6)
    assert abs(vctrl - plain.vctrl_for(4, 720e6)) > 0.015
    behavioural.phase_step(fit, 18, 4, 16, vctrl, STEP, 4e-6, tmp_path)
    wave = np.loadtxt(tmp_path / "phase_step.txt", skiprows=1)
    assert np.mean(wave[wave[:, 0] > 3.5e-6, 3]) == pytest.approx(vctrl, abs=2e-3)


@pytest.mark.parametrize("ndiv, step, stop, message", [
    (11, STEP, 3e-6, "N must be"),
    (19, STEP, 3e-6, "N must be"),
    (16, 0.0, 3e-6, "non-zero"),
    (16, 7 * NS, 3e-6, "quarter period"),
    (16, STEP, 50 * NS, "four reference cycles"),
])
def test_phase_step_refuses(tmp_path, ndiv, step, stop, message):
    fit = typical_fit(bands=[4])
    with pytest.raises(behavioural.BehaviouralError, match=message):
        behavioural.phase_step(fit, ndiv, 4, 16, 0.8, step, stop, tmp_path)


def test_phase_step_refuses_a_first_count_out_of_range(tmp_path):
    fit = typical_fit(bands=[4])
    with pytest.raises(behavioural.BehaviouralError, match="first divider count of 40"):
        behavioural.phase_step(fit, 16, 4, 16, 0.8, STEP, 3e-6, tmp_path, first_count=40)


def test_phase_step_needs_the_band(tmp_path):
    fit = typical_fit(bands=[4])
    with pytest.raises(FitError, match="band 3"):
        behavioural.phase_step(fit, 16, 3, 16, 0.8, STEP, 3e-6, tmp_path)


# lock with the logic

@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    (folder / "trim").mkdir()
    (folder / "trim" / "ladclk_trim.svh").write_text((CASES / "ladclk_trim_icp16.svh").read_text())
    return behavioural.build_logic(folder, include=folder / "trim")


def test_lock_after_search(logic, tmp_path):
    # bias 20 cycles and four search steps of 40 cycles come before any lock
    seconds = behavioural.lock_time(typical_fit(), 16, tmp_path, library=logic)
    assert 4.5e-6 < seconds < 10e-6


def test_lock_never_reached_fails(logic, tmp_path, monkeypatch):
    monkeypatch.setattr(behavioural, "LOCK_LIMIT", 12e-6)
    with pytest.raises(behavioural.BehaviouralError, match="LOCK did not rise within 12 us"):
        behavioural.lock_time(typical_fit(scale=0.5), 16, tmp_path, library=logic)


def test_lock_needs_every_band(tmp_path):
    with pytest.raises(behavioural.BehaviouralError, match=r"bands \[0, 7\] are not"):
        behavioural.lock_time(typical_fit(bands=range(1, 7)), 16, tmp_path)


def test_logic_needs_the_trim_table(tmp_path):
    with pytest.raises(behavioural.BehaviouralError, match="ladclk_trim.svh"):
        behavioural.build_logic(tmp_path, include=tmp_path)
