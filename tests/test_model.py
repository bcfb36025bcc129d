import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladclk.fit import BlockFit
from ladclk.model import ModelError, lock_points, loop_figures, worst

ROOT = Path(__file__).resolve().parents[1]
POINTS = np.array([0.446, 0.846, 1.246])


def band_fit(bands):
    """bands: {code: (bottom, middle, top)} in MHz, every band with 47 uA and an ideal pump."""
    curves = {band: (POINTS, np.array(values) * 1e6) for band, values in bands.items()}
    pump = {band: {code: (code + 1) / 16 * 47e-6 for code in (7, 31)} for band in bands}
    return BlockFit(corner="tt", vdd=1.8, temp=27.0, vref=0.846, vpark=0.846, r=8e3, c1=66e-12, c2=4.1e-12,
                    pfd_reset_s=215e-12, pfd_delay_s=140e-12, bands=curves,
                    band_current={band: 47e-6 for band in bands}, pump_up=pump, pump_down=pump, park_ohm=730.0)


def rows(*values):
    return [{"ndiv": ndiv, "band": band, "bandwidth": bandwidth, "margin": margin, "crossover": bandwidth / 1.7}
            for ndiv, band, bandwidth, margin in values]


def test_worst_picks_smallest_and_largest():
    table = rows((12, 0, 1.5e6, 58.0), (16, 4, 2.9e6, 52.0), (18, 7, 2.1e6, 61.0))
    assert worst(table, "bandwidth")["ndiv"] == 12
    assert worst(table, "bandwidth", largest=True)["ndiv"] == 16
    assert worst(table, "margin")["band"] == 4


def test_worst_does_not_depend_on_order():
    table = rows((12, 0, 1.5e6, 58.0), (16, 4, 2.9e6, 52.0), (18, 7, 2.1e6, 61.0))
    assert worst(table[::-1], "bandwidth")["ndiv"] == 12
    assert worst(table[::-1], "bandwidth", largest=True)["ndiv"] == 16
    assert worst(table[::-1], "margin")["band"] == 4


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        worst([], "margin")


def test_figures_name_the_worst_point():
    figures = loop_figures(rows((13, 1, 1.2e6, 55.0), (17, 6, 3.6e6, 51.0)))
    assert figures["bw_min_mhz"] == pytest.approx(1.2)
    assert (figures["bw_min_n"], figures["bw_min_band"]) == (13, 1)
    assert figures["bw_max_mhz"] == pytest.approx(3.6)
    assert (figures["bw_max_n"], figures["bw_max_band"]) == (17, 6)
    assert figures["pm_min_deg"] == pytest.approx(51.0)
    assert (figures["pm_min_n"], figures["pm_min_band"]) == (17, 6)


def test_only_bands_that_hold_the_frequency_are_evaluated():
    fit = band_fit({0: (400, 480, 560), 1: (500, 600, 700), 2: (650, 720, 800)})
    points = lock_points(fit, lambda ndiv, band: 16)
    assert {(row["ndiv"], row["band"]) for row in points} == {
        (12, 0), (13, 0), (13, 1), (14, 0), (14, 1), (15, 1), (16, 1), (17, 1), (17, 2), (18, 2)}


def test_larger_pump_current_gives_the_wider_loop():
    fit = band_fit({1: (450, 600, 760)})
    narrow = lock_points(fit, lambda ndiv, band: 8)
    wide = lock_points(fit, lambda ndiv, band: 24)
    assert all(w["bandwidth"] > n["bandwidth"] for w, n in zip(wide, narrow))


def test_a_ratio_no_band_holds_fails():
    fit = band_fit({0: (400, 480, 560), 1: (500, 600, 680)})
    with pytest.raises(ModelError, match="N = 18"):
        lock_points(fit, lambda ndiv, band: 16)


def test_bench_fails_without_the_kit(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), PDK_ROOT=str(tmp_path))
    environment.pop("SIGNOFF_HEADER", None)
    result = subprocess.run([sys.executable, "-m", "ladclk.model", "--corner", "tt"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no kit models" in result.stderr
