import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladclk import noise
from ladclk.noise import NoiseError
from ladclk.pll import Loop

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 640e6


def plan_loop():
    return Loop(icp=50e-6, r=8e3, c1=66e-12, c2=4.1e-12, kvco=330e6, n=16)


# integrator

def test_flat_noise_integrates_to_its_width():
    f = np.logspace(4, math.log10(20e6), 50)
    level = 1e-12
    assert noise.integrate(f, np.full_like(f, level)) == pytest.approx(level * (20e6 - 1e4), rel=1e-9)
    expected = math.sqrt(2 * level * (20e6 - 1e4)) / (2 * math.pi * 640e6)
    assert noise.rms_jitter(f, np.full_like(f, level)) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_through_a_high_pass():
    # A/f^2 times f^2/(f^2 + fc^2) integrates to (A/fc)(atan(f2/fc) - atan(f1/fc))
    a, corner = 1e-3, 1.2e6
    f = noise.offsets()
    density = a / f ** 2 * f ** 2 / (f ** 2 + corner ** 2)
    exact = a / corner * (math.atan(20e6 / corner) - math.atan(1e4 / corner))
    assert noise.integrate(f, density) == pytest.approx(exact, rel=2e-3)


def test_one_over_f_is_exact_on_a_coarse_grid():
    f = np.array([1e4, 1e5, 1e6, 2e7])
    assert noise.integrate(f, 1.0 / f) == pytest.approx(math.log(2e7 / 1e4), rel=1e-12)


def test_unequal_sources_add_in_power_in_either_order():
    f = noise.offsets()
    low, high = 1e-3 / f ** 2, 1e-11 * np.ones_like(f)
    one = noise.rms_jitter(f, low + high)
    other = noise.rms_jitter(f, high + low)
    parts = math.hypot(noise.rms_jitter(f, low), noise.rms_jitter(f, high))
    assert one == other == pytest.approx(parts, rel=1e-9)
    assert noise.rms_jitter(f, high) > 2 * noise.rms_jitter(f, low)


@pytest.mark.parametrize("frequencies, density, message", [
    ([1e4], [1.0], "at least 2"),
    ([1e4, 1e5], [1.0], "matching"),
    ([1e5, 1e4], [1.0, 1.0], "rising"),
    ([0.0, 1e4], [1.0, 1.0], "positive and rising"),
    ([1e4, 1e5], [1.0, 0.0], "positive"),
    ([1e4, 1e5], [1.0, float("nan")], "not finite"),
])
def test_integrator_refuses_garbled_input(frequencies, density, message):
    with pytest.raises(NoiseError, match=message):
        noise.integrate(frequencies, density)


def test_interpolation_follows_a_power_law_and_refuses_to_extrapolate():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    assert noise.loglog(f, 1 / f ** 2, np.array([3e5]))[0] == pytest.approx(1 / 9e10, rel=1e-9)
    with pytest.raises(NoiseError, match="outside"):
        noise.loglog(f, 1 / f, np.array([1e3]))


# impulse sensitivity

def kicked_edges(kicks, shifts, cycles=80):
    """Rising edges of a clean clock whose phase steps by shift (s) at each kick, starting 0.2 ns in."""
    edges = 0.2e-9 + np.arange(cycles) * PERIOD
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


def test_sensitivity_of_a_delay_is_negative_and_scaled_by_charge():
    kicks = np.array([10.25, 20.5]) * PERIOD + 0.2e-9
    edges = kicked_edges(kicks, [2e-12, 2e-12])
    phases, gamma = noise.impulse_sensitivity(edges, kicks, 1e-15)
    # the second kick lands 2 ps earlier in the cycle of the delayed edges
    assert phases == pytest.approx([0.25, 0.5 - 2e-12 / PERIOD], abs=1e-6)
    expected = -2 * math.pi * 2e-12 / PERIOD / 1e-15
    assert gamma == pytest.approx([expected, expected], rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-12, -1e-12), (-1e-12, 3e-12)])
def test_sensitivity_keeps_unequal_kicks_apart_in_either_order(first, second):
    kicks = np.array([10.1, 20.7]) * PERIOD + 0.2e-9
    edges = kicked_edges(kicks, [first, second])
    phases, gamma = noise.impulse_sensitivity(edges, kicks, 2e-15)
    assert phases == pytest.approx([0.1, 0.7 - first / PERIOD], abs=1e-6)
    scale = -2 * math.pi / PERIOD / 2e-15
    assert gamma == pytest.approx([first * scale, second * scale], rel=1e-6)


def test_sensitivity_needs_settled_edges_after_a_kick():
    kicks = np.array([10.5, 11.5]) * PERIOD + 0.2e-9
    with pytest.raises(NoiseError, match="settled edges"):
        noise.impulse_sensitivity(kicked_edges(kicks, [1e-12, 1e-12]), kicks, 1e-15)


def test_sensitivity_needs_edges_before_a_kick():
    kicks = np.array([1.5]) * PERIOD + 0.2e-9
    with pytest.raises(NoiseError, match="before the kick"):
        noise.impulse_sensitivity(kicked_edges(kicks, [1e-12]), kicks, 1e-15)


def test_periodic_interpolation_wraps_around_the_cycle():
    values = noise.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([1.5, 1.75, 2.0])


# conversions to phase

def test_white_ring_noise_with_a_flat_sensitivity():
    f = np.array([1e5, 1e6])
    gamma = np.full((5, 4), 3e13)
    white = np.full((5, 4, 2), 1e-23)
    expected = 5 * 9e26 * 1e-23 / (2 * math.pi * f) ** 2
    assert noise.ring_phase_noise(f, gamma, white, {}) == pytest.approx(expected, rel=1e-12)


def test_ring_flicker_takes_the_mean_of_the_sensitivity():
    f = np.array([1e5, 1e6])
    zero = np.zeros((1, 4, 2))
    flicker = np.full((1, 4, 2), 4e-22)
    alternating = np.array([[2e13, -2e13, 2e13, -2e13]])
    assert noise.ring_phase_noise(f, alternating, zero, {"m1": flicker}) == pytest.approx([0, 0], abs=1e-30)
    offset = np.array([[3e13, -1e13, 3e13, -1e13]])
    expected = (1e13) ** 2 * 4e-22 / (2 * math.pi * f) ** 2
    assert noise.ring_phase_noise(f, offset, zero, {"m1": flicker}) == pytest.approx(expected, rel=1e-12)


def test_ring_flicker_of_two_devices_adds_in_power():
    f = np.array([1e6])
    gamma = np.array([[1e13, 1e13]])
    one = np.full((1, 2, 1), 1e-22)
    single = noise.ring_phase_noise(f, gamma, np.zeros((1, 2, 1)), {"a": one})
    double = noise.ring_phase_noise(f, gamma, np.zeros((1, 2, 1)), {"a": one, "b": one})
    assert double == pytest.approx(2 * single)


def test_ring_noise_refuses_mismatched_shapes():
    with pytest.raises(NoiseError, match="shape"):
        noise.ring_phase_noise(np.array([1e6]), np.ones((5, 4)), np.ones((5, 3, 1)), {})


def test_frequency_noise_to_phase():
    assert noise.frequency_to_phase([1e6], [100.0 ** 2])[0] == pytest.approx(1e-8)


def test_pump_duty_scales_white_and_flicker_apart():
    icp = 50e-6
    unit = (2 * math.pi / icp) ** 2
    assert noise.pump_to_phase(1e-22, 0.0, 0.01, icp) == pytest.approx(0.01 * 1e-22 * unit)
    assert noise.pump_to_phase(0.0, 1e-22, 0.01, icp) == pytest.approx(1e-4 * 1e-22 * unit)
    with pytest.raises(NoiseError, match="duty"):
        noise.pump_to_phase(1e-22, 0.0, 1.5, icp)
    with pytest.raises(NoiseError, match="pump current"):
        noise.pump_to_phase(1e-22, 0.0, 0.01, -icp)


def test_filter_resistor_below_its_pole():
    r, c1, c2, kvco = 8e3, 66e-12, 4.1e-12, 330e6
    expected = 4 * 1.380649e-23 * 300.15 * r * (c1 / (c1 + c2)) ** 2 * (kvco / 1e3) ** 2
    cold = noise.filter_to_phase([1e3], r, c1, c2, 27.0, kvco)[0]
    assert cold == pytest.approx(expected, rel=1e-6)
    hot = noise.filter_to_phase([1e3], r, c1, c2, 125.0, kvco)[0]
    assert hot / cold == pytest.approx(398.15 / 300.15, rel=1e-9)


def test_loop_weights_inside_and_outside_the_bandwidth():
    loop = plan_loop()
    low, high = np.array([1e3]), np.array([30e6])
    assert noise.through_reference(loop, low, np.array([1.0]))[0] == pytest.approx(16 ** 2 / 2, rel=1e-3)
    assert noise.through_error(loop, high, np.array([1.0]))[0] == pytest.approx(0.5, rel=0.02)
    assert noise.through_error(loop, low, np.array([1.0]))[0] < 1e-4
    assert noise.through_reference(loop, high, np.array([1.0]))[0] < 1e-1


def test_a_budget_that_stands_in_returns_its_own_jitter():
    loop = plan_loop()
    f = noise.offsets()
    level = noise.white_reference_for(loop, 2e-12, f)
    assert noise.rms_jitter(f, noise.through_reference(loop, f, np.full_like(f, level))) == pytest.approx(2e-12, rel=1e-9)


# ngspice noise plots

def test_raw_plot_by_device():
    plot = noise.load_raw(CASES / "noise_by_device.txt")
    assert plot["frequency"].tolist() == [1e4, 1e6]
    devices, skipped = noise.device_noise(plot)
    assert sorted(devices) == ["xvco.xnr", "xvco.xrf"]
    assert skipped == []
    total, flicker = devices["xvco.xnr"]
    assert total == pytest.approx([4e-16, 1e-18])
    assert flicker == pytest.approx([3e-16, 3e-20])
    total, flicker = devices["xvco.xrf"]
    assert total == pytest.approx([1e-18, 1e-18])
    assert flicker == pytest.approx([0, 0], abs=1e-30)


def raw_text(names, rows):
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "Variables"),
    (raw_text(["frequency", "onoise_spectrum"], [[1e4, 1e-9]]).replace("No. Points: 1", "No. Points: 2"), "values"),
    (raw_text(["frequency", "onoise_spectrum"], [[1e4, "1e-9x"]]), "not a number"),
    (raw_text(["frequency", "onoise_spectrum"], [[1e4, 1e-9]]).replace("Flags: real", "Flags: complex"), "complex"),
    (raw_text(["frequency", "onoise_spectrum"], [[1e4, 1e-9]]).replace("No. Variables: 2", "No. Variables: two"), "count"),
])
def test_raw_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        noise.load_raw(path)


def raw_binary(names, rows):
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_raw_binary_plot_reads_as_its_ascii_twin(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8"]
    rows = [[1e4, 2e-8, 2e-8], [1e6, 1.5e-9, float("nan")]]
    (tmp_path / "plot.raw").write_bytes(raw_binary(names, rows))
    (tmp_path / "plot.txt").write_text(raw_text(names, rows))
    binary, ascii = noise.load_raw(tmp_path / "plot.raw"), noise.load_raw(tmp_path / "plot.txt")
    assert list(binary) == ["frequency", "onoise_spectrum", "onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8"]
    for name in names:
        np.testing.assert_array_equal(binary[name], ascii[name])


def test_raw_binary_refuses_a_short_plot(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_binary(["frequency", "onoise_spectrum"], [[1e4, 1e-9], [1e6, 1e-9]])[:-8])
    with pytest.raises(NoiseError, match="bytes of values"):
        noise.load_raw(path)


def test_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        noise.load_raw(tmp_path / "absent.raw")


def test_device_noise_leaves_out_a_component_that_is_not_finite():
    plot = noise.load_raw(CASES / "noise_by_device.txt")
    plot["onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8.id"][:] = np.nan
    devices, skipped = noise.device_noise(plot)
    assert skipped == ["onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8.id"]
    assert devices["xvco.xnr"][0] == pytest.approx([4e-16, 1e-18])


@pytest.mark.parametrize("name", ["onoise_spectrum", "onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8",
                                  "onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8.1overf"])
def test_device_noise_refuses_a_total_or_flicker_that_is_not_finite(name):
    plot = noise.load_raw(CASES / "noise_by_device.txt")
    plot[name][1] = np.nan
    with pytest.raises(NoiseError, match="not finite"):
        noise.device_noise(plot)


def test_device_noise_refuses_a_plot_without_devices():
    with pytest.raises(NoiseError, match="by device"):
        noise.device_noise({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-9])})


def test_device_noise_refuses_parts_that_miss_the_total():
    plot = {"frequency": np.array([1e4]), "onoise_spectrum": np.array([2e-9]),
            "onoise.m.xvco.xnr.msky130_fd_pr__nfet_01v8": np.array([1e-9])}
    with pytest.raises(NoiseError, match="do not add up"):
        noise.device_noise(plot)


# band choice

class FakeFit:
    def __init__(self, band, frequencies):
        self.band, self.frequencies, self.vref = band, frequencies, 0.85

    def holds(self, band, frequency):
        return self.frequencies[band][0] <= frequency <= self.frequencies[band][1]

    def frequency(self, band, vctrl):
        return sum(self.frequencies[band]) / 2


@pytest.mark.parametrize("holding, tried", [(3, [4, 3]), (5, [4, 5, 6])])
def test_band_search_walks_toward_the_target_in_either_direction(holding, tried):
    ranges = {band: (500e6 * 1.1 ** (band - holding), 700e6 * 1.1 ** (band - holding)) for band in range(8)}
    # make only the holding band cover 640 MHz
    for band in range(8):
        if band != holding and ranges[band][0] <= 640e6 <= ranges[band][1]:
            ranges[band] = (ranges[band][0], 639e6) if band < holding else (641e6, ranges[band][1])
    asked = []

    def characterize(setup, bands):
        asked.extend(bands)
        return FakeFit(bands[0], ranges)

    fit, band = noise.choose_band(None, characterize)
    assert band == holding
    assert asked == tried


@pytest.mark.parametrize("start", [4, 3])
def test_band_search_takes_the_band_nearest_at_park(monkeypatch, start):
    # bands 3 and 4 both hold 640 MHz, and band 3 parks nearer it
    ranges = {band: (400e6 * 1.1 ** band, 600e6 * 1.1 ** band) for band in range(8)}
    monkeypatch.setattr(noise, "BAND_START", start)
    asked = []

    def characterize(setup, bands):
        asked.extend(bands)
        return FakeFit(bands[0], ranges)

    fit, band = noise.choose_band(None, characterize)
    assert band == 3 and fit.band == 3
    assert asked == ([4, 3] if start == 4 else [3])


def test_band_search_fails_when_no_band_holds():
    ranges = {band: (100e6, 200e6) for band in range(8)}

    class Setup:
        corner = "tt"

    with pytest.raises(NoiseError, match="no band holds"):
        noise.choose_band(Setup, lambda setup, bands: FakeFit(bands[0], ranges))


def test_bench_refuses_an_unknown_corner():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "python")
    result = subprocess.run([sys.executable, "-m", "ladclk.noise", "--corner", "nokit"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


# extracted fingers under their schematic names

class Drawn:
    extracted = True

    def __init__(self, path):
        self.blocks = [path]


def test_fingers_of_an_extraction_add_under_their_instance(tmp_path, monkeypatch):
    schematic = tmp_path / "spice/ladclk_vco.spice"
    schematic.parent.mkdir()
    schematic.write_text(".subckt ladclk_vco VDD VSS\nXNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=6 nf=2\n"
                         "XPD PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=2\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt ladclk_vco VDD VSS\nX0 ns ns VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=6\n"
                     "X1 VSS ns ns VSS sky130_fd_pr__nfet_01v8 w=25 l=6\n"
                     "X2 ps ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2\nC0 ns VSS 1f\n.ends\n")
    monkeypatch.setattr(noise, "ROOT", tmp_path)
    devices = {"xvco.x0": (np.array([1.0]), np.array([0.5])), "xvco.x1": (np.array([2.0]), np.array([0.25])),
               "xvco.x2": (np.array([4.0]), np.array([0.0])), "xcp.xm1": (np.array([8.0]), np.array([0.0]))}
    summed = noise.by_instance(Drawn(drawn), devices)
    assert sorted(summed) == ["xcp.xm1", "xvco.xns", "xvco.xpd"]
    assert summed["xvco.xns"][0] == pytest.approx([3.0]) and summed["xvco.xns"][1] == pytest.approx([0.75])
    assert summed["xvco.xpd"][0] == pytest.approx([4.0])


def test_a_finger_with_no_counterpart_fails(tmp_path, monkeypatch):
    schematic = tmp_path / "spice/ladclk_vco.spice"
    schematic.parent.mkdir()
    schematic.write_text(".subckt ladclk_vco VDD VSS\nXNS NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=6\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt ladclk_vco VDD VSS\nX0 ns ns VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=8\n.ends\n")
    monkeypatch.setattr(noise, "ROOT", tmp_path)
    with pytest.raises(noise.NoiseError, match="X0 has no counterpart"):
        noise.by_instance(Drawn(drawn), {"xvco.x0": (np.array([1.0]), np.array([0.0]))})


# VCTRL set on the ring

def test_first_step_follows_the_fitted_slope():
    # 20 MHz low at 500 MHz/V wants 40 mV more
    assert noise.next_vctrl([(0.80, 620e6)], 500e6) == pytest.approx(0.84)
    assert noise.next_vctrl([(0.80, 660e6)], 500e6) == pytest.approx(0.76)


@pytest.mark.parametrize("tries", [[(0.80, 620e6), (0.84, 636e6)], [(0.84, 636e6), (0.80, 620e6)]])
def test_later_steps_take_the_secant_of_the_last_two(tries):
    # 16 MHz over 40 mV is 400 MHz/V, whichever run came last
    last_v, last_f = tries[-1]
    assert noise.next_vctrl(tries, 500e6) == pytest.approx(last_v + (640e6 - last_f) / 400e6)


def test_a_secant_that_falls_takes_the_fitted_slope():
    assert noise.next_vctrl([(0.80, 620e6), (0.84, 610e6)], 500e6) == pytest.approx(0.84 + 30e6 / 500e6)


class RingAt:
    """A ring at 600 MHz + 400 MHz/V above 0.8 V whose first run reads `first` times its frequency."""

    def __init__(self, first):
        self.first, self.runs = first, []

    def frequency(self, vctrl):
        return 600e6 + 400e6 * (vctrl - 0.8)

    def probe(self, folder, preamble, vdd, band, vctrl, period, previous, name):
        self.runs.append(vctrl)
        scale = self.first if previous is None else 1.0
        return type("Found", (), {"frequency": scale * self.frequency(vctrl), "diode": {"nf": 0.0, "pf": 0.0},
                                  "running": {"nf": 0.0, "pf": 0.0}, "cpu_s": 1.0 + len(self.runs)})()


def set_on(ring, monkeypatch, tmp_path, start=0.85, slope=500e6):
    class Fit:
        sensitivity = type("Same", (), {"corrected": staticmethod(lambda frequency, deviation: frequency)})()

        @staticmethod
        def frequency(band, vctrl):
            return 610e6 + 500e6 * (vctrl - 0.8)

    setup = type("Setup", (), {"folder": tmp_path, "vdd": 1.8})()
    monkeypatch.setattr(noise, "preamble", lambda *args, **kwargs: [])
    monkeypatch.setattr(noise.filtered, "probe", ring.probe)
    return noise.set_vctrl(setup, Fit(), 4, start, slope)


def test_vctrl_is_set_on_the_ring_from_its_consistent_runs(monkeypatch, tmp_path):
    # the first run reads 1% high; a secant through it would miss, so it sets the first step alone
    ring = RingAt(1.01)
    vctrl, found, miss, tries, cpu = set_on(ring, monkeypatch, tmp_path)
    assert ring.frequency(vctrl) == pytest.approx(640e6, rel=1e-3)
    assert tries[0] == (0.85, pytest.approx(1.01 * 620e6))
    assert tries[2][0] == pytest.approx(tries[1][0] + (640e6 - tries[1][1]) / 500e6)
    assert miss == pytest.approx((610e6 + 500e6 * (vctrl - 0.8)) / ring.frequency(vctrl) - 1)
    assert len(tries) <= noise.SET_TRIES and cpu == found.cpu_s


def test_a_ring_that_cannot_be_set_fails(monkeypatch, tmp_path):
    ring = RingAt(1.0)
    ring.frequency = lambda vctrl: 600e6
    with pytest.raises(NoiseError, match="not within 0.1% of 640 MHz"):
        set_on(ring, monkeypatch, tmp_path)


@pytest.mark.parametrize("tries, slope", [([], 500e6), ([(0.8, float("nan"))], 500e6), ([(0.8, 620e6)], 0.0),
                                          ([(0.8, -1.0)], 500e6), ([(0.8,)], 500e6)])
def test_garbled_runs_fail(tries, slope):
    with pytest.raises(NoiseError):
        noise.next_vctrl(tries, slope)


@pytest.mark.parametrize("frequency, band", [(759e6, 2), (640e6, 4), (540e6, 6), (2e9, 0), (100e6, 7)])
def test_start_band_moves_by_the_band_step(frequency, band):
    assert noise.band_towards(4, frequency) == band


def test_start_band_refuses_a_frequency_that_is_not_positive():
    with pytest.raises(NoiseError):
        noise.band_towards(4, float("nan"))
