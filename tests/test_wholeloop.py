import pytest

from ladclk import loop, wholeloop


def result(path, lock, agreement):
    path.write_text(f"whole_lock_error_ps = {lock}\nwhole_agreement_pct = {agreement}\ncpu_s = 100\n")
    return path


def test_tolerance_pair_within_limits(tmp_path):
    first = wholeloop.read_figures(result(tmp_path / "a.txt", 42.0, 7.5))
    second = wholeloop.read_figures(result(tmp_path / "b.txt", 50.5, 5.0))
    differences, over = wholeloop.tolerance_differences(first, second)
    assert differences == {"whole_lock_error_ps": pytest.approx(8.5), "whole_agreement_pct": pytest.approx(2.5)}
    assert over == []


@pytest.mark.parametrize("order", [0, 1])
def test_tolerance_pair_apart_fails_in_either_order(tmp_path, order):
    pair = [result(tmp_path / "a.txt", 109.2, 7.0), result(tmp_path / "b.txt", 42.0, 11.0)]
    if order:
        pair.reverse()
    with pytest.raises(loop.LoopError, match="whole_lock_error_ps, whole_agreement_pct differ"):
        wholeloop.agree(*pair)


def test_a_missing_figure_fails(tmp_path):
    first = tmp_path / "a.txt"
    first.write_text("whole_lock_error_ps = 40\n")
    with pytest.raises(loop.LoopError, match="no whole_agreement_pct"):
        wholeloop.agree(first, result(tmp_path / "b.txt", 40, 5))


@pytest.mark.parametrize("text, message", [("whole_lock_error_ps = fast\n", "not a number"),
                                           ("loop: crashed\n", "not a figure")])
def test_a_garbled_result_fails(tmp_path, text, message):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        wholeloop.read_figures(path)


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no result file"):
        wholeloop.read_figures(tmp_path / "none.txt")


def test_progress_reads_ngspice_reference_values():
    found = wholeloop.PROGRESS_VALUE.search(" Reference value :  1.23456e-07")
    assert float(found.group(1)) == pytest.approx(1.23456e-7)
