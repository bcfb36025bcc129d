import numpy as np
import pytest

from ladclk import loop, wholeloop
from ladclk.spicerun import LoopError, ngspice_failures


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
    with pytest.raises(LoopError, match="whole_lock_error_ps, whole_agreement_pct differ"):
        wholeloop.agree(*pair)


def test_a_missing_figure_fails(tmp_path):
    first = tmp_path / "a.txt"
    first.write_text("whole_lock_error_ps = 40\n")
    with pytest.raises(LoopError, match="no whole_agreement_pct"):
        wholeloop.agree(first, result(tmp_path / "b.txt", 40, 5))


@pytest.mark.parametrize("text, message", [("whole_lock_error_ps = fast\n", "not a number"),
                                           ("loop: crashed\n", "not a figure")])
def test_a_garbled_result_fails(tmp_path, text, message):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        wholeloop.read_figures(path)


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(LoopError, match="no result file"):
        wholeloop.read_figures(tmp_path / "none.txt")


def test_progress_reads_ngspice_reference_values():
    found = wholeloop.PROGRESS_VALUE.search(" Reference value :  1.23456e-07")
    assert float(found.group(1)) == pytest.approx(1.23456e-7)


class Place:
    vdd = 1.8
    corner = "tt"
    extracted = True

    def __init__(self, folder):
        self.folder = folder


class Model:
    kvco = 420e6

    def crossover(self):
        return 1.0e6

    def phase_margin(self):
        return 60.0


def square(time, edges, start_phase=0.0):
    """A 0 to 1.8 V clock rising at each of `edges`, high for the first half of every period."""
    phase = np.interp(time, edges, np.arange(edges.size), left=np.nan, right=np.nan)
    phase = np.where(np.isnan(phase), start_phase, phase)
    return np.where((phase % 1.0) < 0.5, 1.8, 0.0)


def whole_record(errors, ndiv=16, current=6e-3, first_count=18):
    """A record whose CKFB meets CKREF's first rise 10 ps late, counts `first_count` to its second
    rise and then lags CKREF by `errors`; the clocks run on one period past its end. Returns the
    record and the reference rises from the step on."""
    synced = 20e-9
    first = synced + 10e-12
    second = first + first_count * loop.TREF / ndiv
    stepped = second - errors[0] + loop.TREF * np.arange(errors.size + 1)
    ref = np.concatenate([[synced], stepped])
    fb = np.concatenate([[first], stepped + np.append(errors, errors[-1])])
    time = np.arange(0.0, ref[-2] + 10e-9, 5e-12)
    counts = [first_count] + [ndiv] * (fb.size - 2)
    out = np.concatenate([np.linspace(begin, end, count, endpoint=False)
                          for begin, end, count in zip(fb[:-1], fb[1:], counts)] + [fb[-1:]])
    return {"time": time, "v(ckref)": square(time, ref, 0.5), "v(ckfb)": square(time, fb, 0.5),
            "v(ckout)": square(time, out, 0.5), "v(vctrl)": np.full(time.size, 0.85),
            "i(vsup)": np.full(time.size, -current)}, stepped[:-1]


def test_the_whole_loop_figures_and_plot(tmp_path, monkeypatch):
    from ladclk import behavioural

    # edges on a 5 ps grid read within one step either way
    cycles = 60
    errors = 60e-12 + 2.4e-9 * np.exp(-np.arange(cycles) / 8.0)
    wave, ref = whole_record(errors)
    settle = 40 * loop.TREF
    asked = {}

    def phase_step(fit, ndiv, band, icp, vctrl, step, stop, folder, first_count=None):
        asked.update(vctrl=vctrl, step=step, first_count=first_count)
        count = 44
        return ref[:count] - ref[0] + 5e-9, errors[:count] + 30e-12

    monkeypatch.setattr(behavioural, "phase_step", phase_step)
    plot = tmp_path / "lock.png"
    figures = wholeloop.evaluate(Place(tmp_path), None, Model(), wave, 4, 16, 16, 0.85, 0.8465, settle, plot)
    assert figures["whole_lock_error_ps"] == pytest.approx(errors[-loop.MEASURE_CYCLES] * 1e12, abs=6)
    assert figures["step_ps"] == pytest.approx(2460, abs=6)
    assert figures["whole_agreement_pct"] == pytest.approx(30 / 2460 * 100, abs=0.3)
    assert figures["whole_power_mw"] == pytest.approx(6e-3 * 1.8 * 1e3)
    assert figures["first_count"] == 18 and figures["step_count"] == 16 and asked["first_count"] is None
    assert asked["vctrl"] == pytest.approx(0.8465) and asked["step"] == pytest.approx(2.46e-9, abs=6e-12)
    assert plot.stat().st_size > 10000


def test_a_model_shorter_than_the_settling_window_fails(tmp_path, monkeypatch):
    from ladclk import behavioural

    errors = 2.4e-9 * np.exp(-np.arange(60) / 8.0)
    wave, ref = whole_record(errors)
    monkeypatch.setattr(behavioural, "phase_step", lambda *args, **kwargs: (ref[:10], errors[:10]))
    with pytest.raises(LoopError, match="the model gives 10 reference edges"):
        wholeloop.evaluate(Place(tmp_path), None, Model(), wave, 4, 16, 16, 0.85, 0.8465, 40 * loop.TREF)


def test_the_loop_deck_feeds_vdda_through_the_given_supply(tmp_path):
    place = Place(tmp_path)
    place.preamble = lambda title: [title]
    default = loop.loop_deck(place, 2, 14, 16, 0.85, None, 10e-12, "loop", "loop.txt").splitlines()
    whole = loop.loop_deck(place, 2, 14, 16, 0.85, None, 10e-12, "loop", "loop.txt", supply=1e-3).splitlines()
    assert "rsup vsup vdda 1" in default
    assert [line for line in whole if line.startswith("rsup")] == ["rsup vsup vdda 0.001"]


class Stop(Exception):
    pass


def test_every_deck_of_the_whole_loop_takes_its_supply(tmp_path, monkeypatch):
    from ladclk import trim

    class LoopModel:
        kvco = 420e6

        def settle_time(self, step, residual):
            return 1.6e-6

        def phase_step_error(self, step, times):
            return np.array([5e-12])

    class Fit:
        def vctrl_for(self, band, target):
            return 0.85

        def loop(self, ndiv, band, icp):
            return LoopModel()

    class Start:
        frequency = 640e6

        def ic_line(self, instance):
            return f".ic v({instance}.nf)=0.867 v({instance}.pf)=0.795"

    place = Place(tmp_path)
    place.preamble = lambda title: [title]
    taken = {}

    def running_start(setup, fit, band, target, options, supply):
        taken["lines"] = supply
        return Start(), 0.851

    def converged_preset(setup, band, icp, ndiv, vctrl, start, options, supply):
        taken["preset"] = supply
        return vctrl, 0

    def first_rises(setup, band, icp, ndiv, vctrl, start, options, supply):
        taken["edge"] = supply
        return np.array([12e-9, 37e-9])

    def run_with_progress(folder, name, text, stop, label):
        taken["deck"] = [line for line in text.splitlines() if line.startswith("rsup")]
        raise Stop

    monkeypatch.setattr(wholeloop, "Setup", lambda folder: place)
    monkeypatch.setattr(loop, "characterise", lambda setup, target: (Fit(), 2))
    monkeypatch.setattr(trim, "icp_for", lambda ndiv, band: 14)
    monkeypatch.setattr(loop, "running_start", running_start)
    monkeypatch.setattr(loop, "converged_preset", converged_preset)
    monkeypatch.setattr(wholeloop, "first_rises", first_rises)
    monkeypatch.setattr(wholeloop, "run_with_progress", run_with_progress)
    with pytest.raises(Stop):
        wholeloop.run(16, tmp_path, 1e-4)
    assert taken == {"lines": 1e-3, "preset": 1e-3, "edge": 1e-3, "deck": ["rsup vsup vdda 0.001"]}
    assert wholeloop.SUPPLY_OHMS == 1e-3


def test_the_reference_meets_the_first_rise_and_steps_at_the_second():
    assert wholeloop.step_falls([10e-9, 38e-9], 110e-9) == pytest.approx([10e-9, 35.5e-9, 60.5e-9, 85.5e-9])
    assert wholeloop.step_falls([10e-9, 38e-9], 111e-9)[-1] == pytest.approx(110.5e-9)


@pytest.mark.parametrize("rises", [[10e-9, 12e-9], [38e-9, 10e-9]])
def test_rises_without_room_for_the_step_fail(rises):
    with pytest.raises(LoopError, match="no room for the step"):
        wholeloop.step_falls(rises, 110e-9)


@pytest.mark.parametrize("edges, expected", [([12e-9, 37e-9, 62e-9], [12e-9, 37e-9]), ([12e-9], None)])
def test_the_first_two_feedback_rises(tmp_path, monkeypatch, edges, expected):
    place = Place(tmp_path)
    place.preamble = lambda title: [title]
    time = np.arange(0.0, wholeloop.RISES_STOP, 5e-12)
    wave = {"time": time, "v(ckfb)": square(time, np.array(edges + [edges[-1] + 25e-9]), 0.5),
            "v(vctrl)": np.full(time.size, 0.85), "i(vsup)": np.full(time.size, -3e-3)}
    if len(edges) == 1:
        wave["v(ckfb)"] = np.where(time < edges[0], 0.0, 1.8)
    monkeypatch.setattr(wholeloop, "run_ngspice", lambda folder, name, text: 1.0)
    monkeypatch.setattr(loop.measure, "load_wrdata", lambda path, names: wave)
    if expected is None:
        with pytest.raises(LoopError, match="CKFB rises 1 times"):
            wholeloop.first_rises(place, 2, 14, 16, 0.85, None, [], 1e-3)
    else:
        rises = wholeloop.first_rises(place, 2, 14, 16, 0.85, None, [], 1e-3)
        assert rises == pytest.approx(expected, abs=5e-12)


def held_record(time, edges):
    """A prerun's record: CKFB rising at `edges`, VCTRL and the supply current held."""
    return {"time": time, "v(ckfb)": square(time, edges, 0.5), "v(vctrl)": np.full(time.size, 0.85),
            "i(vsup)": np.full(time.size, -3e-3)}


def test_a_first_rise_that_moves_with_the_reference_on_it_fails(tmp_path, monkeypatch):
    place = Place(tmp_path)
    place.preamble = lambda title: [title]
    time = np.arange(0.0, wholeloop.RISES_STOP, 5e-12)
    waves = [np.array([12e-9, 42e-9, 72e-9]), np.array([12.1e-9, 37e-9, 62e-9])]
    decks = []

    def run_ngspice(folder, name, text):
        decks.append(text)
        return 1.0

    def load_wrdata(path, names):
        return held_record(time, waves[len(decks) - 1])

    monkeypatch.setattr(wholeloop, "run_ngspice", run_ngspice)
    monkeypatch.setattr(loop.measure, "load_wrdata", load_wrdata)
    with pytest.raises(LoopError, match="first rise moved"):
        wholeloop.first_rises(place, 2, 14, 16, 0.85, None, [], 1e-3)
    assert "pwl(" not in decks[0] and "pwl(" in decks[1]


def test_the_second_rise_comes_from_the_run_synced_on_the_first(tmp_path, monkeypatch):
    place = Place(tmp_path)
    place.preamble = lambda title: [title]
    time = np.arange(0.0, wholeloop.RISES_STOP, 5e-12)
    waves = [np.array([12e-9, 42e-9, 72e-9]), np.array([12e-9, 37e-9, 62e-9])]
    runs = []
    monkeypatch.setattr(wholeloop, "run_ngspice", lambda folder, name, text: runs.append(name) or 1.0)
    monkeypatch.setattr(loop.measure, "load_wrdata", lambda path, names: held_record(time, waves[len(runs) - 1]))
    assert wholeloop.first_rises(place, 2, 14, 16, 0.85, None, [], 1e-3) == pytest.approx([12e-9, 37e-9], abs=5e-12)
    assert runs == ["prerun", "synced"]


def test_sync_hold_follows_the_step():
    assert wholeloop.SYNC_HOLD == pytest.approx(25e-12)


@pytest.mark.parametrize("synced", [3.9161e-9, 3.9171e-9 + 24e-12, 3.9171e-9 - 24e-12])
def test_first_rises_inside_the_hold_pass(synced):
    wholeloop.check_sync(3.9171e-9, synced)


@pytest.mark.parametrize("synced", [3.9171e-9 + 26e-12, 3.9171e-9 - 40e-12, 4.5e-9])
def test_first_rises_outside_the_hold_stop_the_run(synced):
    with pytest.raises(LoopError, match="CKFB's first rise moved from 3.9171 to .* with the reference on it"):
        wholeloop.check_sync(3.9171e-9, synced)
