import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladclk import osc, vcofixture
from ladclk.measure import MeasurementError
from ladclk.vcofixture import (FixtureError, Setup, circuit, cover, cover_high, divider_input_stage, hold_pct,
                               nearest_code, overlap_min_pct, point_lines, read_point, ring_frequency)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
MHZ = 1e6
NS = 1e-9

# eight codes as the schematic gives them at tt, bottom and top of the window
BOTTOMS = np.array([334, 370, 410, 455, 505, 561, 625, 696]) * MHZ
TOPS = np.array([575, 627, 681, 739, 800, 866, 935, 1008]) * MHZ

# band sets for the top of the range alone: a gap above code 5, which covers 640 MHz; code 7
# alone starting below 640 MHz; no code reaching 640 MHz
GAP_BOTTOMS = np.array([334, 370, 410, 455, 505, 561, 880, 950]) * MHZ
GAP_TOPS = np.array([575, 627, 681, 739, 800, 866, 1000, 1100]) * MHZ
LOW_BOTTOMS = np.array([300, 333, 369, 410, 455, 505, 563, 626]) * MHZ
SHORT_BOTTOMS = np.array([334, 370, 410, 455, 505, 561, 660, 696]) * MHZ
SHORT_TOPS = np.array([500, 540, 570, 590, 605, 620, 935, 1008]) * MHZ


def square(frequency, stop, start=0.0, step=10e-12, vdd=1.8, duty=0.5, edge=0.05):
    """A clock with straight edges of `edge` of a period, so that interpolated crossings are exact."""
    time = np.arange(0, stop, step)
    phase = ((time - start) * frequency) % 1
    level = np.where(phase < duty, np.clip(phase / edge, 0, 1), np.clip(1 - (phase - duty) / edge, 0, 1))
    return time, np.where(time >= start, vdd * level, 0.0)


# band set

def test_cover_whole_set():
    assert cover(BOTTOMS, TOPS) == (334 * MHZ, 1008 * MHZ)


def test_cover_stops_at_a_gap_below():
    tops = TOPS.copy()
    tops[1] = 400 * MHZ
    assert cover(BOTTOMS, tops) == (410 * MHZ, 1008 * MHZ)


def test_cover_stops_at_a_gap_above():
    bottoms = BOTTOMS.copy()
    bottoms[6] = 900 * MHZ
    assert cover(bottoms, TOPS) == (334 * MHZ, 866 * MHZ)


def test_cover_takes_touching_codes_as_gapless():
    bottoms, tops = BOTTOMS.copy(), TOPS.copy()
    bottoms[1] = tops[0]
    assert cover(bottoms, tops)[0] == 334 * MHZ


def test_cover_from_one_end_code():
    bottoms = np.array([600, 700, 800]) * MHZ
    tops = np.array([650, 900, 1000]) * MHZ
    assert cover(bottoms, tops) == (600 * MHZ, 650 * MHZ)


def test_cover_fails_when_no_code_holds_the_target():
    with pytest.raises(FixtureError, match="no code covers 640.0 MHz"):
        cover(BOTTOMS[:2], TOPS[:2])


def highest_start(bottoms, target=640 * MHZ):
    return int(np.flatnonzero(bottoms <= target)[-1])


@pytest.mark.parametrize("bottoms, tops, first, high", [
    (BOTTOMS, TOPS, 6, 1008),
    (GAP_BOTTOMS, GAP_TOPS, 5, 866),
    (LOW_BOTTOMS, TOPS, 7, 1008),
])
def test_cover_high_from_the_upper_codes_as_cover_gives_it(bottoms, tops, first, high):
    assert highest_start(bottoms) == first
    assert cover_high(bottoms[first:], tops[first:]) == cover(bottoms, tops)[1] == high * MHZ
    assert cover_high(bottoms, tops) == cover(bottoms, tops)[1]


def test_cover_high_reads_the_highest_top_of_the_walk():
    tops = TOPS.copy()
    tops[7] = 960 * MHZ
    assert cover_high(BOTTOMS[6:], tops[6:]) == cover(BOTTOMS, tops)[1] == 960 * MHZ
    tops[7] = 900 * MHZ
    assert cover_high(BOTTOMS[6:], tops[6:]) == cover(BOTTOMS, tops)[1] == 935 * MHZ


def test_cover_high_fails_when_no_code_holds_the_target():
    first = highest_start(SHORT_BOTTOMS)
    with pytest.raises(FixtureError, match="no code covers 640.0 MHz"):
        cover(SHORT_BOTTOMS, SHORT_TOPS)
    with pytest.raises(FixtureError, match="no code covers 640.0 MHz"):
        cover_high(SHORT_BOTTOMS[first:], SHORT_TOPS[first:])


def test_cover_high_needs_a_code_that_starts_below_the_target():
    with pytest.raises(FixtureError, match="starts at 696.0 MHz, above 640.0 MHz"):
        cover_high(BOTTOMS[7:], TOPS[7:])


@pytest.mark.parametrize("bottoms, tops, message", [
    (BOTTOMS[6:], TOPS[5:], "2 bottom frequencies against 3"),
    ([], [], "must be a list"),
    ([600e6, np.nan], [700e6, 800e6], "not finite"),
    ([600e6, 700e6], [700e6, 690e6], "code 1 has its bottom"),
])
def test_cover_high_garbled(bottoms, tops, message):
    with pytest.raises(FixtureError, match=message):
        cover_high(bottoms, tops)


@pytest.mark.parametrize("bottoms, tops, message", [
    (BOTTOMS, TOPS[:7], "8 bottom frequencies against 7"),
    ([], [], "must be a list"),
    ([[500e6]], [[700e6]], "must be a list"),
    ([500e6, np.nan], [700e6, 800e6], "not finite"),
    ([500e6, -1], [700e6, 800e6], "not finite and positive"),
    ([500e6, 700e6], [700e6, 690e6], "code 1 has its bottom"),
    (["500e6", "x"], [700e6, 800e6], None),
])
def test_band_set_garbled(bottoms, tops, message):
    with pytest.raises((FixtureError, ValueError), match=message):
        cover(bottoms, tops)


def test_overlap_known_answer():
    assert overlap_min_pct(BOTTOMS, TOPS) == pytest.approx(100 * (935 / 696 - 1))


@pytest.mark.parametrize("pair", [0, 6])
def test_overlap_takes_the_least_pair_wherever_it_is(pair):
    tops = TOPS.copy()
    tops[pair] = BOTTOMS[pair + 1] * 1.02
    assert overlap_min_pct(BOTTOMS, tops) == pytest.approx(2.0)


def test_overlap_is_negative_for_a_gap():
    tops = TOPS.copy()
    tops[3] = BOTTOMS[4] * 0.95
    assert overlap_min_pct(BOTTOMS, tops) == pytest.approx(-5.0)


def test_overlap_needs_two_codes():
    with pytest.raises(FixtureError, match="at least two codes"):
        overlap_min_pct(BOTTOMS[:1], TOPS[:1])


# code choice and hold margin

@pytest.mark.parametrize("frequencies, code", [
    ([600, 630, 655, 720], 1),
    ([600, 625, 650, 720], 2),
    ([630, 650], 1),
    ([650, 700], 0),
    ([500, 560, 620], 2),
])
def test_nearest_code(frequencies, code):
    assert nearest_code(np.array(frequencies) * MHZ) == code


def test_nearest_code_takes_the_higher_of_a_tie():
    assert nearest_code(np.array([600, 620, 660, 700]) * MHZ) == 2


def test_nearest_code_refuses_garbage():
    with pytest.raises(FixtureError):
        nearest_code([600e6, np.inf])


@pytest.mark.parametrize("bottom, top, margin", [
    (500, 680, 6.25),
    (620, 800, 100 * (640 / 620 - 1)),
    (560, 760, 100 * (640 / 560 - 1)),
    (650, 800, 100 * (640 / 650 - 1)),
    (500, 630, 100 * (630 / 640 - 1)),
])
def test_hold_margin(bottom, top, margin):
    assert hold_pct(bottom * MHZ, top * MHZ) == pytest.approx(margin)


def test_hold_margin_refuses_a_swapped_window():
    with pytest.raises(FixtureError, match="at or above its top"):
        hold_pct(700 * MHZ, 600 * MHZ)


# ring frequency

def test_ring_frequency_known_answer():
    time, ckv = square(700 * MHZ, 35 * NS, start=1.3 * NS, duty=0.3)
    assert ring_frequency(time, ckv, 0.9) == pytest.approx(700 * MHZ, rel=1e-4)


def test_ring_frequency_skips_the_start():
    time, ckv = square(500 * MHZ, 40 * NS)
    slow = time < 8 * NS
    ckv[slow] = square(250 * MHZ, 40 * NS)[1][slow]
    assert ring_frequency(time, ckv, 0.9) == pytest.approx(500 * MHZ, rel=1e-4)


def test_ring_frequency_finds_a_missing_edge():
    time, ckv = square(700 * MHZ, 40 * NS)
    ckv[(time > 25 * NS) & (time < 26.5 * NS)] = 0
    with pytest.raises(FixtureError, match="missing or extra"):
        ring_frequency(time, ckv, 0.9)


def test_ring_frequency_finds_a_drifting_ring():
    time = np.arange(0, 50 * NS, 5e-12)
    phase = 700 * MHZ * time * (1 + 0.02 * time / (50 * NS))
    ckv = np.where(phase % 1 < 0.5, 1.8, 0.0)
    with pytest.raises(FixtureError, match="not settled"):
        ring_frequency(time, ckv, 0.9)


def test_ring_frequency_needs_enough_edges():
    time, ckv = square(300 * MHZ, 30 * NS)
    with pytest.raises(FixtureError, match="at least 7 are needed"):
        ring_frequency(time, ckv, 0.9)


def test_ring_frequency_of_a_stopped_ring():
    time = np.linspace(0, 30 * NS, 100)
    with pytest.raises(FixtureError, match="0 rising edges"):
        ring_frequency(time, np.full(time.size, 0.2), 0.9)


# divider input stage

def test_divider_input_stage_from_the_divider():
    text = divider_input_stage((CASES / "div_input.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt ladclk_div_input VDD VSS CKV"
    assert lines[-1] == ".ends"
    names = [line.split()[0] for line in lines[1:-1]]
    assert sorted(names) == ["XM1", "XM2", "XM3", "XM4", "cw_ck", "cw_ckv", "cw_ckvb"]
    assert "ad=0.377 as=0.377" in text
    assert "$" not in text


def test_divider_input_stage_of_the_project_divider():
    text = divider_input_stage((CASES.parents[1] / "spice/ladclk_div.spice").read_text())
    assert sum(1 for line in text.splitlines() if line.startswith("X")) >= 2


@pytest.mark.parametrize("change, message", [
    (("ckvb CKV", "ckvb CKX"), "no device of ladclk_div has its gate on CKV"),
    (("XM5 q ck VDD", "XM5 CKV ck VDD"), "reaches a channel"),
    (("XM8 CKFB NDIV0 VSS", "XM8 ckvb NDIV0 VSS"), "other than the input gate"),
    (("cw_ck ck VSS 3f", "cw_ck ck q 3f"), "nets reach"),
    (("cw_ckfb CKFB VSS 5f", "rw ck VSS 1k"), "nets reach"),
    ((".subckt ladclk_div VDD VSS CKV", ".subckt ladclk_div VSS VDD CKV"), "not VDD VSS CKV"),
    ((".subckt ladclk_div ", ".subckt ladclk_divider "), "0 subcircuits named ladclk_div"),
    ((".ends ladclk_div", ""), "no .ends"),
    (("XM2 ckvb CKV VSS VSS", "XM2 ckvb CKV VSS well"), "bodies"),
])
def test_divider_input_stage_refuses(change, message):
    text = (CASES / "div_input.spice").read_text().replace(*change)
    with pytest.raises(FixtureError, match=message):
        divider_input_stage(text)


def test_divider_input_stage_refuses_a_leading_continuation():
    with pytest.raises(FixtureError, match="continuation"):
        divider_input_stage("+ w=1\n" + (CASES / "div_input.spice").read_text())


# fixture and deck

def test_band_bits_in_order():
    lines = point_lines("c5_park", 5, 1.8, 0.9, "park")
    assert lines[1:4] == ["alter vband0 dc = 1.8", "alter vband1 dc = 0", "alter vband2 dc = 1.8"]
    assert "alter vpark dc = 1.8" in lines
    assert not any(line.startswith("alter vwin") for line in lines)


def test_window_point_releases_park():
    lines = point_lines("c2_top", 2, 1.71, 0.855, "top", "$top_period/1.1", "$top")
    assert "alter vpark dc = 0" in lines
    assert "alter vwin dc = $top" in lines
    assert "let step = ($top_period/1.1)/55" in lines
    assert "let settle = ($top_period/1.1)*9" in lines
    assert "let stop = settle + ($top_period/1.1)*9" in lines
    assert 'set top_period = "$&period"' in lines


def test_fixture_drives_every_port():
    lines = circuit(1.8, "dc 1.8", ["dc 0"] * 3, "dc 1.8", "tie")
    text = "\n".join(lines)
    assert "xvco vdda 0 en band0 band1 band2 vctrl ckv ibcp ladclk_vco" in text
    assert "xtieup 0 0 vdig vdig up_high up sky130_fd_sc_hd__conb_1" in text
    assert "xtieupb 0 0 vdig vdig upb upb_low sky130_fd_sc_hd__conb_1" in text
    assert "xtieen 0 0 vdig vdig en en_low" in text
    assert "xtieicp4 0 0 vdig vdig icp4 icp4_low" in text
    assert "xtieicp0 0 0 vdig vdig icp0_high icp0" in text
    assert "rsup vsup vdda 1" in text
    assert "vwin" in text


def test_fixture_without_window_source():
    lines = circuit(1.8, "dc 1.8", ["dc 0"] * 3, "dc 1.8", "pwl(0 0 1n 1.8)", window=False)
    text = "\n".join(lines)
    assert "vwin" not in text and "xpassn" not in text
    assert "xenable enable_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2" in text
    assert "xtieen" not in text


# reading the points

def write_point(folder, name, frequency, vctrl, vref):
    time, ckv = square(frequency, 60 * NS, start=1 * NS)
    rows = [" time v(ckv) v(vctrl) v(xvco.vref)"]
    rows += [f" {t:.9e} {v:.6e} {vctrl:.6e} {vref:.6e}" for t, v in zip(time, ckv)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


class DeckSetup:
    vdd = 1.8

    def preamble(self, title, kick=False):
        return [title]


class Folder:
    def __init__(self, path):
        self.folder = path
        self.vdd = 1.8


def write_codes(folder, parks, vref=0.85, shift=0.0):
    for code, park in enumerate(parks):
        write_point(folder, f"c{code}_park", park, 0.846, vref)
        write_point(folder, f"c{code}_bottom", park / 1.35, vref - 0.4 + shift, vref)
        write_point(folder, f"c{code}_top", park * 1.2, vref + 0.4, vref)


PARKS = 460 * MHZ * 1.1 ** np.arange(8)


def test_read_point(tmp_path):
    write_point(tmp_path, "p", 640 * MHZ, 0.846, 0.85)
    frequency, vctrl, vref = read_point(tmp_path, "p", 0.9)
    assert frequency == pytest.approx(640 * MHZ, rel=1e-4)
    assert (vctrl, vref) == (0.846, 0.85)


def test_read_point_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_point(tmp_path, "p", 0.9)


def test_measure_codes_at_the_window_ends(tmp_path):
    write_codes(tmp_path, PARKS)
    for code in range(1, 8):
        (tmp_path / f"c{code}_park.txt").unlink()
    frequency, vpark, vref = osc.measure_codes(Folder(tmp_path))
    assert frequency["top"] / frequency["bottom"] == pytest.approx(np.full(8, 1.62), rel=1e-3)
    assert frequency["bottom"] == pytest.approx(PARKS / 1.35, rel=1e-4)
    assert frequency["park"][0] == pytest.approx(PARKS[0], rel=1e-4)
    assert np.isnan(frequency["park"][1:]).all() and (vpark, vref) == (0.846, 0.85)


def test_deck_parks_code_0_alone_and_kicks_the_ring():
    deck = osc.open_deck(DeckSetup(), "* deck")
    assert sum(1 for line in deck if line.startswith("ikick 0 xvco.rn1 pulse(0 0.0002 0 ")) == 1
    assert deck.count(".option trtol=25") == 1
    assert deck[-2:] == [".endc", ".end"] and not any(line.startswith("tran") for line in deck)
    lines = osc.range_points(DeckSetup())
    assert [line for line in lines if line.startswith("* c") and line.endswith("_park")] == ["* c0_park"]
    assert sum(1 for line in lines if line.startswith("* c") and line.endswith(("_top", "_bottom"))) == 16
    assert lines.index("* c0_park") < lines.index("* c0_bottom") < lines.index("* c0_top") < lines.index("* c1_bottom")


def test_measure_codes_checks_the_window(tmp_path):
    write_codes(tmp_path, PARKS, shift=0.01)
    with pytest.raises(FixtureError, match="c0_bottom: VCTRL is 0.4600 V"):
        osc.measure_codes(Folder(tmp_path))


def test_measure_codes_refuses_a_folded_curve(tmp_path):
    write_codes(tmp_path, PARKS)
    write_point(tmp_path, "c3_top", PARKS[3] / 1.4, 1.25, 0.85)
    with pytest.raises(FixtureError, match="code 3 tuning curve is not monotonic"):
        osc.measure_codes(Folder(tmp_path))


def test_measure_codes_refuses_codes_out_of_order(tmp_path):
    parks = PARKS.copy()
    parks[5] = parks[4] * 0.99
    write_codes(tmp_path, parks)
    with pytest.raises(FixtureError, match="not in order at the window's bottom"):
        osc.measure_codes(Folder(tmp_path))


def test_fixed_settings_hold_a_slow_first_code():
    # the first point runs fixed settings, which must hold the skipped and measured cycles at 380 MHz
    period = 1 / (380 * MHZ)
    settled = max(vcofixture.SETTLE_TIME, (vcofixture.SETTLE_CYCLES + 2) * period)
    assert vcofixture.FIRST_STOP >= settled + (vcofixture.MIN_PERIODS + 1) * period



# a kicked ring

def test_kicked_ring_is_read_from_its_third_edge():
    # a ring that runs 1% fast for its first two periods and then at 600 MHz
    period = 1 / (600 * MHZ)
    edges = np.concatenate([np.arange(1, 4) * 0.99 * period, 3 * 0.99 * period + np.arange(1, 8) * period])
    time = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12, edges - period / 2]))
    ckv = np.where(np.isin(time, edges + 1e-12), 1.8, 0.0)
    ckv[np.isin(time, edges - period / 2)] = 0.0
    assert ring_frequency(time, ckv, 0.9, kicked=True) == pytest.approx(600 * MHZ, rel=1e-6)
    with pytest.raises(FixtureError, match="after the first 7 and 15 ns"):
        ring_frequency(time, ckv, 0.9)


def test_kicked_ring_needs_four_periods_after_its_skipped_edges():
    # rising crossings half a period after the start and every period on, seven of them in 7.2 periods
    period = 1 / (600 * MHZ)
    time, ckv = square(600 * MHZ, 7.2 * period, start=0.5 * period)
    assert ring_frequency(time, ckv, 0.9, kicked=True) == pytest.approx(600 * MHZ, rel=1e-4)
    short = time < 6.2 * period
    with pytest.raises(FixtureError, match="CKV has 4 rising edges after the first 2 and 0 ns, at least 5 are needed"):
        ring_frequency(time[short], ckv[short], 0.9, kicked=True)


def test_kicked_point_records_what_its_reading_needs():
    lines = point_lines("c1_top", 1, 1.8, 0.9, "top", "1.2e-9", "1.25", kicked=True)
    assert "let settle = (1.2e-9)*3" in lines and "if settle < 0" in lines
    assert "let stop = settle + (1.2e-9)*5" in lines
    assert "meas tran last when v(ckv)=0.9000 rise=7" in lines and "let period = (last - first)/4" in lines
    lines = point_lines("c1_top", 1, 1.8, 0.9, "top", "1.2e-9", "1.25")
    assert "let settle = (1.2e-9)*9" in lines and "if settle < 1.5e-08" in lines
    assert "let stop = settle + (1.2e-9)*9" in lines


def test_kicked_first_point_holds_a_slow_first_code():
    # the first point of a kicked series runs fixed settings, which must hold its edges at 360 MHz
    # with its first rising edge a period after the kick
    period = 1 / (360 * MHZ)
    assert vcofixture.KICKED_FIRST_STOP >= (vcofixture.KICKED_CYCLES + vcofixture.KICKED_PERIODS + 1) * period
    assert "set stop = 2e-08" in point_lines("c0_park", 0, 1.8, 0.9, "park", kicked=True)


def test_kick_needs_the_ring_node(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = (CASES / "netlist/extracted_vco.spice").read_text() + (CASES.parents[1] / "spice/ladclk_div.spice").read_text()
    signoff_environment(monkeypatch, tmp_path, text)
    assert "* deck" in Setup("osc").preamble("* deck", kick=True)
    renamed = re.sub(r"\brn1\b", "ring1", text, flags=re.IGNORECASE)
    signoff_environment(monkeypatch, tmp_path, renamed)
    setup = Setup("osc")
    assert "* deck" in setup.preamble("* deck")
    with pytest.raises(FixtureError, match="no net rn1"):
        setup.preamble("* deck", kick=True)


# the command

def bench(args, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "ladclk.osc", *args], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def signoff_run(folder, **changes):
    settings = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    settings.update(changes)
    return settings


@pytest.mark.parametrize("args", [[], ["--temp"]])
def test_bench_fails_without_its_models(tmp_path, args):
    result = bench(args, **signoff_run(tmp_path))
    assert result.returncode != 0
    assert "missing input" in result.stderr and "header.spice" in result.stderr
    assert result.stdout == ""


def test_bench_refuses_a_garbled_supply(tmp_path):
    result = bench([], **signoff_run(tmp_path, SIGNOFF_VDD="1.8V"))
    assert result.returncode != 0
    assert "SIGNOFF_VDD is '1.8V', not a number" in result.stderr


def test_bench_refuses_an_unknown_corner():
    result = bench(["--temp"], LADCLK_CORNER="nokit")
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


def test_bench_refuses_an_unknown_option():
    assert bench(["--hot"]).returncode != 0


# band hold

class Recorder(Folder):
    def __init__(self, path):
        super().__init__(path)
        self.decks = {}
        self.sessions = []

    def preamble(self, title, kick=False):
        return [title]

    def session(self, name, lines):
        self.sessions.append(name)
        return contextlib.nullcontext(self)

    def run(self, name, lines):
        self.decks[name] = lines


class Bench(Recorder):
    """Writes each point that a deck runs, from frequencies at VPARK by temperature and code;
    a window end reads 20% above or 25% below its code at VPARK."""

    def __init__(self, path, parks):
        super().__init__(path)
        self.parks = parks

    drifting = set()

    def run(self, name, lines):
        super().run(name, lines)
        vref = {-40: 0.85, 125: 0.86}
        for line in lines:
            found = re.fullmatch(r"\* t(-?\d+)_c(\d)_(park|top|bottom)", line)
            if found:
                temp, code, kind = int(found[1]), int(found[2]), found[3]
                park = self.parks[temp][code]
                frequency, vctrl = {"park": (park, 0.846), "top": (1.2 * park, vref[temp] + 0.4),
                                    "bottom": (0.75 * park, vref[temp] - 0.4)}[kind]
                if line[2:] in self.drifting and not name.endswith("_retry"):
                    write_drifting_point(self.folder, line[2:], vctrl)
                else:
                    write_point(self.folder, line[2:], frequency, vctrl, vref[temp])


def test_band_hold_holds_each_choice_at_the_other_end(tmp_path):
    cold = np.array([510, 555, 603, 654, 710, 769, 836, 906]) * MHZ
    hot = np.array([475, 537, 610, 686, 768, 856, 946, 1037]) * MHZ
    setup = Bench(tmp_path, {-40: cold, 125: hot})
    result = osc.band_hold(setup)
    assert (result["code_chosen_cold"], result["code_chosen_hot"]) == (3, 2)
    assert result["hold_hot_pct"] == pytest.approx(100 * min(1.2 * 686 / 640 - 1, 640 / (0.75 * 686) - 1), rel=1e-3)
    assert result["hold_cold_pct"] == pytest.approx(100 * min(1.2 * 603 / 640 - 1, 640 / (0.75 * 603) - 1), rel=1e-3)
    assert result["park_points"] == 4
    assert sorted(setup.decks) == ["osc_temp_hold", "osc_temp_park0", "osc_temp_park1"]
    hold = setup.decks["osc_temp_hold"]
    assert hold.index("option temp=125") < hold.index("* t125_c3_top") < hold.index("option temp=-40")
    assert "alter vwin dc = 1.26000" in hold and "alter vwin dc = 0.45000" in hold
    assert "* t-40_c2_bottom" in hold


def test_band_hold_loads_the_models_once(tmp_path):
    cold = 400 * MHZ * 1.1 ** np.arange(8)
    setup = Bench(tmp_path, {-40: cold, 125: 1.05 * cold})
    osc.band_hold(setup)
    assert setup.sessions == ["osc_temp"] and len(setup.decks) >= 3


def test_band_hold_runs_each_choice_at_vpark_at_the_other_end(tmp_path):
    cold = 560 * MHZ * 1.1 ** (np.arange(8) - 3)
    hot = 700 * MHZ * 1.1 ** (np.arange(8) - 3)
    setup = Bench(tmp_path, {-40: cold, 125: hot})
    result = osc.band_hold(setup)
    assert (result["code_chosen_cold"], result["code_chosen_hot"]) == (4, 2)
    held = setup.decks["osc_temp_park_held"]
    assert "* t125_c4_park" in held and "* t-40_c2_park" in held
    assert result["f_hot_c4_vpark_mhz"] == pytest.approx(hot[4] / MHZ, rel=1e-4)
    assert result["park_points"] == 7


def test_search_starts_with_fixed_settings_and_sizes_each_run_from_its_neighbour(tmp_path):
    cold = 400 * MHZ * 1.1 ** np.arange(8)
    setup = Bench(tmp_path, {-40: cold, 125: cold})
    osc.band_hold(setup)
    first = setup.decks["osc_temp_park0"]
    assert "set step = 4e-11" in first
    second = setup.decks["osc_temp_park1"]
    assert f"let step = ({1 / cold[3] / 1.1:.6g})/55" in second


@pytest.mark.parametrize("frequencies, code", [
    ({3: 654}, 2),
    ({3: 600}, 4),
    ({2: 603, 3: 654}, None),
    ({3: 640, 4: 700}, None),
    ({0: 700}, None),
    ({7: 600}, None),
    ({1: 700, 2: 750}, 0),
])
def test_next_code_steps_towards_640_mhz(frequencies, code):
    assert osc.next_code({key: value * MHZ for key, value in frequencies.items()}) == code


@pytest.mark.parametrize("frequencies, message", [
    ({2: 700, 3: 650}, "not in order"),
    ({1: 500, 3: 700}, "no code run between them"),
])
def test_next_code_refuses(frequencies, message):
    with pytest.raises(FixtureError, match=message):
        osc.next_code({key: value * MHZ for key, value in frequencies.items()})


def test_nearest_of_the_codes_run():
    assert osc.nearest_of({2: 603 * MHZ, 3: 654 * MHZ}) == 3
    assert osc.nearest_of({3: 654 * MHZ, 2: 630 * MHZ}) == 2


# the VCO's own configuration

def signoff_environment(monkeypatch, tmp_path, netlist_text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))


def test_alone_takes_the_loads_from_the_schematics(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, (CASES / "netlist/extracted_vco.spice").read_text())
    setup = Setup("osc", alone=True)
    assert [path.name for path in setup.netlists] == ["netlist.spice", "ladclk_cp.spice", "ladclk_lpf.spice",
                                                      "ladclk_buf.spice", "ladclk_div.spice"]


def test_alone_refuses_a_netlist_with_another_block(monkeypatch, tmp_path):
    text = (CASES / "netlist/extracted_vco.spice").read_text()
    signoff_environment(monkeypatch, tmp_path, text + (CASES.parents[1] / "spice/ladclk_buf.spice").read_text())
    with pytest.raises(FixtureError, match="holds 1 ladclk_buf"):
        Setup("osc", alone=True)


def test_alone_refuses_a_netlist_without_the_vco(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, (CASES.parents[1] / "spice/ladclk_lpf.spice").read_text())
    with pytest.raises(FixtureError, match="0 subcircuits named ladclk_vco"):
        Setup("osc", alone=True)


def test_alone_refuses_the_schematic(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, (CASES.parents[1] / "spice/ladclk_vco.spice").read_text())
    with pytest.raises(FixtureError, match="is the schematic, not its extraction"):
        Setup("osc", alone=True)


class AloneBench(Recorder):
    """Writes each point that a deck runs from a band set; the sizing runs write nothing,
    because only ngspice reads them."""

    def __init__(self, path, bottoms, tops, shift=0.0, park=500 * MHZ):
        super().__init__(path)
        self.bands = {"bottom": bottoms, "top": tops}
        self.shift = shift
        self.park = park

    drifting = set()

    def run(self, name, lines):
        super().run(name, lines)
        for line in lines:
            found = re.fullmatch(r"\* c(\d)_(park|top|bottom)", line)
            if not found:
                continue
            code, kind = int(found[1]), found[2]
            if kind == "park":
                write_point(self.folder, line[2:], self.park, 0.846, 0.85)
            elif line[2:] in self.drifting and not name.endswith("_retry"):
                write_drifting_point(self.folder, line[2:], 0.85 + (0.4 if kind == "top" else -0.4))
            else:
                vctrl = 0.85 + (0.4 if kind == "top" else -0.4) + self.shift
                write_point(self.folder, line[2:], self.bands[kind][code], vctrl, 0.85)


def test_alone_runs_the_codes_from_7_down_to_the_first_that_starts_below_640_mhz(tmp_path):
    setup = AloneBench(tmp_path, BOTTOMS, TOPS)
    result = osc.top_of_range(setup)
    assert setup.sessions == ["osc"] and list(setup.decks) == ["osc_c7", "osc_c6"]
    assert result["cover_high_mhz"] == pytest.approx(1008, rel=1e-4)
    assert result["f_c0_vpark_mhz"] == pytest.approx(500, rel=1e-4)
    assert result["f_c6_bottom_mhz"] == pytest.approx(625, rel=1e-4)
    assert result["step_c7"] == pytest.approx(696 / 625, rel=1e-4)
    assert "f_c5_bottom_mhz" not in result and "step_c6" not in result
    assert (result["points_run"], result["retried_points"]) == (7, 0)
    assert (result["vpark_v"], result["vref_v"]) == (0.846, 0.85)


@pytest.mark.parametrize("bottoms, tops, decks, high", [
    (GAP_BOTTOMS, GAP_TOPS, 3, 866),
    (LOW_BOTTOMS, TOPS, 1, 1008),
])
def test_alone_gives_what_the_whole_band_set_gives(tmp_path, bottoms, tops, decks, high):
    setup = AloneBench(tmp_path, bottoms, tops)
    result = osc.top_of_range(setup)
    assert len(setup.decks) == decks and result["points_run"] == 3 + 2 * decks
    assert result["cover_high_mhz"] == pytest.approx(cover(bottoms, tops)[1] / MHZ, rel=1e-4)
    assert result["cover_high_mhz"] == pytest.approx(high, rel=1e-4)


def test_alone_fails_when_no_code_holds_640_mhz(tmp_path):
    with pytest.raises(FixtureError, match="no code covers 640.0 MHz"):
        osc.top_of_range(AloneBench(tmp_path, SHORT_BOTTOMS, SHORT_TOPS))


def test_alone_fails_when_every_code_starts_above_640_mhz(tmp_path):
    setup = AloneBench(tmp_path, 2 * BOTTOMS, 2 * TOPS, park=900 * MHZ)
    with pytest.raises(FixtureError, match="starts at 668.0 MHz, above 640.0 MHz"):
        osc.top_of_range(setup)
    assert list(setup.decks) == [f"osc_c{code}" for code in range(7, -1, -1)]


def test_alone_sizes_code_7_from_vpark_and_each_lower_code_from_the_one_above(tmp_path):
    setup = AloneBench(tmp_path, BOTTOMS, TOPS)
    osc.top_of_range(setup)
    first, second = setup.decks["osc_c7"], setup.decks["osc_c6"]
    order = ["* c0_park", "* c7_bottom_sizing", "* c7_top_sizing", "* c7_bottom", "* c7_top"]
    assert [line for line in first if line.startswith("* ")] == order
    assert f"let step = ($park_period*{1.37 / 1.1 ** 7 * 1.3:.6g})/39" in first
    assert f"let step = ($park_period*{1 / (1.18 * 1.1 ** 7) * 1.3:.6g})/39" in first
    assert "let step = ($bottom_period)/55" in first and "let step = ($top_period)/55" in first
    assert [line for line in second if line.startswith("* ")] == ["* c6_bottom", "* c6_top"]
    assert "let step = ($bottom_period*1.1)/55" in second and "let step = ($top_period*1.1)/55" in second


def test_alone_checks_the_window(tmp_path):
    with pytest.raises(FixtureError, match="c7_bottom: VCTRL is 0.4600 V"):
        osc.top_of_range(AloneBench(tmp_path, BOTTOMS, TOPS, shift=0.01))


def test_alone_refuses_a_folded_curve(tmp_path):
    tops = TOPS.copy()
    tops[7] = 690 * MHZ
    with pytest.raises(FixtureError, match="code 7 tuning curve is not monotonic"):
        osc.top_of_range(AloneBench(tmp_path, BOTTOMS, tops))


def test_alone_refuses_codes_out_of_order(tmp_path):
    bottoms = BOTTOMS.copy()
    bottoms[6] = 700 * MHZ
    with pytest.raises(FixtureError, match="code 6 at 700.00 MHz, code 7 at 696.00 MHz"):
        osc.top_of_range(AloneBench(tmp_path, bottoms, TOPS))


def test_alone_runs_an_unsettled_point_again(tmp_path):
    bottoms = np.array([300, 330, 360, 400, 440, 480, 545, 600]) * MHZ
    setup = AloneBench(tmp_path, bottoms, TOPS)
    setup.drifting = {"c7_bottom"}
    result = osc.top_of_range(setup)
    assert list(setup.decks) == ["osc_c7", "osc_c7_retry"]
    assert "* c7_bottom" in setup.decks["osc_c7_retry"] and result["retried_points"] == 1
    assert result["f_c7_bottom_mhz"] == pytest.approx(600, rel=1e-4)


@pytest.mark.parametrize("args, figures", [(["--alone"], "top_of_range"), ([], "tuning_range")])
def test_alone_measures_the_top_of_the_range_alone(monkeypatch, args, figures):
    called = []
    monkeypatch.setattr(osc, "report", lambda bench, function, alone: called.append((bench, function, alone)))
    monkeypatch.setattr(sys, "argv", ["osc", *args])
    osc.main()
    assert called == [("osc", getattr(osc, figures), bool(args))]


def test_the_models_configuration_refuses_the_schematic(monkeypatch, tmp_path):
    blocks = "".join((CASES.parents[1] / f"spice/ladclk_{cell}.spice").read_text() for cell in ("vco", "cp", "lpf"))
    signoff_environment(monkeypatch, tmp_path, blocks)
    with pytest.raises(FixtureError, match="is the schematic, not its extraction"):
        Setup("osc")


def test_the_models_configuration_takes_the_extraction(monkeypatch, tmp_path):
    blocks = (CASES / "netlist/extracted_vco.spice").read_text() + (CASES.parents[1] / "spice/ladclk_div.spice").read_text()
    signoff_environment(monkeypatch, tmp_path, blocks)
    assert [path.name for path in Setup("osc").netlists] == ["netlist.spice"]


# points run again with the long settling

def write_drifting_point(folder, name, vctrl, until=30 * NS):
    """A ring at 545 MHz that runs 0.8% slow until `until` and then at speed."""
    step = 10e-12
    time = np.arange(0, 60 * NS, step)
    rate = np.where(time < until, 545 * MHZ * 0.992, 545 * MHZ)
    phase = np.cumsum(rate) * step
    ckv = np.where((phase % 1) < 0.5, 1.8, 0.0)
    rows = [" time v(ckv) v(vctrl) v(xvco.vref)"]
    rows += [f" {t:.9e} {v:.6e} {vctrl:.6e} 0.85" for t, v in zip(time, ckv)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_a_drifting_point_is_found_and_timed_on_its_period(tmp_path):
    write_point(tmp_path, "c0_park", 480 * MHZ, 0.846, 0.85)
    write_drifting_point(tmp_path, "c0_top", 1.25)
    late = vcofixture.unsettled(tmp_path, ["c0_park", "c0_top"], 0.9)
    assert list(late) == ["c0_top"]
    period, vctrl = late["c0_top"]
    assert period == pytest.approx(1 / (545 * MHZ), rel=0.01) and vctrl == 1.25


def test_a_drifting_point_is_not_settled_but_reads_after_the_long_settling(tmp_path):
    write_drifting_point(tmp_path, "c0_top", 1.25)
    with pytest.raises(vcofixture.NotSettled, match="c0_top: CKV runs at"):
        read_point(tmp_path, "c0_top", 0.9)
    frequency, _, _ = read_point(tmp_path, "c0_top", 0.9, settle=vcofixture.LONG_SETTLE_TIME)
    assert frequency == pytest.approx(545 * MHZ, rel=2e-3)


def test_a_missing_edge_is_no_late_point(tmp_path):
    time, ckv = square(545 * MHZ, 60 * NS, start=1 * NS)
    ckv[(time > 40 * NS) & (time < 43 * NS)] = 0
    rows = [" time v(ckv) v(vctrl) v(xvco.vref)"] + [f" {t:.9e} {v:.6e} 1.25 0.85" for t, v in zip(time, ckv)]
    (tmp_path / "c0_top.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(FixtureError, match="missing or extra"):
        vcofixture.unsettled(tmp_path, ["c0_top"], 0.9)


def test_retry_deck_holds_each_point_at_its_window_end():
    lines = osc.retry_points(DeckSetup(), {"c0_top": (1.83e-9, 1.2895), "c3_park": (1.6e-9, 0.889)})
    assert "* c0_top" in lines and "* c3_park" in lines
    assert "alter vwin dc = 1.2895" in lines
    assert lines.count("if settle < 4.5e-08") == 2


def test_retry_deck_runs_a_band_hold_point_at_its_temperature():
    lines = osc.retry_points(DeckSetup(), {"t125_c0_park": (1.93e-9, 0.85), "t-40_c4_top": (1.2e-9, 1.25)})
    assert lines.index("option temp=125") < lines.index("* t125_c0_park") < lines.index("option temp=-40")
    assert lines.index("option temp=-40") < lines.index("* t-40_c4_top")
    assert "alter vwin dc = 1.25" in lines and lines.count("if settle < 4.5e-08") == 2


def test_band_hold_runs_an_unsettled_point_again(tmp_path):
    cold = 545 * MHZ * 1.1 ** (np.arange(8) - 3)
    setup = Bench(tmp_path, {-40: cold, 125: 1.05 * cold})
    setup.drifting = {"t-40_c3_park"}
    osc.band_hold(setup)
    assert "osc_temp_park0_retry" in setup.decks and "* t-40_c3_park" in setup.decks["osc_temp_park0_retry"]
    assert "osc_temp_hold_retry" not in setup.decks


# one ngspice process for the runs of a bench

TOY = ["toy session", "v1 a 0 pulse(0 1 0 1p 1p 1 2)", "r1 a b 1k", "c1 b 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
       ".endc", ".end"]


class CpuFolder(Folder):
    cpu = 0.0


def test_session_runs_each_batch_in_one_process(tmp_path):
    setup = CpuFolder(tmp_path)
    with vcofixture.Session(setup, "toy", TOY) as session:
        session.run("first", ["* one", "tran 1p 2n", "wrdata one.txt v(b)", "destroy all"])
        first = measure_load(tmp_path / "one.txt")
        session.run("second", ["* two", "tran 1p 4n", "wrdata two.txt v(b)", "destroy all"])
        second = measure_load(tmp_path / "two.txt")
    assert first[-1] == pytest.approx(1 - np.exp(-2), rel=1e-3)
    assert second[-1] == pytest.approx(1 - np.exp(-4), rel=1e-3)
    log = (tmp_path / "toy.log").read_text()
    assert "wrdata one.txt" in log and "wrdata two.txt" in log
    assert setup.cpu > 0


def measure_load(path):
    from ladclk.measure import load_wrdata
    return load_wrdata(path, ["v(b)"])["v(b)"]


def test_session_removes_a_stale_record_and_fails_on_an_error(tmp_path):
    (tmp_path / "one.txt").write_text(" time v(b)\n 0 1\n")
    setup = CpuFolder(tmp_path)
    with pytest.raises((FixtureError, vcofixture.LoopError), match="ngspice failed"):
        with vcofixture.Session(setup, "toy", TOY) as session:
            session.run("first", ["* one", "tran 1p 2n", "wrdata one.txt v(nowhere)"])
    assert not (tmp_path / "one.txt").exists()


# a kicked point stops at the edge that ends its reading

CLOCK = ["toy clock", "v1 ckv 0 pulse(0 1 0.5n 20p 20p 0.48n 1n)", "r1 ckv 0 1k", ".control", "set wr_singlescale",
         "set wr_vecnames", ".endc", ".end"]


def test_kicked_point_stops_at_its_last_rising_edge(tmp_path):
    setup = CpuFolder(tmp_path)
    rises = vcofixture.READ_RISES
    with vcofixture.Session(setup, "clock", CLOCK) as session:
        session.run("long", ["* long", "set step = 10p", "set stop = 20n", *vcofixture.until_read(0.5),
                             "wrdata long.txt v(ckv)", "destroy all"])
        session.run("short", ["* short", "set step = 10p", "set stop = 4n", *vcofixture.until_read(0.5),
                              "wrdata short.txt v(ckv)", "destroy all"])
    from ladclk.measure import crossings, load_wrdata
    long = load_wrdata(tmp_path / "long.txt", ["v(ckv)"])
    edges = crossings(long["time"], long["v(ckv)"], 0.5, "rise")
    assert edges.size == rises
    assert edges[-1] == pytest.approx((rises - 0.5) * NS, abs=20e-12)
    assert long["time"][-1] - edges[-1] < 20e-12
    short = load_wrdata(tmp_path / "short.txt", ["v(ckv)"])
    assert short["time"][-1] == pytest.approx(4 * NS)
    assert crossings(short["time"], short["v(ckv)"], 0.5, "rise").size == 4


def test_only_a_kicked_point_with_no_settling_of_its_own_stops_at_its_edge():
    stopped = point_lines("c1_top", 1, 1.8, 0.9, "top", "1.2e-9", "1.25", kicked=True)
    assert "stop when v(ckv) ge 0.9000" in stopped and f"while rises < {vcofixture.READ_RISES}" in stopped
    retried = point_lines("c1_top", 1, 1.8, 0.9, "top", "1.2e-9", "1.25", vcofixture.LONG_SETTLE_TIME, kicked=True)
    assert "tran $step $stop 0 $step" in retried and not any(line.startswith("stop when") for line in retried)
