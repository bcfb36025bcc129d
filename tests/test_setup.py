import os
import subprocess
import sys
from pathlib import Path

import pytest

from ladclk.corner import header

ROOT = Path(__file__).resolve().parents[1]


def test_header_slow_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = header("ss")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text
    assert ".param vdd=1.71" in text


def test_header_low_poly_corner_keeps_slow_transistors(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = header("ss_rlow", temp=-40)
    assert "parameters_fet_ss.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp -40" in text


def test_header_refuses_unknown_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        header("nokit")


def test_header_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no kit models"):
        header("tt")


@pytest.mark.parametrize("value", ["11", "19", "sixteen", ""])
def test_loop_refuses_ratio_outside_range(value):
    environment = dict(os.environ, LADCLK_N=value, PYTHONPATH=str(ROOT / "python"))
    result = subprocess.run([sys.executable, "-m", "ladclk.loop"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "N must be" in result.stderr


def test_lock_draws_the_layout_before_the_loop(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    for name in ("Makefile",):
        (clone / name).write_text((ROOT / name).read_text())
    result = subprocess.run(["make", "-n", "lock"], cwd=clone, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    steps = result.stdout.splitlines()
    layout = [index for index, line in enumerate(steps) if "layout/ladclk_vco.py" in line]
    loop = [index for index, line in enumerate(steps) if "signoff sim" in line or "ladclk.loop" in line or "ladclk.wholeloop" in line]
    assert layout and loop, result.stdout
    assert layout[0] < loop[0]
