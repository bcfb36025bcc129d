import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladclk import divider
from ladclk.divider import (
    BINS,
    HELD_CODES,
    STEP_PAIRS,
    DividerError,
    allowed_ratios,
    change_offsets,
    check_pauses,
    clock_check,
    code_events,
    covered_bins,
    offsets_hit,
    period_counts,
    plan,
    ratio_for,
    second_ends,
    steps_deck,
    targets,
    wrong_periods,
)
from ladclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PS = 1e-12


def clock(counts, delay=0.3 * NS, period=1 * NS, lead=20):
    """CKV edges, and CKFB edges launched `delay` after every count-th CKV edge."""
    ckv = np.arange(lead + sum(counts) + 40) * period
    launching = lead + np.concatenate([[0], np.cumsum(counts)])
    return ckv, ckv[launching] + delay


# counting

def test_counts_steady_ratio():
    ckv, ckfb = clock([16] * 6)
    assert period_counts(ckv, ckfb).tolist() == [16] * 6


def test_counts_one_short_and_a_ratio_of_three():
    ckv, ckfb = clock([16, 15, 16, 3, 13, 18])
    assert period_counts(ckv, ckfb).tolist() == [16, 15, 16, 3, 13, 18]


def test_counts_delay_near_a_whole_ckv_period():
    # the delay wanders across a CKV edge, which must not move an edge between periods
    ckv, ckfb = clock([16] * 6, delay=0.99 * NS)
    ckfb = ckfb + np.array([0, 30, -30, 25, -25, 0, 20]) * PS
    assert period_counts(ckv, ckfb).tolist() == [16] * 6


def test_counts_scale_with_ckv_period():
    ckv, ckfb = clock([12, 18], period=0.77 * NS, delay=0.5 * NS)
    assert period_counts(ckv, ckfb).tolist() == [12, 18]


@pytest.mark.parametrize("change, message", [
    (lambda ckv, ckfb: (ckv, ckfb[:1]), "at least 2"),
    (lambda ckv, ckfb: (ckv[:1], ckfb), "at least 2"),
    (lambda ckv, ckfb: (ckv, ckfb[::-1]), "does not rise"),
    (lambda ckv, ckfb: (ckv[25:], ckfb), "reach outside"),
    (lambda ckv, ckfb: (ckv, np.append(ckfb, ckv[-1] + 1 * NS)), "reach outside"),
    (lambda ckv, ckfb: (ckv, ckfb + np.array([0, 0, 0.4, 0]) * NS), "cannot be told"),
    (lambda ckv, ckfb: (ckv, np.where(np.arange(4) == 2, np.nan, ckfb)), "not finite"),
])
def test_counts_garbled(change, message):
    ckv, ckfb = clock([16, 16, 16])
    with pytest.raises(MeasurementError, match=message):
        period_counts(*change(ckv, ckfb))


# ndiv changes

def bit_waves(codes, times, skew=20 * PS, step=5 * PS, stop=100 * NS, vdd=1.8):
    """Five NDIV bits, stepping from codes[i] to codes[i + 1] at times[i], bit b
    late by b * skew, with 50 ps ramps."""
    t = np.arange(0, stop, step)
    waves = []
    for bit in range(5):
        corners, values = [0.0], [(codes[0] >> bit) & 1]
        for at, code in zip(times, codes[1:]):
            start = at + bit * skew
            corners += [start, start + 50 * PS]
            values += [values[-1], (code >> bit) & 1]
        corners.append(stop)
        values.append(values[-1])
        waves.append(vdd * np.interp(t, corners, values))
    return t, waves


def test_events_all_five_bits_flip_once():
    t, waves = bit_waves([15, 16, 15], [10 * NS, 40 * NS])
    initial, events = code_events(t, waves, 0.9)
    assert initial == 15
    assert [(old, new) for _, _, old, new in events] == [(15, 16), (16, 15)]
    first, last, _, _ = events[0]
    assert first == pytest.approx(10 * NS + 25 * PS, abs=1 * PS)
    assert last == pytest.approx(10 * NS + 80 * PS + 25 * PS, abs=1 * PS)


def test_events_twelve_to_eighteen_and_back():
    t, waves = bit_waves([0, 12, 18, 12], [5 * NS, 30 * NS, 60 * NS])
    initial, events = code_events(t, waves, 0.9)
    assert initial == 0
    assert [(old, new) for _, _, old, new in events] == [(0, 12), (12, 18), (18, 12)]


def test_events_glitch_back_to_the_old_code_is_dropped():
    t, waves = bit_waves([15, 31, 15], [10 * NS, 10.3 * NS])
    assert code_events(t, waves, 0.9) == (15, [])


def test_events_garbled():
    t, waves = bit_waves([15, 16], [10 * NS])
    with pytest.raises(MeasurementError, match="5 are needed"):
        code_events(t, waves[:4], 0.9)
    with pytest.raises(MeasurementError, match="does not rise"):
        code_events(t[::-1], waves, 0.9)


# judging the periods

EDGES = np.arange(0, 12) * 16 * NS


def event(at, old, new):
    return (at, at + 50 * PS, old, new)


def test_allowed_around_one_change():
    allowed = allowed_ratios(EDGES, 15, [event(EDGES[3] + 10 * NS, 15, 16)])
    assert allowed[:3] == [{15}] * 3
    assert allowed[3:5] == [{15, 16}] * 2
    assert allowed[5:] == [{16}] * 6


@pytest.mark.parametrize("offset, free", [(-1 * PS, 3), (1 * PS, 4)])
def test_allowed_change_at_the_edge_of_a_count(offset, free):
    # a change just before an end of count belongs to the period that it ends
    allowed = allowed_ratios(EDGES, 12, [event(EDGES[4] + offset, 12, 18)])
    assert allowed[free - 1] == {12}
    assert allowed[free] == allowed[free + 1] == {12, 18}
    assert allowed[free + 2] == {18}


def test_allowed_changes_two_counts_apart():
    # the next change's own period must still hold the first change's new ratio
    events = [event(EDGES[2] + 3 * NS, 15, 16), event(EDGES[4] + 3 * NS, 16, 15)]
    allowed = allowed_ratios(EDGES, 15, events)
    assert allowed[2:4] == [{15, 16}] * 2
    assert allowed[4] == {16}
    assert allowed[5] == {15, 16}
    assert allowed[6:] == [{15}] * 5


def test_allowed_clamps_codes():
    allowed = allowed_ratios(EDGES, 0, [event(EDGES[3] + 1 * NS, 0, 31)])
    assert allowed[0] == {12}
    assert allowed[3] == {12, 18}
    assert allowed[-1] == {18}
    assert [ratio_for(code) for code in (0, 11, 12, 16, 18, 19, 31)] == [12, 12, 12, 16, 18, 18, 18]


def test_allowed_refuses_changes_too_close():
    events = [event(EDGES[2] + 3 * NS, 15, 16), event(EDGES[3] + 3 * NS, 16, 15)]
    with pytest.raises(MeasurementError, match="too close"):
        allowed_ratios(EDGES, 15, events)


def test_allowed_refuses_a_change_that_the_record_does_not_settle():
    with pytest.raises(MeasurementError, match="before the change"):
        allowed_ratios(EDGES, 15, [event(EDGES[-2] + 1 * NS, 15, 16)])


@pytest.mark.parametrize("old, new", [(15, 16), (16, 15), (12, 18), (18, 12)])
def test_wrong_periods_late_load(old, new):
    # the new ratio appears a period late, in either direction of the step
    allowed = allowed_ratios(EDGES, old, [event(EDGES[3] + 12 * NS, old, new)])
    ratios = [old] * 5 + [old] + [new] * 5
    assert wrong_periods(ratios, allowed) == [5]
    assert wrong_periods([old] * 5 + [new] * 6, allowed) == []


def test_wrong_periods_ratio_of_three():
    allowed = allowed_ratios(EDGES, 15, [event(EDGES[3] + 12 * NS, 15, 16)])
    assert wrong_periods([15, 15, 15, 3, 28, 16, 16, 16, 16, 16, 16], allowed) == [3, 4]


def test_wrong_periods_needs_one_ratio_a_period():
    allowed = allowed_ratios(EDGES, 16, [])
    with pytest.raises(MeasurementError, match="10 ratios for 11 periods"):
        wrong_periods([16] * 10, allowed)


# offsets and coverage

def test_offsets_share_of_the_holding_period():
    events = [event(-2 * NS, 0, 12), event(EDGES[2] + 4 * NS, 12, 18), event(EDGES[6] + 12 * NS, 18, 12)]
    assert change_offsets(EDGES, events) == [(12, 18, pytest.approx(0.25)), (18, 12, pytest.approx(0.75))]


def test_covered_bins():
    assert covered_bins((np.arange(16) + 0.5) / 16) == 16
    assert covered_bins([0.01, 0.02, 0.99]) == 2
    assert covered_bins([]) == 0
    with pytest.raises(MeasurementError, match="outside 0 to 1"):
        covered_bins([0.5, 1.0])


# offsets reached

def spread(old, new, shares):
    return [(old, new, share) for share in shares]


def test_offsets_hit_every_bin_in_every_direction():
    centres = targets()
    offsets = []
    for a, b in STEP_PAIRS:
        offsets += spread(a, b, centres) + spread(b, a, centres)
    hit, hits = offsets_hit(offsets)
    assert hit == BINS
    assert set(hits) == {(15, 16), (16, 15), (12, 18), (18, 12)}


@pytest.mark.parametrize("short", [(15, 16), (16, 15), (12, 18), (18, 12)])
def test_offsets_hit_is_the_worst_direction(short):
    # one direction misses the last five bins, whichever it is
    centres = targets()
    offsets = []
    for a, b in STEP_PAIRS:
        for old, new in ((a, b), (b, a)):
            offsets += spread(old, new, centres[:11] if (old, new) == short else centres)
    hit, hits = offsets_hit(offsets)
    assert hit == 11
    assert hits[short] == 11
    assert sorted(hits.values()) == [11, 16, 16, 16]


def test_offsets_hit_ignores_other_steps_and_counts_a_missing_direction_as_none():
    offsets = spread(15, 16, targets()) + spread(17, 12, targets())
    hit, hits = offsets_hit(offsets)
    assert hit == 0
    assert hits[(15, 16)] == 16 and hits[(16, 15)] == 0


# schedule

def test_targets_are_bin_centres():
    shares = targets()
    assert len(shares) == BINS
    assert shares[0] == pytest.approx(1 / 32) and shares[-1] == pytest.approx(31 / 32)
    assert covered_bins(shares) == BINS


def test_plan_meets_every_bin_in_both_directions_and_holds_the_other_codes():
    changes = plan()
    codes = [STEP_PAIRS[0][0]] + [code for code, _, _ in changes]
    steps = {}
    for (old, new), (_, share, held) in zip(zip(codes, codes[1:]), changes):
        steps.setdefault((old, new), []).append(share)
        assert held >= 2
    for a, b in STEP_PAIRS:
        for old, new in ((a, b), (b, a)):
            assert covered_bins(steps[(old, new)]) == BINS
    held = [code for code, _, counts in changes if counts > 2]
    assert held == list(HELD_CODES)
    assert set(codes) >= set(range(12, 19))


@pytest.mark.parametrize("old, new, lengths, beyond", [
    (15, 16, [30, 31, 32], 23), (16, 15, [30, 31, 32], 23),
    (12, 18, [24, 30, 36], 21), (18, 12, [24, 30, 36], 21),
    (0, 15, [24, 27, 30], 19.5), (17, 31, [34, 35, 36], 26), (16, 16, [32], 24),
])
def test_second_ends(old, new, lengths, beyond):
    assert second_ends(old, new) == (lengths, beyond)


# the clock

def buffered(frequency, stop=40 * NS, step=10 * PS, low=0.0, high=1.8):
    """A clock with straight 50 ps edges from `low` to `high`."""
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1
    ramp = 50 * PS * frequency
    level = np.where(phase < 0.5, np.clip(phase / ramp, 0, 1), np.clip(1 - (phase - 0.5) / ramp, 0, 1))
    return time, low + (high - low) * level


def test_clock_check_reads_the_clock():
    time, ckv = buffered(1800e6)
    assert clock_check(time, ckv, 1.8, 1800e6, 1 * NS) == pytest.approx(1800e6, rel=1e-4)


@pytest.mark.parametrize("made, asked", [(900e6, 1800e6), (1800e6, 900e6), (1800e6, 1804e6), (1804e6, 1800e6)])
def test_clock_check_refuses_another_frequency(made, asked):
    time, ckv = buffered(made)
    with pytest.raises(MeasurementError, match="not the"):
        clock_check(time, ckv, 1.8, asked, 1 * NS)


@pytest.mark.parametrize("low, high", [(0.3, 1.8), (0.0, 1.5)])
def test_clock_check_refuses_a_short_swing(low, high):
    time, ckv = buffered(1500e6, low=low, high=high)
    with pytest.raises(MeasurementError, match="not rail to rail"):
        clock_check(time, ckv, 1.8, 1500e6, 1 * NS)


def test_clock_check_finds_one_short_period():
    time, ckv = buffered(1500e6)
    weak = (time > 19.9 * NS) & (time < 20.6 * NS)
    ckv[weak] = np.minimum(ckv[weak], 1.2)
    with pytest.raises(MeasurementError, match="not rail to rail"):
        clock_check(time, ckv, 1.8, 1500e6, 1 * NS)


@pytest.mark.parametrize("ckv", [np.zeros(4000), np.full(4000, np.nan)])
def test_clock_check_garbled(ckv):
    time = np.arange(4000) * 10 * PS
    with pytest.raises(MeasurementError):
        clock_check(time, ckv, 1.8, 1500e6, 1 * NS)


class DeckSetup:
    vdd = 1.8
    header = Path("header.spice")
    netlists = [Path("cells.spice")]


def test_steps_deck_clocks_the_divider_from_a_kit_buffer(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text, names, codes = steps_deck(DeckSetup(), 1500e6, "steps.txt")
    lines = text.splitlines()
    assert "vclock clock_source 0 sin(0.9 0.9 1.5e+09 0 0 90)" in lines
    assert "rclock clock_source clock_in 50" in lines
    assert "xclock clock_in 0 0 vdda vdda ckv sky130_fd_sc_hd__clkbuf_4" in lines
    assert not [line for line in lines if line.split()[-1:] == ["ladclk_vco"]]
    assert [line for line in lines if line.startswith(".tran ")][0].split()[1] == "6.667e-11"
    assert "let period = 6.66666667e-10" in lines
    drivers = [line for line in lines if line.startswith("xndiv")]
    assert [line.split()[0] for line in drivers] == [f"xndiv{bit}_drv" for bit in range(5)]
    assert {line.split()[-1] for line in drivers} == {"sky130_fd_sc_hd__inv_1"}
    assert not [line for line in lines if "dfrtn" in line]
    assert "alter @vndiv0[pwl] = [ 0 1.8 $&launch 1.8 $&rising 0 ]" in lines
    assert codes[0] == STEP_PAIRS[0][0] and len(codes) == len(plan()) + 1


# the step run judged end to end

RAMP = 30 * PS


def pulses(rises, width, stop):
    """Level of a signal that rises at each time of `rises` and falls `width` later."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + RAMP, rise + width, rise + width + RAMP]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.array(times + [stop]), np.array(levels + [0.0])


def behavioural_steps(codes, frequency, late=None, long_period=None):
    """Waves of a divider that takes NDIV from its change to the count after next, or to
    the next count when the change comes in the first half of a count.

    late: the change of this index reaches the divider one count after the last that the
    judge allows.
    long_period: the period of this index counts one CKV period too many.
    """
    period = 1 / frequency
    delay = 0.3 * NS
    changes = [(2 + 3 * index, 0.2 + 0.6 * (index % 2)) for index in range(len(codes))]
    ratio, starts, ndiv = 12, [5], []
    effective = {}
    for index, ((counted, share), code) in enumerate(zip(changes, codes)):
        effective[counted + (3 if index == late else 1 if share < 0.5 else 2)] = ratio_for(code)
    for number in range(changes[-1][0] + 5):
        ratio = effective.get(number, ratio)
        starts.append(starts[-1] + ratio + (number == long_period))
    edges = (np.arange(starts[-1] + 8) + 0.25) * period
    stop = edges[-1] + period
    ckfb = edges[starts] + delay
    old = 0
    for (counted, share), code in zip(changes, codes):
        at = ckfb[counted] + share * (ckfb[counted + 1] - ckfb[counted])
        ndiv.append((at, old, code))
        old = code

    time = np.arange(0, stop, period / 20)
    waves = [np.interp(time, *pulses(edges, period / 2, stop)), np.interp(time, *pulses(ckfb, 4 * period, stop))]
    for bit in range(5):
        points = [(0.0, 0.0)]
        for at, before, after in ndiv:
            points += [(at + 10 * PS * bit, (before >> bit) & 1), (at + 10 * PS * bit + 100 * PS, (after >> bit) & 1)]
        points.append((stop, points[-1][1]))
        waves.append(np.interp(time, *zip(*points)))
    return time, 1.8 * np.array(waves)


SHORT_PLAN = [(16, 0.5, 2), (15, 0.5, 2), (18, 0.5, 2), (12, 0.5, 2), (13, 0.5, 5)]


def judged(monkeypatch, tmp_path, **fault):
    frequency = 1e9
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setattr(divider, "plan", lambda: SHORT_PLAN)
    codes = [STEP_PAIRS[0][0]] + [code for code, _, _ in SHORT_PLAN]

    def run(folder, name, text, expected=()):
        time, waves = behavioural_steps(codes, frequency, **fault)
        np.savetxt(folder / f"{name}.txt", np.column_stack([time, waves.T]), fmt="%.9e",
                   header=" ".join(["time", "v(ckv)", "v(ckfb)"] + [f"v(ndiv{bit})" for bit in range(5)]),
                   comments="")
        (folder / f"{name}.log").write_text(pauses("doAnalyses: pause requested"))
        return 0.0

    monkeypatch.setattr(divider, "run_ngspice", run)
    setup = DeckSetup()
    setup.folder, setup.cpu, setup.header = tmp_path, 0.0, tmp_path / "header.spice"
    setup.header.write_text(".temp 27\n")
    ratios, allowed, _, measured = divider.judge(setup, frequency)
    assert measured == pytest.approx(frequency, rel=1e-4)
    return wrong_periods(ratios, allowed), ratios


def test_judge_passes_a_divider_that_loads_in_time(monkeypatch, tmp_path):
    wrong, ratios = judged(monkeypatch, tmp_path)
    assert wrong == []
    assert set(ratios) == {15, 16, 18, 12, 13}


@pytest.mark.parametrize("fault", [{"late": 1}, {"late": 4}, {"long_period": 4}, {"long_period": 20}])
def test_judge_catches_a_divider_that_miscounts(monkeypatch, tmp_path, fault):
    wrong, _ = judged(monkeypatch, tmp_path, **fault)
    assert len(wrong) == 1


# pauses of the closed-loop run

def pauses(*endings):
    lines = ["Note: Dynamic gmin stepping completed"]
    for number, ending in enumerate(endings, start=1):
        lines += [f"{number} : condition met: stop  when time > {number}e-08", ending, "", "run simulation interrupted"]
    return "\n".join(lines) + "\n"


def test_pauses_counted():
    assert check_pauses(pauses(*["doAnalyses: pause requested"] * 3)) == 3


def test_pauses_take_the_stale_limit_at_the_first_stop_only():
    stale = "doAnalyses: Too many iterations without convergence"
    assert check_pauses(pauses(stale, "doAnalyses: pause requested")) == 2
    with pytest.raises(DividerError, match="stop 2"):
        check_pauses(pauses("doAnalyses: pause requested", stale))


@pytest.mark.parametrize("log, message", [
    ("", "never stopped"),
    (pauses("doAnalyses: pause requested") + "doAnalyses: Timestep too small\n", "failed"),
    (pauses("doAnalyses: pause requested", "Note: something else"), "stop 2"),
])
def test_pauses_garbled(log, message):
    with pytest.raises(DividerError, match=message):
        check_pauses(log)


def hand_run(**settings):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "LADCLK_VCO"}
    environment.update(settings, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "ladclk.divider"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_by_hand_needs_the_extraction():
    result = hand_run()
    assert result.returncode != 0
    assert "LADCLK_VCO" in result.stderr
    assert result.stdout == ""


def test_bench_by_hand_refuses_the_schematic(tmp_path):
    result = hand_run(LADCLK_VCO=str(ROOT / "spice/ladclk_vco.spice"), LADCLK_FOLDER=str(tmp_path))
    assert result.returncode != 0
    assert "is the schematic, not its extraction" in result.stderr
    assert "count_errors" not in result.stdout
