import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladclk import startup, vcofixture
from ladclk.measure import MeasurementError
from ladclk.startup import deck, enable, final_currents, settle
from ladclk.vcofixture import FixtureError, running_mean, running_since

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
US = 1e-6
VDD = 1.8
FINAL = 50e-6
STEP = 20e-12


def clock(time, start, period, vdd=VDD):
    """CKV from `start` on, with straight edges of a twentieth of a period."""
    phase = ((time - start) / period) % 1
    level = np.where(phase < 0.5, np.clip(phase * 20, 0, 1), np.clip(1 - (phase - 0.5) * 20, 0, 1))
    return np.where(time >= start, vdd * level, 0.0)


def case(start, tau, ring_start, stop=None, period=1.2 * NS, ripple=0.003):
    """I_B rising from `start` with time constant tau, a little ring ripple on it, and CKV."""
    stop = start + startup.RECORD if stop is None else stop
    time = np.arange(0, stop, STEP)
    current = np.where(time > start, FINAL * (1 - np.exp(-(time - start) / tau)), 0.0)
    current *= 1 + ripple * np.sin(2 * np.pi * time / period)
    ckv = clock(time, ring_start, period)
    en = np.where(time < start, 0.0, VDD)
    return time, current, ckv, en


# settling

def test_settle_of_the_bias():
    time, current, ckv, en = case(100 * NS, 50 * NS, 60 * NS)
    expected = 50 * NS * np.log(100)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast") == pytest.approx(expected, abs=2 * NS)


def test_settle_waits_for_the_ring():
    time, current, ckv, en = case(100 * NS, 20 * NS, 400 * NS, stop=700 * NS)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast", 0.6 * US) == pytest.approx(300 * NS,
                                                                                                abs=2 * NS)


def test_settle_waits_for_the_bias_after_the_ring():
    time, current, ckv, en = case(100 * NS, 80 * NS, 200 * NS, stop=700 * NS)
    expected = 80 * NS * np.log(100)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast", 0.6 * US) == pytest.approx(expected,
                                                                                                abs=2 * NS)


def test_settle_needs_the_hold_inside_the_record():
    # settled 276 ns after the ramp, which a record of 0.35 us does not show held for 0.1 us
    time, current, ckv, en = case(100 * NS, 60 * NS, 200 * NS, stop=100 * NS + startup.RECORDS[0])
    with pytest.raises(vcofixture.NotSettled, match="at least 0.10 us"):
        settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast")
    time, current, ckv, en = case(100 * NS, 50 * NS, 200 * NS, stop=100 * NS + startup.RECORDS[0])
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast") == pytest.approx(50 * NS * np.log(100),
                                                                                        abs=2 * NS)


def test_settle_is_zero_when_both_are_ready_at_the_end_of_the_ramp():
    time, current, ckv, en = case(10 * NS, 10 * NS, 20 * NS, stop=100 * NS + startup.RECORD)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast") == 0


def test_settle_counts_from_the_rise_of_en():
    time, current, ckv, en = case(10.02 * US, 50 * NS, 10.03 * US, stop=10.6 * US)
    expected = 50 * NS * np.log(100)
    assert settle(time, current, ckv, en, VDD, FINAL, 10 * US, "slow") == pytest.approx(expected, abs=2 * NS)


def test_settle_of_a_falling_current():
    time, current, ckv, en = case(100 * NS, 50 * NS, 60 * NS)
    current = np.where(time > 100 * NS, 2 * FINAL - current, 0.0)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast") == pytest.approx(50 * NS * np.log(100),
                                                                                        abs=2 * NS)


def test_settle_takes_the_last_exit_from_the_band():
    time, current, ckv, en = case(100 * NS, 20 * NS, 60 * NS)
    bump = (time > 300 * NS) & (time < 340 * NS)
    current[bump] *= 1.03
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast") == pytest.approx(240 * NS, abs=6 * NS)


def test_settle_fails_when_the_bias_is_still_moving():
    time, current, ckv, en = case(100 * NS, 300 * NS, 60 * NS)
    with pytest.raises(vcofixture.NotSettled, match="not settled within the record"):
        settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast")


def test_a_slow_bias_is_timed_on_the_long_record():
    time, current, ckv, en = case(100 * NS, 200 * NS, 60 * NS, stop=100 * NS + startup.LONG_RECORD)
    expected = 200 * NS * np.log(100)
    assert settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast",
                  startup.LONG_RECORD) == pytest.approx(expected, abs=8 * NS)


def test_settle_fails_against_a_wrong_final_value():
    time, current, ckv, en = case(100 * NS, 20 * NS, 60 * NS)
    with pytest.raises(FixtureError, match="-50.00% from its final"):
        settle(time, current, ckv, en, VDD, 2 * FINAL, 100 * NS, "fast")


def test_settle_fails_on_a_stopped_ring():
    time, current, ckv, en = case(100 * NS, 20 * NS, 60 * NS)
    ckv[time > 350 * NS] = 0
    with pytest.raises(FixtureError, match="not rail to rail"):
        settle(time, current, ckv, en, VDD, FINAL, 100 * NS, "fast")


def test_settle_fails_on_a_small_swing():
    time, current, ckv, en = case(100 * NS, 20 * NS, 60 * NS)
    with pytest.raises(FixtureError, match="not rail to rail"):
        settle(time, current, 0.6 + ckv / 3, en, VDD, FINAL, 100 * NS, "fast")


@pytest.mark.parametrize("en, rises", [(np.zeros, 0), (None, 2)])
def test_settle_needs_one_rise_of_en(en, rises):
    time, current, ckv, rising = case(10.02 * US, 50 * NS, 10.03 * US, stop=10.6 * US)
    if en is np.zeros:
        rising = np.zeros_like(time)
    else:
        rising[(time > 10.3 * US) & (time < 10.31 * US)] = 0
    with pytest.raises(FixtureError, match=f"EN rises {rises} times"):
        settle(time, current, ckv, rising, VDD, FINAL, 10 * US, "slow")


# running mean and ring

def test_running_mean_of_a_ramp_with_ripple():
    time = np.arange(0, 200 * NS, STEP)
    values = time * 1e3 + np.sin(2 * np.pi * time / (2 * NS))
    grid, mean = running_mean(time, values, 10 * NS)
    assert mean == pytest.approx(grid * 1e3, abs=1e-3)
    assert grid[0] == pytest.approx(5 * NS) and grid[-1] <= 195 * NS


def test_running_mean_needs_a_long_record():
    time = np.arange(0, 15 * NS, STEP)
    with pytest.raises(FixtureError, match="too short"):
        running_mean(time, np.ones_like(time), 10 * NS)


def test_running_mean_refuses_garbage():
    time = np.arange(0, 100 * NS, STEP)
    values = np.ones_like(time)
    values[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        running_mean(time, values, 10 * NS)


def test_ring_runs_from_after_its_last_jump():
    edges = np.concatenate([[0, 2, 3], 3 + np.arange(1, 40)]) * NS
    assert running_since(edges, edges[-1] + 0.5 * NS, 0.1) == pytest.approx(3 * NS)


def test_ring_running_from_the_first_edge():
    edges = np.arange(1, 40) * NS
    assert running_since(edges, edges[-1] + 0.5 * NS, 0.1) == edges[0]


def test_ring_that_stops_fails():
    edges = np.arange(1, 40) * NS
    with pytest.raises(FixtureError, match="CKV stops"):
        running_since(edges, edges[-1] + 5 * NS, 0.1)


def test_ring_bursting_at_the_end_fails():
    edges = np.concatenate([np.arange(1, 40), [40.5]]) * NS
    with pytest.raises(FixtureError, match="not running steadily"):
        running_since(edges, edges[-1] + 0.1 * NS, 0.1)


# operating point and deck

def test_final_currents_from_the_log():
    log = "Circuit: x\nfinal_c0 = 3.19081E-05\nfinal_c7 = 6.28863E-05\n"
    assert final_currents(log) == {0: 3.19081e-05, 7: 6.28863e-05}


@pytest.mark.parametrize("log, message", [
    ("final_c0 = 3.19081E-05\n", "no operating-point I_B for code 7"),
    ("final_c0 = 3.19081E-05\nfinal_c7 = 6.2886E-05x\n", "not a number"),
    ("final_c0 = 3.19081E-05\nfinal_c7 = nan\n", "has not started"),
    ("final_c0 = 1.0E-12\nfinal_c7 = 6.28863E-05\n", "has not started"),
    ("", "code 0"),
])
def test_final_currents_refuse(log, message):
    with pytest.raises(FixtureError, match=message):
        final_currents(log)


def test_enable_rises_at_the_end_of_the_slow_ramp():
    assert enable(1.71, "slow") == "[ 0 0 1e-05 0 1.00001e-05 1.71 ]"
    assert enable(1.71, "fast") == "[ 0 0 1e-07 1.71 ]"


class Folder:
    vdd = 1.8

    def preamble(self, title):
        return [title]


def test_deck_of_the_late_cases_runs_the_long_record():
    lines = deck(Folder(), [("fast", 7)], startup.LONG_RECORD)
    assert "* fast ramp, code 7" in lines and "* fast ramp, code 0" not in lines
    assert not any(line.startswith("* slow ramp") for line in lines)
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5e-11 1.3e-06 0 5e-11"]
    assert lines[lines.index("tran 5e-11 1.3e-06 0 5e-11") - 1] == "option trtol=25"


def test_deck_runs_each_case_with_its_code():
    lines = deck(Folder())
    slow_code7 = lines.index("* slow ramp, code 7")
    block = lines[slow_code7:slow_code7 + 12]
    assert "alter @vsup[pwl] = [ 0 0 1e-05 1.8 ]" in block
    assert "alter @vband2[pwl] = [ 0 0 1e-05 1.8 ]" in block
    assert "alter @venable[pwl] = [ 0 0 1e-05 0 1.00001e-05 1.8 ]" in block
    assert "option trtol=7" in block and any(line.startswith("tran 2e-08 1.035e-05 ") for line in block)
    fast_code0 = lines[lines.index("* fast ramp, code 0"):][:12]
    assert "alter @vband0[pwl] = [ 0 0 1e-07 0 ]" in fast_code0
    assert not any("vwin" in line for line in lines)


def test_bench_fails_without_the_divider(tmp_path):
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text((ROOT / "tests/cases/netlist/extracted_vco.spice").read_text())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
                       PYTHONPATH=str(ROOT / "python"))
    result = subprocess.run([sys.executable, "-m", "ladclk.startup"], env=environment, capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0
    assert "0 subcircuits named ladclk_div" in result.stderr


class Ramps:
    """Writes the record of each case that a deck runs, I_B settling with the time constant of
    its case from the end of the ramp or the rise of EN, and the operating points in its log."""

    vdd = VDD

    def __init__(self, folder, taus):
        self.folder = folder
        self.taus = taus
        self.decks = {}

    def preamble(self, title):
        return [title]

    def run(self, name, lines):
        self.decks[name] = lines
        (self.folder / f"{name}.log").write_text(f"final_c0 = {FINAL}\nfinal_c7 = {FINAL}\n")
        for index, line in enumerate(lines):
            found = re.fullmatch(r"\* (fast|slow) ramp, code (\d)", line)
            if not found:
                continue
            ramp, code = found[1], int(found[2])
            stop = float(next(line for line in lines[index:] if line.startswith("tran ")).split()[2])
            start = startup.RAMPS[ramp]
            time = np.concatenate([np.linspace(0, start - 1 * NS, 50), np.arange(start, stop, STEP)])
            current = np.where(time > start, FINAL * (1 - np.exp(-(time - start) / self.taus[ramp, code])), 0.0)
            ckv = clock(time, start + 10 * NS, 1.2 * NS)
            en = np.where(time < start, 0.0, VDD)
            rows = [f" time v(ckv) v(en) {startup.DIODE}"]
            rows += [f" {a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, ckv, en, current)]
            (self.folder / f"{ramp}_c{code}.txt").write_text("\n".join(rows) + "\n")


def test_a_case_without_its_hold_runs_again_on_the_next_record(tmp_path):
    taus = {(ramp, code): 30 * NS for ramp in startup.RAMPS for code in startup.CODES}
    taus["fast", 7] = 60 * NS
    setup = Ramps(tmp_path, taus)
    result = startup.figures(setup)
    assert list(setup.decks) == ["startup", "startup_record1"]
    again = setup.decks["startup_record1"]
    assert "* fast ramp, code 7" in again and "* fast ramp, code 0" not in again
    assert "tran 5e-11 7e-07 0 5e-11" in again
    assert result["settle_fast_c7_us"] == pytest.approx(0.06 * np.log(100), abs=0.002)
    assert result["settle_slow_c0_us"] == pytest.approx(0.03 * np.log(100), abs=0.002)
    assert result["settle_us"] == result["settle_fast_c7_us"]
