from pathlib import Path

import pytest

from ladclk import logic
from ladclk.logic import LogicError, parse_bench, parse_reset

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_bench_passing_log():
    failures, checks, failed = parse_bench(read("logic_bench_pass.log"))
    assert (failures, checks, failed) == (0, 641, [])


def test_bench_failing_log():
    failures, checks, failed = parse_bench(read("logic_bench_fail.log"))
    assert failures == 2
    assert checks == 789
    assert failed[1] == "FAIL ring -1.0% off: LOCK rose 3 times (at 212143.5 ns)"


def test_bench_without_final_count_fails():
    with pytest.raises(LogicError, match="0 final counts"):
        parse_bench(read("logic_bench_cut.log"))


def test_bench_count_disagreeing_with_its_lines_fails():
    with pytest.raises(LogicError, match="counts 1 failures but prints 2"):
        parse_bench(read("logic_bench_miscount.log"))


def test_bench_with_two_final_counts_fails():
    text = read("logic_bench_pass.log") + "logic bench: 641 checks, 0 failures\n"
    with pytest.raises(LogicError, match="2 final counts"):
        parse_bench(text)


def test_bench_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        parse_bench("logic bench: 0 checks, 0 failures\n")


def test_bench_empty_log_fails():
    with pytest.raises(LogicError, match="0 final counts"):
        parse_bench("")


def test_reset_unknown_outputs():
    unknown, failed = parse_reset(read("logic_reset_unknown.log"))
    assert unknown == 2
    assert failed[0] == "FAIL reset: PRDATA unknown after reset release"


def test_reset_clean():
    assert parse_reset("reset test: 0 outputs unknown\n") == (0, [])


def test_reset_garbled_count_fails():
    with pytest.raises(LogicError, match="0 final counts"):
        parse_reset("reset test: two outputs unknown\n")


def test_reset_count_without_its_lines_fails():
    with pytest.raises(LogicError, match="counts 3 unknown outputs but prints 0"):
        parse_reset("reset test: 3 outputs unknown\n")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(LogicError, match="iverilog is not installed"):
        logic.tool("iverilog")


def test_missing_trim_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(LogicError, match="ladclk_trim.svh is in none of"):
        logic.include_flags([])


def test_failed_tool_run_fails(tmp_path):
    with pytest.raises(LogicError, match="failed with exit code"):
        logic.run(["false"], tmp_path, "false")
    assert (tmp_path / "false.log").is_file()
