from types import SimpleNamespace

import numpy as np
import pytest

from ladclk import fit as fitting
from ladclk import held
from ladclk.fit import BlockFit
from ladclk.held import COLD, HOT, Case, Gain, HeldError
from ladclk.model import ModelError, case_label, held_points, loop_figures

POINTS = np.array([0.45, 0.85, 1.25])
ROOM = 27.0
FREF = 40e6


def ring_fit(temp, step, bottom=400e6, span=(0.70, 1.0, 1.30)):
    """Eight bands, each `step` above the last, band 0 centred on `bottom` / 0.70 at VPARK."""
    centre = bottom / span[0]
    bands = {band: (POINTS, np.array(span) * centre * step ** band) for band in range(8)}
    pump = {band: {code: (code + 1) / 16 * 40e-6 for code in (7, 31)} for band in range(8)}
    return BlockFit(corner="ss", vdd=1.71, temp=temp, vref=0.85, vpark=0.85, r=8e3, c1=66e-12, c2=4.1e-12,
                    pfd_reset_s=215e-12, pfd_delay_s=140e-12, bands=bands,
                    band_current={band: 40e-6 for band in range(8)}, pump_up=pump, pump_down=pump, park_ohm=730.0)


def ring_fits(hot_scale=1.07, span=(0.70, 1.0, 1.30)):
    # the ring runs faster hot, so that a band chosen hot ends high in its window cold
    middle = (1 + hot_scale) / 2
    return {COLD: ring_fit(COLD, 1.10, span=span), ROOM: ring_fit(ROOM, 1.10, bottom=400e6 * middle, span=span),
            HOT: ring_fit(HOT, 1.10, bottom=400e6 * hot_scale, span=span)}


def park(fit):
    return {band: fit.frequency(band, fit.vpark) for band in range(8)}


def found_cases(fits):
    return held.cases(held.choices({temp: park(fit) for temp, fit in fits.items()}))


def rising_park(counts, ndiv=15):
    """Ring frequencies at VPARK that give the search these counts at N x fref."""
    return {code: (value + 0.5) * ndiv * FREF / held.COUNT_CYCLES for code, value in counts.items()}


# count and search

def test_counts_take_the_whole_periods_in_the_gate_or_one_more():
    assert held.counts(15 * FREF, 15, FREF) == (32, 33)
    assert held.counts(15 * FREF * 0.999, 15, FREF) == (31, 32)
    assert held.counts(15 * FREF * 33 / 32, 15, FREF) == (33, 34)
    assert held.counts(15 * FREF * 33.99 / 32, 15, FREF) == (33, 34)
    assert held.counts(12 * FREF * 1.5, 12, FREF) == (48, 49)


def single_search(counted):
    """ladclk_ctrl's search over one count a code ({code: count}), written out step by step."""
    trial, step, best, measured = held.SEARCH_START, 0, None, set()
    while True:
        result = counted[trial]
        measured.add(trial)
        distance = abs(result - held.TARGET_COUNT)
        if best is None or distance < best[0] or (distance == best[0] and trial > best[1]):
            best = (distance, trial)
        if step == 0:
            following = 2 if result > held.TARGET_COUNT else 6
        else:
            following = trial - 1 if result > held.TARGET_COUNT else trial + 1
        if step == 3 or (step == 2 and (following not in held.BANDS or following in measured)):
            return best[1]
        trial, step = following, step + 1


def test_search_halves_then_ends_where_the_neighbour_was_measured():
    # 4 fast, 2 slow, 3 fast: code 2 was measured, so no fourth step; code 2 counting 31 and code 3
    # counting 34 leaves code 2 nearest
    counts = {4: 40, 2: 30, 3: 33}
    assert held.search(rising_park(counts), 15, FREF) == (2, 3)


def test_search_ends_on_the_neighbour_step():
    # 4, 2 and 1 all fast, so the last step runs code 0, which counts nearest 32
    counts = {0: 31, 1: 34, 2: 37, 4: 44}
    assert held.search(rising_park(counts), 15, FREF) == (0,)

    # and keeps code 1 where code 0 counts further off
    counts[0] = 28
    assert held.search(rising_park(counts), 15, FREF) == (1,)


@pytest.mark.parametrize("counts, codes", [({4: 31, 6: 35, 5: 33}, (4, 5)), ({4: 33, 2: 29, 3: 31}, (3, 4))])
def test_search_ties_go_to_the_higher_code(counts, codes):
    # the higher code of each pair is the tie's (31 and 33, one off 32 each); the lower is taken where
    # the higher counts one more, or the lower counts 32
    assert held.search(rising_park(counts), 15, FREF) == codes


def test_search_refuses_a_code_never_run():
    with pytest.raises(HeldError, match="code 0"):
        held.search(rising_park({1: 34, 2: 37, 4: 44}), 15, FREF)
    with pytest.raises(HeldError, match="code 4"):
        held.search(rising_park({code: 32 for code in range(8) if code != 4}), 15, FREF)


def test_search_of_a_rising_ring_takes_the_end_of_every_way_of_counting():
    rng = np.random.default_rng(7)
    for _ in range(40):
        frequencies = np.cumsum(rng.uniform(20e6, 120e6, 8)) + rng.uniform(300e6, 700e6)
        parked = dict(enumerate(frequencies))
        for ndiv in held.NDIVS:
            options = {code: held.counts(value, ndiv, FREF) for code, value in parked.items()}
            ends = set()
            for ways in range(2 ** 8):
                ends.add(single_search({code: options[code][(ways >> code) & 1] for code in options}))
            assert held.search(parked, ndiv, FREF) == tuple(sorted(ends))

            # counted the same way at every code, the search takes the code nearest the target count
            for way in (0, 1):
                counted = {code: options[code][way] for code in options}
                nearest = min(counted, key=lambda code: (abs(counted[code] - held.TARGET_COUNT), -code))
                assert nearest in ends


def test_choices_search_every_ratio_at_every_temperature():
    fits = ring_fits()
    chosen = held.choices({temp: park(fit) for temp, fit in fits.items()})
    assert set(chosen) == set(fits)
    for temp, fit in fits.items():
        assert set(chosen[temp]) == set(held.NDIVS)
        assert all(chosen[temp][ndiv] == held.search(park(fit), ndiv, FREF) for ndiv in held.NDIVS)

    # the faster ring hot takes a lower code for some N
    assert any(chosen[HOT][ndiv][0] < chosen[COLD][ndiv][0] for ndiv in held.NDIVS)


# cases

def test_cases_hold_each_temperature_choice_at_every_temperature():
    chosen = {temp: {ndiv: (3,) for ndiv in held.NDIVS} for temp in held.TEMPS}
    chosen[COLD][15], chosen[ROOM][15], chosen[HOT][15] = (5,), (4,), (4,)
    chosen[HOT][17] = (3, 4)
    found = held.cases(chosen)

    # one case for each N, band and temperature
    keys = [(case.ndiv, case.band, case.at) for case in found]
    assert len(keys) == len(set(keys))
    for ndiv in held.NDIVS:
        bands = {band for temp in held.TEMPS for band in chosen[temp][ndiv]}
        assert {(case.band, case.at) for case in found if case.ndiv == ndiv} == {
            (band, at) for band in bands for at in held.TEMPS}

    # held exactly where the search took another band, naming a temperature that took it
    for case in found:
        assert case.held == (case.band not in chosen[case.at][case.ndiv])
        assert case.band in chosen[case.chosen][case.ndiv]
    assert {(case.band, case.chosen, case.at) for case in found if case.ndiv == 15} == {
        (5, COLD, COLD), (5, COLD, ROOM), (5, COLD, HOT), (4, ROOM, COLD), (4, ROOM, ROOM), (4, HOT, HOT)}

    # both codes that the search can take hot are cases, band 4 held at -40 and 27 C
    assert {(case.band, case.chosen, case.at) for case in found if case.ndiv == 17} == {
        (3, COLD, COLD), (3, ROOM, ROOM), (3, HOT, HOT), (4, HOT, COLD), (4, HOT, ROOM), (4, HOT, HOT)}


def test_a_band_chosen_at_every_temperature_is_never_marked_held():
    chosen = {temp: {ndiv: (ndiv - 12,) for ndiv in held.NDIVS} for temp in held.TEMPS}
    found = held.cases(chosen)
    assert len(found) == len(held.NDIVS) * len(held.TEMPS)
    assert not any(case.held for case in found)


def test_cases_from_the_search_over_three_temperatures():
    fits = ring_fits()
    found = found_cases(fits)
    assert {case.at for case in found} == set(held.TEMPS)
    assert any(case.held for case in found)
    for case in found:
        assert case.held == (case.band not in held.search(park(fits[case.at]), case.ndiv, FREF))


def test_cases_refuse_no_temperatures():
    with pytest.raises(HeldError):
        held.cases({})


# setup

def test_setup_at_rewrites_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    setup = SimpleNamespace(header=header, folder=tmp_path, vdd=1.71)
    moved = held.setup_at(setup, COLD)
    assert moved.folder == tmp_path / "t-40"
    assert ".temp -40\n" in moved.header.read_text()
    assert ".temp 125" not in moved.header.read_text()
    assert ".param vdd=1.71\n" in moved.header.read_text() and moved.vdd == 1.71
    assert setup.header == header and ".temp 125" in header.read_text()


def test_setup_at_rewrites_the_supply_too(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp 27\n.param vdd=1.71\n.option seed=1\n")
    setup = SimpleNamespace(header=header, folder=tmp_path, vdd=1.71)
    moved = held.setup_at(setup, HOT, vdd=1.89)
    assert moved.folder == tmp_path / "v1.89_t125"
    text = moved.header.read_text()
    assert ".temp 125\n" in text and ".param vdd=1.89\n" in text
    assert ".param vdd=1.71" not in text and ".option seed=1" in text
    assert moved.vdd == 1.89 and setup.vdd == 1.71
    assert (moved.folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert ".param vdd=1.71" in header.read_text()


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=1.71\n", ".temp 27\n.temp 125\n.param vdd=1.71\n",
                                  "* no supply\n.temp 27\n", ".temp 27\n.param vdd=1.71\n.param vdd=1.89\n"])
def test_setup_at_refuses_a_header_without_one_temperature_and_supply(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(HeldError):
        held.setup_at(SimpleNamespace(header=header, folder=tmp_path, vdd=1.71), HOT, vdd=1.89)


def test_held_fit_spans_the_codes_the_search_takes(monkeypatch):
    calls = []

    def characterize(setup, **options):
        calls.append(options)
        return "fit"

    monkeypatch.setattr(fitting, "characterize", characterize)
    chosen = {COLD: {12: (2,), 18: (5, 6)}, ROOM: {12: (1,), 18: (4,)}, HOT: {12: (1,), 18: (3,)}}
    assert held.held_fit(SimpleNamespace(), chosen) == "fit"
    assert calls == [{"bands": range(1, 7), "kick": False, "reach": held.FIT_REACH}]


# ring gain

@pytest.mark.parametrize("bottom, ndiv, end", [(400e6, 15, None), (389e6, 18, "top"), (478e6, 12, "bottom")])
def test_gain_points_span_the_centre_inside_the_window(bottom, ndiv, end):
    fit = ring_fit(COLD, 1.10, bottom=bottom)
    locked = fit.vctrl_for(0, ndiv * FREF)
    first, second = held.gain_points(fit, 0, locked)
    assert second - first == pytest.approx(held.GAIN_SPAN)
    assert POINTS[0] <= first < second <= POINTS[-1]
    if end is None:
        assert (first + second) / 2 == pytest.approx(locked)
    elif end == "top":
        assert locked > POINTS[-1] - held.GAIN_SPAN / 2 and second == pytest.approx(POINTS[-1])
    else:
        assert locked < POINTS[0] + held.GAIN_SPAN / 2 and first == pytest.approx(POINTS[0])


def test_gain_points_clamp_a_centre_outside_the_window():
    fit = ring_fit(COLD, 1.10)
    assert held.gain_points(fit, 3, 1.6) == pytest.approx((POINTS[-1] - held.GAIN_SPAN, POINTS[-1]))
    assert held.gain_points(fit, 3, 0.1) == pytest.approx((POINTS[0], POINTS[0] + held.GAIN_SPAN))


def test_lock_estimate_between_the_runs_that_bracket_the_target():
    runs = [(1.2, 600e6), (0.9, 480e6), (1.04, 520e6), (1.0, 500e6)]
    assert held.lock_estimate(runs, 510e6) == pytest.approx(1.02)
    assert held.lock_estimate(runs, 540e6) == pytest.approx(1.08)
    assert held.lock_estimate(runs, 520e6) == pytest.approx(1.04)


def test_lock_estimate_extrapolates_from_the_two_runs_nearest_the_target():
    runs = [(0.8, 400e6), (1.04, 520e6), (1.0, 500e6)]
    assert held.lock_estimate(runs, 540e6) == pytest.approx(1.08)
    assert held.lock_estimate(runs, 380e6) == pytest.approx(0.76)
    assert held.lock_estimate(runs[::-1], 540e6) == pytest.approx(1.08)


def fake_ring(monkeypatch, ring, cpu=1.5):
    """Ring runs read from `ring(band, VCTRL, round)` in place of ngspice; returns the decks' names."""
    names = []

    def run(folder, name, deck):
        names.append(name)
        return cpu

    def read(setup, fit, pairs):
        return {key: [(vctrl, ring(key[1], vctrl, len(names))) for vctrl in pair] for key, pair in pairs.items()}

    monkeypatch.setattr(held, "run_ngspice", run)
    monkeypatch.setattr(held, "gain_deck", lambda setup, fit, pairs: "")
    monkeypatch.setattr(held, "read_pairs", read)
    return names


def linear_ring(fit, scale):
    # the fixture's bands are straight, so the ring is the fit's line carried past the window
    def ring(band, vctrl, number):
        curve = fit.curve(band)
        slope = (curve.high - curve.low) / (POINTS[-1] - POINTS[0])
        return scale * (curve.low + slope * (vctrl - POINTS[0]))
    return ring


def test_ring_gains_recentre_a_pair_that_misses_the_lock(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    ring = linear_ring(fit, 1.03)
    names = fake_ring(monkeypatch, ring)
    cases = [Case(15, 0, HOT, COLD), Case(16, 1, COLD, COLD)]
    gains, cpu = held.ring_gains(SimpleNamespace(folder=tmp_path), fit, cases)
    assert set(gains) == {(15, 0), (16, 1)}
    assert names == ["held_gain", "held_gain2"] and cpu == pytest.approx(3.0)
    for (ndiv, band), found in gains.items():
        assert found.rounds == 2
        assert ring(band, found.vctrl, 0) == pytest.approx(ndiv * FREF)
        assert found.kvco == pytest.approx(ring(band, 1.0, 0) - ring(band, 0.0, 0))
        assert abs(found.vctrl - fit.vctrl_for(band, ndiv * FREF)) > held.GAIN_SPAN / 2


def test_ring_gains_take_the_first_pair_that_spans_the_lock(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    names = fake_ring(monkeypatch, linear_ring(fit, 1.0))
    gains, cpu = held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(15, 0, COLD, COLD)])
    assert names == ["held_gain"] and cpu == pytest.approx(1.5)
    assert gains[(15, 0)].rounds == 1
    assert gains[(15, 0)].vctrl == pytest.approx(fit.vctrl_for(0, 15 * FREF))
    assert gains[(15, 0)].kvco == pytest.approx(fit.kvco(0, 15 * FREF))


def test_ring_gains_keep_the_end_pair_for_a_lock_past_the_window(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    ring = linear_ring(fit, 0.95)
    fake_ring(monkeypatch, ring)
    gains, _ = held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(18, 0, HOT, COLD)])
    found = gains[(18, 0)]
    assert found.rounds == 2
    assert found.vctrl > POINTS[-1]
    assert ring(0, found.vctrl, 0) == pytest.approx(18 * FREF)


def test_ring_gains_refuse_a_falling_ring(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    fake_ring(monkeypatch, lambda band, vctrl, number: 900e6 - 100e6 * vctrl)
    with pytest.raises(HeldError, match="falls"):
        held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(15, 0, HOT, COLD)])


def test_ring_gains_fail_where_the_lock_keeps_moving(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    rising = linear_ring(fit, 1.0)
    fake_ring(monkeypatch, lambda band, vctrl, number: rising(band, vctrl, number) * (1 + 0.05 * number))
    with pytest.raises(HeldError, match="moved outside"):
        held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(15, 0, HOT, COLD)])


def test_ring_gains_refuse_cases_at_another_temperature(tmp_path):
    fit = ring_fit(COLD, 1.10)
    assert held.ring_gains(SimpleNamespace(folder=tmp_path), fit, []) == ({}, 0.0)
    with pytest.raises(HeldError):
        held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(16, 3, COLD, HOT)])


def test_gain_takes_the_ring_gain_of_every_case():
    gains = {(15, 2): Gain(310e6, 0.9, 1), (16, 2): Gain(290e6, 1.1, 2)}
    assert held.gain(Case(15, 2, COLD, COLD), gains) == 310e6
    assert held.gain(Case(16, 2, HOT, COLD), gains) == 290e6
    with pytest.raises(HeldError, match="no ring gain"):
        held.gain(Case(17, 2, COLD, COLD), gains)


def test_shortfall_on_either_side_of_the_band():
    fit = ring_fit(COLD, 1.10)
    top, bottom = fit.curve(0).high, fit.curve(0).low
    assert held.shortfall_pct(fit, 0, top * 1.02) == pytest.approx(100 * (1 / 1.02 - 1))
    assert held.shortfall_pct(fit, 0, bottom * 0.97) == pytest.approx(-3.0)
    with pytest.raises(HeldError):
        held.shortfall_pct(fit, 0, (top + bottom) / 2)


# loop over the cases

def gains_for(fits, found, held_kvco):
    """The fit's own gain for a band chosen where it runs, and `held_kvco` for a held one."""
    holding, _ = held.inside(fits, found)
    gains = {temp: {} for temp in fits}
    for case in holding:
        fit = fits[case.at]
        kvco = held_kvco if case.held else fit.kvco(case.band, case.ndiv * FREF)
        gains[case.at][(case.ndiv, case.band)] = Gain(kvco, fit.vctrl_for(case.band, case.ndiv * FREF), 1)
    return gains


def loads_for(fits, gains, extra_c2=0.0, pump=1.0):
    """The fit's own filter at every case, with `extra_c2` on C2, and its pump times `pump`."""
    return {temp: {key: held.AtLock(fits[temp].r, fits[temp].c1, fits[temp].c2 + extra_c2, pump) for key in found}
            for temp, found in gains.items()}


def test_held_points_take_the_ring_gain_of_every_case_and_name_the_worst():
    fits = ring_fits()
    found = found_cases(fits)

    # held bands with a third of the fit's gain set the narrowest loop
    gains = gains_for(fits, found, 150e6)
    rows, _ = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    assert all(row["kvco"] == gains[row["at"]][(row["ndiv"], row["band"])].kvco for row in rows)
    narrow = min(rows, key=lambda row: row["bandwidth"])
    assert narrow["at"] != narrow["chosen"]
    figures = loop_figures(rows)
    assert figures["bw_min_mhz"] == pytest.approx(narrow["bandwidth"] / 1e6)
    assert (figures["bw_min_at_c"], figures["bw_min_chosen_c"]) == (narrow["at"], narrow["chosen"])

    # with five times the fit's gain they set the widest, and a band chosen where it runs the narrowest
    gains = gains_for(fits, found, 2500e6)
    rows, _ = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    wide = max(rows, key=lambda row: row["bandwidth"])
    narrow = min(rows, key=lambda row: row["bandwidth"])
    assert wide["at"] != wide["chosen"] and narrow["at"] == narrow["chosen"]


def test_held_points_judge_only_the_cases_given():
    fits = ring_fits()
    found = [case for case in found_cases(fits) if case.at == ROOM]
    gains = gains_for(fits, found, 300e6)
    rows, outside = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    assert {row["at"] for row in rows} == {ROOM}
    assert len(rows) + len(outside) == len(found)


@pytest.mark.parametrize("held_case", [True, False])
def test_a_case_without_its_ring_gain_fails(held_case):
    fits = ring_fits()
    found = found_cases(fits)
    gains = gains_for(fits, found, 300e6)
    dropped = next(case for case in held.inside(fits, found)[0] if case.held == held_case)
    loads = loads_for(fits, gains)
    del gains[dropped.at][(dropped.ndiv, dropped.band)]
    with pytest.raises(HeldError, match="no ring gain"):
        held_points(fits, gains, loads, found, lambda ndiv, band: 12)


def test_a_case_without_its_admittance_fails():
    fits = ring_fits()
    found = found_cases(fits)
    gains = gains_for(fits, found, 300e6)
    loads = loads_for(fits, gains)
    dropped = next(case for case in held.inside(fits, found)[0] if case.held)
    del loads[dropped.at][(dropped.ndiv, dropped.band)]
    with pytest.raises(ModelError, match="no pump or admittance"):
        held_points(fits, gains, loads, found, lambda ndiv, band: 12)


def test_the_load_on_vctrl_lowers_every_margin():
    # the ring's steering gate and the pump's sensing line on VCTRL lower the filter's pole
    fits = ring_fits()
    found = found_cases(fits)
    gains = gains_for(fits, found, 300e6)
    bare, _ = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    loaded, _ = held_points(fits, gains, loads_for(fits, gains, 0.4e-12), found, lambda ndiv, band: 12)
    assert len(bare) == len(loaded)
    for plain, heavy in zip(bare, loaded):
        assert heavy["c2"] == pytest.approx(plain["c2"] + 0.4e-12)
        assert heavy["margin"] < plain["margin"]


def test_the_pump_at_the_lock_scales_the_loop_gain():
    fits = ring_fits()
    found = found_cases(fits)
    gains = gains_for(fits, found, 300e6)
    plain, _ = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    weak, _ = held_points(fits, gains, loads_for(fits, gains, pump=0.9), found, lambda ndiv, band: 12)
    for bare, scaled in zip(plain, weak):
        assert scaled["icp_a"] == pytest.approx(0.9 * fits[bare["at"]].pump_current(12, bare["band"]))
        assert scaled["crossover"] < bare["crossover"] and scaled["bandwidth"] < bare["bandwidth"]


def test_case_labels_name_both_temperatures():
    assert case_label(15, 4, COLD, HOT) == "n15_b4_cm40_at125"
    assert case_label(12, 0, ROOM, COLD) == "n12_b0_c27_atm40"


def test_a_band_that_misses_the_frequency_held_is_listed_not_judged():
    # hot runs 20% faster than cold, more than a band reaches above VPARK, so a band chosen hot misses
    # N x fref cold
    fits = ring_fits(hot_scale=1.20, span=(0.85, 1.0, 1.15))
    found = found_cases(fits)
    holding, outside = held.inside(fits, found)
    assert any(case.held for case in outside)
    for case in outside:
        assert not fits[case.at].holds(case.band, case.ndiv * FREF)
    gains = gains_for(fits, found, 400e6)
    rows, missing = held_points(fits, gains, loads_for(fits, gains), found, lambda ndiv, band: 12)
    assert missing == outside
    assert len(rows) == len(holding)
    assert not any((row["ndiv"], row["band"], row["at"]) == (case.ndiv, case.band, case.at)
                   for row in rows for case in outside)


# pump and filter with its loads at each lock

def lock_log(gains, wanted, up, down):
    lines = []
    for index, key in enumerate(sorted(gains)):
        lines += [f"fit lock{index}_up = {up[key]:.10g}", f"fit lock{index}_dn = {down[key]:.10g}"]
        for point, frequency in enumerate(held.LOAD_FREQUENCIES):
            value = fitting.lpf_admittance(frequency, *wanted[key])
            lines += [f"fit lock{index}_f{point} = {frequency:.10g}", f"fit lock{index}_re{point} = {value.real:.10g}",
                      f"fit lock{index}_im{point} = {value.imag:.10g}"]
    return "\n".join(lines) + "\n"


def test_at_locks_fit_each_case_from_its_own_analysis(tmp_path, monkeypatch):
    # two cases, each read with its own C2 (the filter and a load that the fit takes into C2) and pump
    fit = ring_fit(COLD, 1.10)
    gains = {(15, 2): Gain(300e6, 0.95, 1), (18, 3): Gain(285e6, 1.06, 1)}
    wanted = {(15, 2): (8e3, 42e-12, 2.0e-12), (18, 3): (8e3, 42e-12, 2.2e-12)}
    up = {(15, 2): 0.97 * 13 / 16 * 40e-6, (18, 3): 1.02 * 13 / 16 * 40e-6}
    down = {(15, 2): 0.95 * 13 / 16 * 40e-6, (18, 3): 1.00 * 13 / 16 * 40e-6}
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        (folder / f"{name}.log").write_text(lock_log(gains, wanted, up, down))
        return 2.0

    monkeypatch.setattr(held, "run_ngspice", run)
    monkeypatch.setattr(held, "lock_deck", lambda setup, locks: repr(sorted(locks.items())))
    found, cpu = held.at_locks(SimpleNamespace(folder=tmp_path), fit, gains, lambda ndiv, band: 12)
    assert cpu == 2.0 and len(decks) == 1
    assert decks[0] == repr([((15, 2), (0.95, 12)), ((18, 3), (1.06, 12))])
    for key, (r, c1, c2) in wanted.items():
        assert (found[key].r, found[key].c1, found[key].c2) == pytest.approx((r, c1, c2), rel=1e-6)
    assert found[(15, 2)].pump == pytest.approx(0.96)
    assert found[(18, 3)].pump == pytest.approx(1.01)


def test_at_locks_fail_on_a_missing_reading_or_a_pump_that_gives_nothing(tmp_path, monkeypatch):
    fit = ring_fit(COLD, 1.10)
    gains = {(15, 2): Gain(300e6, 0.95, 1)}
    wanted = {(15, 2): (8e3, 42e-12, 2.0e-12)}
    monkeypatch.setattr(held, "lock_deck", lambda setup, locks: "")

    def run_with(text):
        def run(folder, name, deck):
            (folder / f"{name}.log").write_text(text)
            return 1.0
        monkeypatch.setattr(held, "run_ngspice", run)

    run_with("fit lock0_f0 = 1000\n")
    with pytest.raises(fitting.FitError, match="printed no"):
        held.at_locks(SimpleNamespace(folder=tmp_path), fit, gains, lambda ndiv, band: 12)
    run_with(lock_log(gains, wanted, {(15, 2): 30e-6}, {(15, 2): -1e-9}))
    with pytest.raises(HeldError, match="pump gives"):
        held.at_locks(SimpleNamespace(folder=tmp_path), fit, gains, lambda ndiv, band: 12)


def test_lock_deck_holds_vctrl_at_each_lock_with_its_band_and_icp(tmp_path):
    setup = fitting.hand_setup("tt", tmp_path)
    deck = held.lock_deck(setup, {(15, 2): (0.95, 12), (18, 3): (1.06, 5)})
    assert "xlpf vctrl 0 ladclk_lpf" in deck and "xcp vdda 0" in deck and "xvco vdda 0" in deck
    assert "vwin" not in deck
    assert deck.count("ac dec 1 1000 1e+08") == 2
    first, second = deck.split("alter vctl dc = ")[1:]
    assert first.startswith("0.95000") and second.startswith("1.06000")

    # band 2 at ICP 12, then band 3 at ICP 5, each set before its own runs
    cases = deck.split(".control")[1].split("ac dec")
    assert "alter vband0 dc = 0\nalter vband1 dc = 1.8\nalter vband2 dc = 0" in cases[0]
    assert "\n".join(f"alter vicp{bit} dc = {level}" for bit, level in enumerate((0, 0, 1.8, 1.8, 0))) in cases[0]
    assert "alter vband0 dc = 1.8\nalter vband1 dc = 1.8\nalter vband2 dc = 0" in cases[1]
    assert "\n".join(f"alter vicp{bit} dc = {level}" for bit, level in enumerate((1.8, 0, 1.8, 0, 0))) in cases[1]

    # each side alone, then both idle for the analysis
    assert cases[0].index("alter vup dc = 1.8\nalter vupb dc = 0\nop") < cases[0].index("alter vup dc = 0")
    assert cases[0].index("alter vdn dc = 1.8\nalter vdnb dc = 0\nop") < cases[0].index("alter vdn dc = 0")
    assert cases[0].rstrip().endswith("alter vdn dc = 0\nalter vdnb dc = 1.8\ndestroy all")
    for name, level in (("up", 0), ("upb", 1.8), ("dn", 0), ("dnb", 1.8)):
        assert f"v{name} {name}_supply 0 dc {level}" in deck


def test_a_loop_without_its_lock_readings_takes_the_fit_alone():
    fit = ring_fit(COLD, 1.10)
    bare = held.loop(fit, 15, 2, 12, 300e6)
    read = held.loop(fit, 15, 2, 12, 300e6, held.AtLock(fit.r, fit.c1, fit.c2 + 0.4e-12, 0.97))
    assert (bare.r, bare.c1, bare.c2, bare.icp) == (fit.r, fit.c1, fit.c2, fit.pump_current(12, 2))
    assert read.c2 == pytest.approx(fit.c2 + 0.4e-12) and read.icp == pytest.approx(0.97 * bare.icp)
