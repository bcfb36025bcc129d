import math
import tomllib
from pathlib import Path

import pytest

from ladclk import crossings
from ladclk.crossings import (CROSSINGS, Bench, Check, CrossingError, Result, bench_table, benches, document, judge,
                              parse_figures, row_check, simulated_extraction)

ROOT = Path(__file__).resolve().parents[1]
ROWS = tomllib.loads((ROOT / "signoff/ladclk.limits.toml").read_text())["spec"]


def offset_bench():
    checks = (Check("offset_ps", high=55, source="pump offset", absolute=True),
              Check("reset_ps", 150, 300, source="detector reset"))
    return Bench("deck", "pump", ("true",), ("offset_ps", "reset_ps", "r_kohm"), checks)


def result(figures, bench=None, crossing="ss_cold"):
    found = Result(bench or offset_bench(), crossing, Path("/nowhere"), dict(figures))
    found.cpu_s = figures.get("cpu_s", math.nan)
    return found


# figures

def test_figures_are_read_from_bench_output():
    text = "ngspice banner\nicp_ua = 1.971e+01\n  reset_ps = 292.0\nrun.sh: log in x\ncpu_s = 37.9\n"
    assert parse_figures(text) == {"icp_ua": 19.71, "reset_ps": 292.0, "cpu_s": 37.9}


def test_a_garbled_figure_fails():
    with pytest.raises(CrossingError, match="not a number"):
        parse_figures("reset_ps = 2.9e+0x2\n")


def test_a_figure_printed_twice_with_two_values_fails():
    with pytest.raises(CrossingError, match="printed twice"):
        parse_figures("reset_ps = 200\nreset_ps = 210\n")


# judging

def test_figures_inside_their_limits_pass():
    found = result({"offset_ps": -54.0, "reset_ps": 150.0, "r_kohm": 8.0})
    assert judge(found) == "pass"
    assert found.reasons == []


@pytest.mark.parametrize("figures, reason", [
    ({"offset_ps": -56.0, "reset_ps": 200.0, "r_kohm": 8.0}, "offset_ps = -56 against |offset_ps| at most 55"),
    ({"offset_ps": 56.0, "reset_ps": 200.0, "r_kohm": 8.0}, "offset_ps = 56 against |offset_ps| at most 55"),
    ({"offset_ps": 0.0, "reset_ps": 149.0, "r_kohm": 8.0}, "reset_ps = 149 against reset_ps from 150 to 300"),
    ({"offset_ps": 0.0, "reset_ps": 301.0, "r_kohm": 8.0}, "reset_ps = 301 against reset_ps from 150 to 300"),
])
def test_a_figure_outside_its_limit_misses(figures, reason):
    found = result(figures)
    assert judge(found) == "miss"
    assert found.reasons == [reason]


@pytest.mark.parametrize("figures", [
    {"offset_ps": 0.0, "reset_ps": 200.0},
    {"reset_ps": 200.0, "r_kohm": 8.0},
    {"offset_ps": math.nan, "reset_ps": 200.0, "r_kohm": 8.0},
])
def test_a_missing_figure_fails(figures):
    found = result(figures)
    assert judge(found) == "failed"
    assert "no figure" in found.reasons[0]


def test_a_run_that_stopped_stays_failed():
    found = result({"offset_ps": 0.0, "reset_ps": 200.0, "r_kohm": 8.0})
    found.reasons.append("exit 1: ngspice failed")
    assert judge(found) == "failed"


def test_rows_come_from_the_limits_file():
    assert row_check(ROWS, "tuning_low", "osc.cover_low_mhz") == Check("cover_low_mhz", high=480, source="row tuning_low")
    assert row_check(ROWS, "tuning_high", "osc.cover_high_mhz").low == 720
    assert row_check(ROWS, "divider_fastest", "divider.count_errors").high == 0


@pytest.mark.parametrize("name, figure, message", [
    ("no_such_row", "osc.cover_low_mhz", "0 rows"),
    ("tuning_low", "osc.cover_high_mhz", "judges osc.cover_low_mhz"),
])
def test_a_wrong_row_fails(name, figure, message):
    with pytest.raises(CrossingError, match=message):
        row_check(ROWS, name, figure)


def test_every_crossing_runs_every_block():
    names = {"divider", "startup", "osc", "cp_charge", "cp_pulse", "pfd_reset", "lpf_values", "buf_drive"}
    for crossing in CROSSINGS:
        found = benches(ROWS, crossing)
        assert {bench.name for bench in found} == names
        assert sorted(bench.icp for bench in found if bench.name == "cp_charge") == [20.89, 49.54]
        assert all(crossing in bench.command for bench in found if bench.command[0] == "bench/run.sh")
        assert {bench.name for bench in found if bench.extracted} == {"divider", "startup", "osc"}


def test_buffer_hold_follows_the_crossing_supply():
    hold = {crossing: next(bench for bench in benches(ROWS, crossing) if bench.name == "buf_drive").checks[0].high
            for crossing in CROSSINGS}
    assert hold == {"ss_cold": 171.0, "ff_hot": 171.0, "ss_rlow": 171.0, "ff_rhigh": 189.0}


# extraction

def test_a_run_on_the_extraction_is_accepted(tmp_path):
    (tmp_path / "ring.sp").write_text(f"title\n.include header.spice\n.include {crossings.EXTRACTED}\n.end\n")
    simulated_extraction(tmp_path)


@pytest.mark.parametrize("include, message", [
    (str(ROOT / "spice/ladclk_vco.spice"), "schematic"),
    ("other.spice", "does not include"),
])
def test_a_run_on_the_schematic_fails(tmp_path, include, message):
    (tmp_path / "ring.sp").write_text(f"title\n.include {crossings.EXTRACTED}\n.end\n")
    (tmp_path / "steps.sp").write_text(f"title\n.include {include}\n.end\n")
    with pytest.raises(CrossingError, match=message):
        simulated_extraction(tmp_path)


def test_a_run_with_no_deck_fails(tmp_path):
    with pytest.raises(CrossingError, match="no deck"):
        simulated_extraction(tmp_path)


# record

def test_table_puts_each_figure_under_its_name():
    passed = result({"offset_ps": -12.5, "reset_ps": 292.0, "r_kohm": 8.776, "cpu_s": 23.0})
    missed = result({"offset_ps": 60.0, "reset_ps": 200.0, "r_kohm": 8.0, "cpu_s": 1.0}, crossing="ff_hot")
    for found in (passed, missed):
        judge(found)
    lines = bench_table([passed, missed]).splitlines()
    assert lines[0] == "| Crossing | offset_ps | reset_ps | r_kohm | Verdict | cpu_s |"
    assert lines[2] == "| ss_cold | -12.5 | 292 | 8.776 | pass | 23 |"
    assert lines[3] == "| ff_hot | 60 | 200 | 8 | miss: offset_ps = 60 against \\|offset_ps\\| at most 55 | 1 |"


def test_table_shows_a_failed_run_without_figures():
    found = result({"reset_ps": 200.0})
    judge(found)
    assert bench_table([found]).splitlines()[2] == \
        "| ss_cold | - | 200 | - | failed: no figure offset_ps, r_kohm | - |"


def test_table_names_the_pump_current():
    bench = Bench("cp_charge", "pump", ("true",), ("q_fc",), icp=19.67)
    found = result({"q_fc": 0.3, "cpu_s": 38.0}, bench)
    judge(found)
    assert bench_table([found]).splitlines()[:3] == [
        "| Crossing | Icp (uA) | q_fc | Verdict | cpu_s |", "|---|---|---|---|---|", "| ss_cold | 19.67 | 0.3 | pass | 38 |"]


def test_document_counts_and_names_its_run():
    passed = result({"offset_ps": 1.0, "reset_ps": 200.0, "r_kohm": 8.0, "cpu_s": 10.0})
    failed = result({"reset_ps": 200.0, "cpu_s": 5.0}, crossing="ff_rhigh")
    for found in (passed, failed):
        judge(found)
    text = document([passed, failed], "The runs were made on commit abc1234.")
    assert "`make crossings`" in text and "commit abc1234" in text
    assert "Of 2 runs, 1 pass, 0 miss and 1 failed, for 15 s of CPU in all." in text
    assert "| ff_rhigh | ff | high | 1.89 | -40 |" in text
    assert "| deck | reset_ps from 150 to 300 | detector reset |" in text


def test_document_needs_results():
    with pytest.raises(CrossingError):
        document([], "run")


def test_a_used_run_folder_is_refused(tmp_path):
    (tmp_path / "old").mkdir()
    with pytest.raises(SystemExit, match="not empty"):
        crossings.main(["--folder", str(tmp_path), "--doc", str(tmp_path / "doc.md")])


def test_record_keeps_the_ramp_section(tmp_path):
    from ladclk.crossings import ramp_section
    from ladclk.drift import HEADING
    path = tmp_path / "crossings.md"
    assert ramp_section(path) == ""
    path.write_text("# Crossings\n\nold results\n\n" + HEADING + "\n\nLock holds.\n")
    assert ramp_section(path) == "\n" + HEADING + "\n\nLock holds.\n"
    path.write_text("# Crossings\n\nno ramp here\n")
    assert ramp_section(path) == ""
