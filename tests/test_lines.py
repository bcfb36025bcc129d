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
