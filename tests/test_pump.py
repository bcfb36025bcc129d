import numpy as np
import pytest

from ladclk.measure import MeasurementError
from ladclk.pump import ICP_RANGE_UA, LANES, icp_range, main, pulse, pulse_figures

NS = 1e-9
UA = 1e-6
TIME = np.arange(0, 51 * NS + 1e-15, 0.01 * NS)


def gate(pulses):
    level = np.zeros_like(TIME)
    for start, stop in pulses:
        level[(TIME >= start) & (TIME < stop)] = 1.8
    return level


# a coincident pulse of 0.2 ns at 2 ns and a long pulse of 5 ns at 27 ns, both ending with the reset
GATE = gate([(2 * NS, 2.2 * NS), (27 * NS, 32.2 * NS)])


def current(static, shape=lambda t: 1.0):
    on = GATE > 0.9
    return np.where(on, static * np.vectorize(shape)(TIME - 27 * NS), 0.0)


# pulse

def test_flat_pulse_reads_zero():
    deviation, charge = pulse(TIME, current(50 * UA), GATE, 50 * UA)
    assert deviation == pytest.approx(0, abs=1e-9)
    assert charge == pytest.approx(0, abs=0.3)


def test_rising_pulse_reads_its_ramp():
    # 10% over 5 ns, read up to 0.2 ns before the lagging edge
    deviation, charge = pulse(TIME, current(50 * UA, lambda t: 1 + 0.1 * max(t, 0) / (5 * NS)), GATE, 50 * UA)
    assert deviation == pytest.approx(9.6, abs=0.05)
    assert charge == pytest.approx(100 * 0.1 * 5.2 ** 2 / 2 / 5 / 5, abs=0.3)


def test_half_current_reads_minus_half():
    deviation, charge = pulse(TIME, current(25 * UA), GATE, 50 * UA)
    assert deviation == pytest.approx(-50, abs=1e-6)
    assert charge == pytest.approx(-50, abs=0.3)


def test_sink_keeps_its_sign():
    deviation, _ = pulse(TIME, current(-50 * UA, lambda t: 1.04), GATE, -50 * UA)
    assert deviation == pytest.approx(4, abs=1e-6)


def test_wrong_sign_is_caught():
    deviation, charge = pulse(TIME, current(50 * UA), GATE, -50 * UA)
    assert deviation == pytest.approx(-200, abs=1e-6)
    assert charge < -150


def test_largest_deviation_wins_in_either_order():
    for pair, largest in (((0.97, 1.04), 4), ((1.03, 0.96), -4)):
        for first, second in (pair, pair[::-1]):
            shape = lambda t: first if t < 2.5 * NS else second
            deviation, _ = pulse(TIME, current(50 * UA, shape), GATE, 50 * UA)
            assert deviation == pytest.approx(largest, abs=1e-6)


def test_switch_edges_are_left_out():
    spikes = current(50 * UA)
    spikes[(TIME > 27 * NS) & (TIME < 27.3 * NS)] = 200 * UA
    spikes[(TIME > 31.9 * NS) & (TIME < 32.2 * NS)] = -100 * UA
    deviation, _ = pulse(TIME, spikes, GATE, 50 * UA)
    assert deviation == pytest.approx(0, abs=1e-9)


def test_short_lead_fails():
    short = gate([(2 * NS, 2.2 * NS), (27 * NS, 30 * NS)])
    with pytest.raises(MeasurementError, match="no pulse of at least 5.00 ns"):
        pulse(TIME, current(50 * UA), short, 50 * UA)


def test_lead_without_coincident_pulse_fails():
    alone = gate([(27 * NS, 32.2 * NS)])
    with pytest.raises(MeasurementError, match="coincident pulse"):
        pulse(TIME, current(50 * UA), alone, 50 * UA)


def test_unfinished_pulse_fails():
    open_end = gate([(2 * NS, 2.2 * NS), (27 * NS, 60 * NS)])
    with pytest.raises(MeasurementError, match="whole long one"):
        pulse(TIME, current(50 * UA), open_end, 50 * UA)


def test_short_record_fails():
    keep = TIME < 45 * NS
    with pytest.raises(MeasurementError, match="misses the event"):
        pulse(TIME[keep], current(50 * UA)[keep], GATE[keep], 50 * UA)


def test_zero_static_current_fails():
    with pytest.raises(MeasurementError, match="not a pump current"):
        pulse(TIME, current(50 * UA), GATE, 0.0)


# figures from a run

def write_run(path, drop=None):
    up, dn = GATE, GATE
    columns = {"time": TIME}
    for direction, point in LANES:
        sign = 1 if direction == "up" else -1
        static = sign * {"low": 40, "mid": 50, "high": 45}[point] * UA
        scale = 1.02 if (direction, point) == ("dn", "high") else 1.0
        columns[f"switch_{direction}_{point}"] = current(static * scale)
        columns[f"static_{direction}_{point}"] = np.full_like(TIME, static)
    columns["v(xul.up)"] = up
    columns["v(xdl.dn)"] = dn
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path / "pulse.txt")
    figures = pulse_figures(tmp_path / "pulse.txt")
    assert figures["static_up_low_ua"] == pytest.approx(40)
    assert figures["static_dn_mid_ua"] == pytest.approx(50)
    assert figures["pulse_dn_high_pct"] == pytest.approx(2, abs=1e-6)
    assert figures["pulse_up_mid_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["pulse_worst_pct"] == pytest.approx(2, abs=1e-6)
    assert figures["charge_worst_pct"] == pytest.approx(2, abs=0.3)


def test_run_without_a_lane_fails(tmp_path, capsys):
    write_run(tmp_path / "pulse.txt", drop="switch_up_high")
    assert main(["pulse", str(tmp_path / "pulse.txt")]) == 1
    assert "no vector switch_up_high" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert main(["pulse", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


# current range

def test_range_of_each_corner(capsys):
    assert icp_range("ss") == ICP_RANGE_UA["ss"]
    assert main(["range", "ff"]) == 0
    low, high = ICP_RANGE_UA["ff"]
    assert capsys.readouterr().out.split() == [f"{low:g}", f"{high:g}"]
    assert set(ICP_RANGE_UA) == {"tt", "ss", "ff"}


def test_range_of_unknown_corner_fails(capsys):
    assert main(["range", "fs"]) == 1
    assert "no pump current range for corner 'fs'" in capsys.readouterr().err
