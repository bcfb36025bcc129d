import numpy as np
import pytest

from ladclk import lines
from ladclk.measure import MeasurementError


def record(kick=2e-3, offset=0.3e-3, period=1.5e-9, stop=40e-9):
    """A ring at 1/period with PF kicked up at the start and its diode a fixed offset below."""
    time = np.linspace(0, stop, 40001)
    ckv = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    ripple = 1e-3 * np.sin(2 * np.pi * time / period)
    return {
        "time": time,
        "v(ckv)": ckv,
        "v(xvco.nf)": np.full_like(time, 0.9) + ripple,
        "v(xvco.nfr)": np.full_like(time, 0.9) + 2 * ripple,
        "v(xvco.pf)": 0.75 + kick * (time > 1e-9) + ripple,
        "v(xvco.pfr)": 0.75 + kick - offset + 3 * ripple,
    }


def test_cycle_means_drop_whole_cycle_ripple():
    time = np.linspace(0, 10e-9, 10001)
    values = 0.5 + 0.2 * np.sin(2 * np.pi * time / 1e-9)
    assert lines.cycle_means(time, values, [1e-9, 4e-9, 7e-9]) == pytest.approx(0.5, abs=1e-6)


def test_start_takes_the_kick_off_the_diode_value():
    found = lines.from_record(record(kick=2e-3, offset=0.3e-3), 1.8, 4, 0.846)
    assert found.operating["pf"] == pytest.approx(0.75)
    assert found.running["pf"] == pytest.approx(0.752, abs=1e-6)
    assert found.diode["pf"] == pytest.approx(0.7517, abs=1e-6)
    assert found.start["pf"] == pytest.approx(0.75 - 0.3e-3, abs=1e-6)
    assert found.start["nf"] == pytest.approx(0.9, abs=1e-6)
    assert found.residual() == pytest.approx(0.3e-3, abs=1e-6)
    assert found.frequency == pytest.approx(1 / 1.5e-9, rel=1e-4)


def test_start_builds_on_a_given_start():
    found = lines.from_record(record(kick=0.0, offset=-0.1e-3), 1.8, 4, 0.846, start={"nf": 0.9, "pf": 0.7497})
    assert found.start["pf"] == pytest.approx(0.7498, abs=1e-6)


def test_ic_line_names_the_instance():
    found = lines.from_record(record(), 1.8, 4, 0.846)
    assert found.ic_line("xcore.xvco").startswith(".ic v(xcore.xvco.nf)=0.9")
    assert "v(xcore.xvco.pf)=0.749700" in found.ic_line("xcore.xvco")


def test_a_stopped_ring_fails():
    wave = record()
    wave["v(ckv)"] = np.zeros_like(wave["time"])
    with pytest.raises(lines.LinesError, match="rising edges"):
        lines.from_record(wave, 1.8, 4, 0.846)


def test_a_garbled_record_fails():
    wave = record()
    wave["v(xvco.pf)"] = wave["v(xvco.pf)"][:-5]
    with pytest.raises(MeasurementError):
        lines.from_record(wave, 1.8, 4, 0.846)


def test_band_out_of_range_fails(tmp_path):
    with pytest.raises(lines.LinesError, match="band"):
        lines.running_lines(tmp_path, [], 1.8, 8, 0.846)


def runs(gain_nf=3.0, gain_pf=-0.3, follow=-0.8, frequency=760e6):
    """A plain run and one run with each line pushed, from a linear ring with the given gains,
    in which PF's diode follows NF."""
    def run(nf, pf):
        lines_ = {"nf": 0.9 + nf, "pf": 0.75 + pf}
        diodes = {"nf": 0.9001, "pf": 0.7481 + follow * nf}
        return frequency * (1 + gain_nf * nf + gain_pf * pf), lines_, diodes
    return run(0, 0), [run(2e-3, 0.1e-3), run(0.05e-3, 2.5e-3)]


def test_sensitivity_of_a_linear_ring():
    plain, pushed = runs()
    found = lines.sensitivity_from(plain, pushed)
    assert found.gain["nf"] == pytest.approx(3.0, rel=1e-6)
    assert found.gain["pf"] == pytest.approx(-0.3, rel=1e-6)
    assert found.follow["pf"]["nf"] == pytest.approx(-0.8, rel=1e-6)
    assert found.follow["nf"]["pf"] == pytest.approx(0.0, abs=1e-9)


def test_sensitivity_does_not_depend_on_the_order_of_the_lines_moved():
    plain, pushed = runs(gain_nf=-0.3, gain_pf=3.0)
    found = lines.sensitivity_from(plain, pushed)
    assert found.gain["nf"] == pytest.approx(-0.3, rel=1e-6)
    assert found.gain["pf"] == pytest.approx(3.0, rel=1e-6)


def test_correction_moves_both_lines_to_their_diodes():
    found = lines.Sensitivity(gain={"nf": 3.0, "pf": -0.3}, follow={"nf": {"nf": 0.0, "pf": 0.0},
                                                                     "pf": {"nf": -1.0, "pf": 0.0}})
    # NF rises 1 mV, so PF's diode falls 1 mV and PF must fall 3 mV in all
    assert found.shift({"nf": 1e-3, "pf": -2e-3}) == pytest.approx({"nf": 1e-3, "pf": -3e-3})
    assert found.corrected(1e9, {"nf": 1e-3, "pf": -2e-3}) == pytest.approx(1e9 * (1 + 3e-3 + 0.9e-3))
    assert found.corrected(1e9, {"nf": 0.0, "pf": 0.0}) == 1e9


def test_a_push_too_small_fails():
    plain, pushed = runs()
    pushed[1][1]["pf"] = plain[1]["pf"] + 0.1e-3
    with pytest.raises(lines.LinesError, match="moved pf"):
        lines.sensitivity_from(plain, pushed)


def test_pushes_that_move_the_lines_together_fail():
    plain, pushed = runs()
    pushed[1][1]["nf"] = plain[1]["nf"] + 2e-3
    pushed[1][1]["pf"] = plain[1]["pf"] + 0.1e-3 + 0.3e-3
    pushed[0][1]["pf"] = plain[1]["pf"] + 0.4e-3
    with pytest.raises(lines.LinesError):
        lines.sensitivity_from(plain, pushed)


@pytest.mark.parametrize("count", [1, 3])
def test_sensitivity_needs_one_push_a_line(count):
    plain, pushed = runs()
    with pytest.raises(lines.LinesError, match="pushed runs"):
        lines.sensitivity_from(plain, (pushed * 2)[:count])


def test_garbled_deviation_fails():
    found = lines.Sensitivity(gain={"nf": 3.0, "pf": -0.3}, follow={"nf": {"nf": 0.0, "pf": 0.0},
                                                                     "pf": {"nf": 0.0, "pf": 0.0}})
    with pytest.raises(lines.LinesError):
        found.corrected(1e9, {"nf": 1e-3})
    with pytest.raises(lines.LinesError):
        found.corrected(1e9, {"nf": float("nan"), "pf": 0.0})


def test_window_means_of_a_record():
    wave = record(kick=0.0, offset=0.3e-3)
    edges = np.arange(10, 25) * 1.5e-9
    means, diodes = lines.window_means(wave["time"], wave, edges)
    assert means["pf"] == pytest.approx(0.75, abs=1e-6)
    assert diodes["pf"] == pytest.approx(0.7497, abs=1e-6)


def test_the_probe_takes_the_supply_it_is_given():
    plain = lines.probe_deck([], 1.8, 2, 0.846).splitlines()
    given = lines.probe_deck([], 1.8, 2, 0.846, supply=1e-3).splitlines()
    assert [line for line in plain if line.startswith("rsup")] == ["rsup vsup vdda 1"]
    assert [line for line in given if line.startswith("rsup")] == ["rsup vsup vdda 0.001"]
    assert len(given) == len(plain)


@pytest.mark.parametrize("circuit", [["vsup vsup 0 dc 1.8"],
                                     ["rsup vsup vdda 1", "rsup vsup vdda 1"]])
def test_a_fixture_without_exactly_one_supply_resistor_fails(circuit):
    with pytest.raises(lines.LinesError, match="supply resistors"):
        lines.supplied_through(circuit, 1e-3)


@pytest.mark.parametrize("supply", [0.0, -1.0])
def test_a_supply_resistance_that_is_not_positive_fails(supply):
    with pytest.raises(lines.LinesError, match="positive"):
        lines.supplied_through(["rsup vsup vdda 1"], supply)
