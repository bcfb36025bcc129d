from types import SimpleNamespace

import numpy as np
import pytest

from ladclk import held
from ladclk.fit import BlockFit, park_choice
from ladclk.held import COLD, HOT, Case, HeldError
from ladclk.model import held_points, loop_figures

POINTS = np.array([0.45, 0.85, 1.25])


def ring_fit(temp, step, bottom=400e6, span=(0.70, 1.0, 1.30)):
    """Eight bands, each `step` above the last, band 0 centred on `bottom` / 0.70 at VPARK."""
    centre = bottom / span[0]
    bands = {band: (POINTS, np.array(span) * centre * step ** band) for band in range(8)}
    pump = {band: {code: (code + 1) / 16 * 40e-6 for code in (7, 31)} for band in range(8)}
    return BlockFit(corner="ss", vdd=1.71, temp=temp, vref=0.85, vpark=0.85, r=8e3, c1=66e-12, c2=4.1e-12,
                    pfd_reset_s=215e-12, pfd_delay_s=140e-12, bands=bands,
                    band_current={band: 40e-6 for band in range(8)}, pump_up=pump, pump_down=pump, park_ohm=730.0)


def ends(hot_scale=1.07):
    # the ring runs faster hot, so that a band chosen hot ends high in its window cold
    return {COLD: ring_fit(COLD, 1.10), HOT: ring_fit(HOT, 1.10, bottom=400e6 * hot_scale)}


def test_cases_hold_each_end_choice_at_both_ends():
    fits = ends()
    found = held.cases(fits)
    for ndiv in held.NDIVS:
        for chosen in held.ENDS:
            band = park_choice(fits[chosen], range(8), ndiv * 40e6)
            for at in held.ENDS:
                assert any(case.ndiv == ndiv and case.band == band and case.at == at for case in found)

    # one case for each N, band and temperature, a chosen one before a held one
    keys = [(case.ndiv, case.band, case.at) for case in found]
    assert len(keys) == len(set(keys))
    for case in found:
        if case.held:
            assert park_choice(fits[case.at], range(8), case.ndiv * 40e6) != case.band


def test_a_band_chosen_at_both_ends_is_never_marked_held():
    fits = {COLD: ring_fit(COLD, 1.10), HOT: ring_fit(HOT, 1.10)}
    assert not any(case.held for case in held.cases(fits))


def test_cases_refuse_a_missing_end():
    with pytest.raises(HeldError):
        held.cases({COLD: ring_fit(COLD, 1.10)})
    with pytest.raises(HeldError):
        held.cases({COLD: ring_fit(COLD, 1.10), 27.0: ring_fit(27.0, 1.10)})


@pytest.mark.parametrize("bottom, ndiv, end", [(400e6, 15, None), (389e6, 18, "top"), (478e6, 12, "bottom")])
def test_gain_points_span_the_locked_vctrl_inside_the_window(bottom, ndiv, end):
    fit = ring_fit(COLD, 1.10, bottom=bottom)
    case = Case(ndiv=ndiv, band=0, chosen=HOT, at=COLD)
    locked = fit.vctrl_for(0, ndiv * 40e6)
    first, second = held.gain_points(case, fit)
    assert second - first == pytest.approx(held.GAIN_SPAN)
    assert POINTS[0] <= first < second <= POINTS[-1]
    if end is None:
        assert (first + second) / 2 == pytest.approx(locked)
    elif end == "top":
        assert locked > POINTS[-1] - held.GAIN_SPAN / 2 and second == pytest.approx(POINTS[-1])
    else:
        assert locked < POINTS[0] + held.GAIN_SPAN / 2 and first == pytest.approx(POINTS[0])


def test_setup_at_rewrites_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n")
    setup = SimpleNamespace(header=header, folder=tmp_path, vdd=1.71)
    moved = held.setup_at(setup, COLD)
    assert moved.folder == tmp_path / "t-40"
    assert ".temp -40\n" in moved.header.read_text()
    assert ".temp 125" not in moved.header.read_text()
    assert setup.header == header and ".temp 125" in header.read_text()


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 125\n"])
def test_setup_at_refuses_a_header_without_one_temperature(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(HeldError):
        held.setup_at(SimpleNamespace(header=header, folder=tmp_path), HOT)


def test_shortfall_on_either_side_of_the_band():
    fit = ring_fit(COLD, 1.10)
    top, bottom = fit.curve(0).high, fit.curve(0).low
    assert held.shortfall_pct(fit, 0, top * 1.02) == pytest.approx(100 * (1 / 1.02 - 1))
    assert held.shortfall_pct(fit, 0, bottom * 0.97) == pytest.approx(-3.0)
    with pytest.raises(HeldError):
        held.shortfall_pct(fit, 0, (top + bottom) / 2)


def test_ring_gains_refuse_cases_at_another_temperature(tmp_path):
    fit = ring_fit(COLD, 1.10)
    assert held.ring_gains(SimpleNamespace(folder=tmp_path), fit, []) == ({}, 0.0)
    with pytest.raises(HeldError):
        held.ring_gains(SimpleNamespace(folder=tmp_path), fit, [Case(16, 3, COLD, HOT)])


def gains_for(fits, value):
    holding, _ = held.inside(fits, held.cases(fits))
    return {temp: {(case.ndiv, case.band): value for case in holding if case.held and case.at == temp}
            for temp in held.ENDS}


def fit_gain(fits, row):
    return fits[row["at"]].kvco(row["band"], row["ndiv"] * 40e6)


def test_held_points_take_the_ring_gain_of_a_held_band_and_name_the_worst_case():
    fits = ends()

    # held bands with a third of the fit's gain set the narrowest loop
    rows, _ = held_points(fits, gains_for(fits, 150e6), lambda ndiv, band: 12)
    assert all(row["kvco"] == (150e6 if row["at"] != row["chosen"] else fit_gain(fits, row)) for row in rows)
    narrow = min(rows, key=lambda row: row["bandwidth"])
    assert narrow["at"] != narrow["chosen"]
    figures = loop_figures(rows)
    assert figures["bw_min_mhz"] == pytest.approx(narrow["bandwidth"] / 1e6)
    assert (figures["bw_min_at_c"], figures["bw_min_chosen_c"]) == (narrow["at"], narrow["chosen"])

    # with five times the fit's gain they set the widest, and a band chosen where it runs the narrowest
    rows, _ = held_points(fits, gains_for(fits, 2500e6), lambda ndiv, band: 12)
    wide = max(rows, key=lambda row: row["bandwidth"])
    narrow = min(rows, key=lambda row: row["bandwidth"])
    assert wide["at"] != wide["chosen"] and narrow["at"] == narrow["chosen"]


def test_a_held_band_without_its_ring_gain_fails():
    fits = ends()
    gains = gains_for(fits, 300e6)
    dropped = next(iter(gains[COLD]))
    del gains[COLD][dropped]
    with pytest.raises(HeldError, match="no ring gain"):
        held_points(fits, gains, lambda ndiv, band: 12)


def test_a_band_that_misses_the_frequency_held_is_listed_not_judged():
    # hot runs 20% faster than cold, more than a band reaches above VPARK, so a band chosen hot misses
    # N x fref cold
    narrow = (0.85, 1.0, 1.15)
    fits = {COLD: ring_fit(COLD, 1.10, span=narrow), HOT: ring_fit(HOT, 1.10, bottom=480e6, span=narrow)}
    holding, outside = held.inside(fits, held.cases(fits))
    assert any(case.held for case in outside)
    for case in outside:
        assert not fits[case.at].holds(case.band, case.ndiv * 40e6)
    rows, missing = held_points(fits, gains_for(fits, 400e6), lambda ndiv, band: 12)
    assert missing == outside
    assert len(rows) == len(holding)
    assert not any((row["ndiv"], row["band"], row["at"]) == (case.ndiv, case.band, case.at)
                   for row in rows for case in outside)
