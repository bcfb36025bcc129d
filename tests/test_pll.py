import math

import numpy as np
import pytest

from ladclk.pll import Loop, LoopError, crossover_estimate


def plan_loop(kvco=330e6, icp=50e-6, n=16):
    return Loop(icp=icp, r=8e3, c1=66e-12, c2=4.1e-12, kvco=kvco, n=n)


def test_crossover_meets_the_hand_formula_far_from_zero_and_pole():
    # c2 small and a fast reference put the zero and pole far from the crossover
    loop = Loop(icp=50e-6, r=8e3, c1=1e-9, c2=1e-15, kvco=330e6, n=16, fref=1e12)
    assert loop.crossover() == pytest.approx(crossover_estimate(50e-6, 8e3, 1e-9, 1e-15, 330e6, 16), rel=0.01)


def test_phase_margin_is_that_of_zero_pole_and_delay():
    loop = plan_loop()
    fc = loop.crossover()
    expected = (math.degrees(math.atan(2 * math.pi * fc * loop.tau_zero))
                - math.degrees(math.atan(2 * math.pi * fc * loop.tau_pole))
                - 360 * fc / (2 * loop.fref))
    assert loop.phase_margin() == pytest.approx(expected, abs=0.01)


def test_plan_loop_figures():
    loop = plan_loop()
    assert loop.crossover() == pytest.approx(1.2e6, rel=0.05)
    assert loop.phase_margin() == pytest.approx(57, abs=1)
    assert loop.bandwidth() == pytest.approx(2.0e6, rel=0.1)


def test_bandwidth_is_the_last_minus_3_db_point():
    loop = plan_loop()
    bandwidth = loop.bandwidth()
    assert abs(loop.closed_loop(bandwidth)) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert abs(loop.closed_loop(1.2 * bandwidth)) < 1 / math.sqrt(2)
    assert abs(loop.closed_loop(0.8 * bandwidth)) > 1 / math.sqrt(2)


def test_gain_scales_crossover_in_both_orders():
    low, high = plan_loop(kvco=200e6), plan_loop(kvco=500e6)
    assert low.crossover() < high.crossover()
    assert high.crossover() / low.crossover() == pytest.approx(2.5, rel=0.25)


def test_step_error_of_a_second_order_loop():
    # with c2 and the delay negligible, e(t) = step exp(-zeta wn t) (cos wd t - zeta/sqrt(1 - zeta^2) sin wd t)
    loop = Loop(icp=20e-6, r=2e3, c1=100e-12, c2=1e-16, kvco=300e6, n=16, fref=1e13)
    k = loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2))
    wn = math.sqrt(k)
    zeta = k * loop.tau_zero / (2 * wn)
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 31)
    expected = 2.5e-9 * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * times))
    assert loop.phase_step_error(2.5e-9, times) == pytest.approx(expected, abs=2.5e-9 * 1e-3)


def test_step_error_starts_at_the_step_and_decays_with_its_sign():
    loop = plan_loop()
    errors = loop.phase_step_error(-2.5e-9, [0.0, 20e-6])
    assert errors[0] == pytest.approx(-2.5e-9, rel=1e-3)
    assert abs(errors[1]) < 1e-15


def test_residual_after_settling_falls_with_crossover():
    slow, fast = plan_loop(kvco=200e6), plan_loop(kvco=450e6)
    assert abs(fast.phase_step_error(2.5e-9, [1.5e-6])[0]) < abs(slow.phase_step_error(2.5e-9, [1.5e-6])[0])


def test_settle_time_is_the_last_exit_from_the_band():
    loop = plan_loop()
    settle = loop.settle_time(2.5e-9, 10e-12)
    assert settle == pytest.approx(1.9e-6, rel=0.1)
    after = np.linspace(settle, 20e-6, 500)
    assert np.max(np.abs(loop.phase_step_error(2.5e-9, after))) <= 10e-12
    assert abs(loop.phase_step_error(2.5e-9, [settle - 50e-9])[0]) > 10e-12


def test_settle_time_refuses_a_window_that_is_too_short():
    with pytest.raises(LoopError, match="still over"):
        plan_loop().settle_time(2.5e-9, 10e-12, stop=0.5e-6)


@pytest.mark.parametrize("field, value", [("icp", -50e-6), ("r", 0.0), ("kvco", float("nan")), ("n", float("inf"))])
def test_refuses_bad_values(field, value):
    values = dict(icp=50e-6, r=8e3, c1=66e-12, c2=4.1e-12, kvco=330e6, n=16)
    values[field] = value
    with pytest.raises(LoopError):
        Loop(**values)


def test_refuses_an_unstable_loop():
    # a crossover near the reference puts the sampling delay past -180 degrees
    loop = Loop(icp=50e-6, r=8e3, c1=66e-12, c2=4.1e-12, kvco=330e6, n=16, fref=2e6)
    with pytest.raises(LoopError):
        loop.phase_step_error(2.5e-9, [1e-6])
