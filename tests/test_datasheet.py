import shutil
from pathlib import Path

import pytest

from ladclk import datasheet
from ladclk.datasheet import DatasheetError, fill, limits, table, values, worst

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def rows_and_figures():
    return limits(CASES / "rows.limits.toml"), values(CASES / "values.csv")


def test_each_corner_shows_its_worst_against_the_bound():
    rows, figures = rows_and_figures()
    lines = table(rows, figures)
    assert lines[0] == "| Row | Limit | tt | ss | View |"
    assert lines[2] == "| Lowest covered frequency | at most 480 MHz | 402.2 | 318.5 | extracted |"
    assert lines[3] == "| Highest covered frequency | at least 720 MHz | 760.5 | 741 | extracted |"


def test_a_model_row_names_the_model_and_an_empty_value_is_not_measured():
    rows, figures = rows_and_figures()
    assert table(rows, figures)[4] == "| Lock from reset release | at most 10 us | 6.3 | not measured | model of the schematic |"


@pytest.mark.parametrize("sense, expected", [("min", 1.0), ("max", 3.0)])
def test_worst_in_either_order(sense, expected):
    entries = [(3.0, "a", "x"), (1.0, "b", "x"), (None, "c", "x")]
    assert worst(entries, sense) == expected
    assert worst(entries[::-1], sense) == expected


def test_fill_replaces_only_the_rows(tmp_path):
    text = (CASES / "datasheet.md").read_text()
    out = fill(text, ["| a |"])
    assert "old rows" not in out and "| a |" in out
    assert out.startswith("# Datasheet") and out.endswith("Text after.\n")


def test_main_writes_the_table(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    datasheet.main(["--run", "CI run of commit abc1234", "--datasheet", str(sheet),
                    f"{CASES / 'rows.limits.toml'}={CASES / 'values.csv'}"])
    text = sheet.read_text()
    assert "Configuration rows, CI run of commit abc1234:" in text
    assert "| Highest covered frequency | at least 720 MHz | 760.5 | 741 | extracted |" in text


@pytest.mark.parametrize("content, message", [
    ("row,where,value,unit,netlist\ntuning_low,tt,3x1,MHz,extracted\n", "not a number"),
    ("row,where,value,unit,netlist\ntuning_low,tt,nan,MHz,extracted\n", "holds nan"),
    ("row,where,value,unit,netlist\ntuning_low,nokit,1,MHz,extracted\n", "unknown corner"),
    ("row,where\n", "no columns"),
    ("", "no columns"),
])
def test_garbled_values_fail(tmp_path, content, message):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(DatasheetError, match=message):
        values(path)


def test_missing_files_and_markers_fail(tmp_path):
    with pytest.raises(DatasheetError):
        values(tmp_path / "none.csv")
    with pytest.raises(DatasheetError):
        limits(tmp_path / "none.toml")
    with pytest.raises(DatasheetError, match="markers"):
        fill("no markers\n", ["| a |"])
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(DatasheetError, match="neither min nor max"):
        limits(bad)


def test_a_run_without_values_shows_every_row_without_one(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    rows = limits(CASES / "rows.limits.toml")
    lines = table(rows, values(path))
    assert lines[0] == "| Row | Limit | View |"
    assert lines[2] == "| Lowest covered frequency | at most 480 MHz | no value in this run |"


def test_each_pair_can_name_its_own_run(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    pair = f"{CASES / 'rows.limits.toml'}={CASES / 'values.csv'}"
    datasheet.main(["--run", "run A", "--run", "run B", "--datasheet", str(sheet), pair, pair])
    text = sheet.read_text()
    assert "Configuration rows, run A:" in text and "Configuration rows, run B:" in text
    with pytest.raises(SystemExit, match="3 runs named for 2 pairs"):
        datasheet.main(["--run", "a", "--run", "b", "--run", "c", "--datasheet", str(sheet), pair, pair])


def test_a_partly_drawn_bench_names_its_extracted_cell(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "ladclk_vco"\nlayout = "vco.gds"\n[[cell]]\nname = "ladclk_cp"\n'
                      '[[bench]]\nname = "osc"\ncell = ["ladclk_vco", "ladclk_cp"]\n'
                      '[[bench]]\nname = "model"\ncell = ["ladclk_cp"]\n')
    mixed = datasheet.bench_views(config)
    assert mixed == {"osc": "extracted ladclk_vco, other blocks schematic"}
    assert datasheet.view("osc", "schematic", mixed) == "extracted ladclk_vco, other blocks schematic"
    assert datasheet.view("model", "schematic", mixed) == "model of the schematic"
    assert datasheet.view("osc", "extracted", mixed) == "extracted"


def test_a_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[cell]\n")
    with pytest.raises(DatasheetError, match="configuration"):
        datasheet.bench_views(config)


def test_the_loop_rows_name_their_runs():
    mixed = {"loop": "extracted ladclk_vco, other blocks schematic"}
    settling = datasheet.view("loop", "schematic", mixed, "loop.lock_error_ps")
    short = datasheet.view("loop", "schematic", mixed, "loop.spur_dbc")
    assert settling.startswith("settling run: model oscillator and divider fitted to the extracted ladclk_vco")
    assert short == "short run of the whole transistor loop: extracted ladclk_vco, other blocks schematic"
    assert datasheet.view("loop", "schematic", mixed, "loop.cpu_s") == "extracted ladclk_vco, other blocks schematic"


def test_the_fifth_corner_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndivider_fastest,ff_hot,0,,schematic\n")
    assert values(path)["divider_fastest"]["ff_hot"] == [(0.0, "ff_hot", "schematic")]


def test_a_configuration_adds_its_own_rows_after_the_limits(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "ladclk_vco"\nlayout = "vco.gds"\n[[cell]]\nname = "ladclk_cp"\n'
                      '[[bench]]\nname = "model_held"\ncell = ["ladclk_vco", "ladclk_cp"]\n'
                      '[[spec]]\nname = "held_low"\nabout = "Least held bandwidth"\nfigure = "model_held.bw_min_mhz"\n'
                      'min = 1\nunit = "MHz"\n')
    figures = tmp_path / "values.csv"
    figures.write_text((CASES / "values.csv").read_text().rstrip("\n")
                       + "\nheld_low,tt,1.18,MHz,schematic\nheld_low,ss,1.03,MHz,schematic\n")
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    datasheet.main(["--run", "CI run of commit abc1234", "--datasheet", str(sheet), "--config", str(config),
                    f"{CASES / 'rows.limits.toml'}={figures}"])
    text = sheet.read_text()
    assert text.index("| Highest covered frequency |") < text.index("| Least held bandwidth |")
    assert ("| Least held bandwidth | at least 1 MHz | 1.18 | 1.03 | model of the extracted ladclk_vco, "
            "other blocks schematic |") in text

    # a configuration with no rows of its own adds none, while a limits file without rows fails
    empty = tmp_path / "empty.toml"
    empty.write_text('[[cell]]\nname = "ladclk_vco"\n')
    assert datasheet.limits(empty, required=False) == []
    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.limits(empty)
