import math
import re
from concurrent.futures import Future

import numpy as np
import pytest

from ladclk import held, trim
from ladclk.fit import BlockFit
from ladclk.trim import (Entry, Generator, Point, TrimError, band_gain, calfail_bounds, centred_code, entry,
                         headroom, icp_for, nearest_code, reach, render_svh, render_table, room,
                         with_bounds)

POINTS = np.array([0.446, 0.846, 1.246])


def flat_fit(band_current=47e-6, scale=None, frequencies=(430e6, 600e6, 760e6), corner="tt"):
    """Eight identical bands, so that only the band current tells them apart."""
    scale = scale or {}
    bands = {band: (POINTS, np.array(frequencies)) for band in range(8)}
    currents = {band: band_current * scale.get(band, 1.0) for band in range(8)}
    pump = {band: {code: (code + 1) / 16 * currents[band] for code in (7, 31)} for band in range(8)}
    return BlockFit(corner=corner, vdd=1.8, temp=27.0, vref=0.846, vpark=0.846, r=8e3, c1=66e-12, c2=4.1e-12,
                    pfd_reset_s=215e-12, pfd_delay_s=140e-12, bands=bands, band_current=currents,
                    pump_up=pump, pump_down=pump, park_ohm=730.0)


def test_nearest_code_on_a_log_scale():
    # 0.6 and 2.4 are equally far from 1.2 on a log scale, 0.8 is nearer than 2.0 and 2.0 nearer than 0.7
    assert nearest_code([0.8e6, 2.0e6], 1.2e6) == 0
    assert nearest_code([2.0e6, 0.8e6], 1.2e6) == 1
    assert nearest_code([0.7e6, 2.0e6], 1.2e6) == 1
    assert nearest_code([0.6e6, 2.4e6], 1.2e6) == 0


@pytest.mark.parametrize("values, target", [([], 1.2e6), ([1e6], 0.0), ([0.0, -1.0], 1.2e6)])
def test_nearest_code_refuses_garbled_input(values, target):
    with pytest.raises(TrimError):
        nearest_code(values, target)


def test_centred_code_takes_the_geometric_middle_of_the_corners():
    # crossovers rise 10% a code; one corner runs at twice the gain of the other
    low = [0.5e6 * 1.1 ** code for code in range(32)]
    high = [2 * value for value in low]
    code = centred_code([low, high], 1.2e6)
    assert low[code] < 1.2e6 < high[code]
    assert math.sqrt(low[code] * high[code]) == pytest.approx(1.2e6, rel=0.05)

    # the same with the corners in the other order
    assert centred_code([high, low], 1.2e6) == code

    # a single corner alone lands on the target, not on the pair's middle
    alone = centred_code([low], 1.2e6)
    assert low[alone] == pytest.approx(1.2e6, rel=0.05)
    assert alone != code


def test_centred_code_on_unequal_gains_in_both_orders():
    # three corners at gains 1, 1.5 and 3: the middle of the lowest and highest sets the code
    base = [0.4e6 * 1.08 ** code for code in range(32)]
    curves = [[gain * value for value in base] for gain in (1.0, 1.5, 3.0)]
    code = centred_code(curves, 1.2e6)
    assert 1.2e6 / math.sqrt(3) == pytest.approx(base[code], rel=0.05)
    assert centred_code(curves[::-1], 1.2e6) == code


@pytest.mark.parametrize("curves", [[], [[]], [[1e6, 2e6], [1e6]]])
def test_centred_code_refuses_garbled_curves(curves):
    with pytest.raises(TrimError):
        centred_code(curves, 1.2e6)


def test_entry_held_at_two_corners_lands_between_them():
    slow = flat_fit(band_current=30e-6, corner="ss")
    fast = flat_fit(band_current=60e-6, corner="ff")
    rows = Generator({"ss": slow, "ff": fast}).table(1.2e6)
    code = rows[(15, 4)].code
    low = trim.loop_at(slow, 15, 4, code).crossover()
    high = trim.loop_at(fast, 15, 4, code).crossover()
    assert low < 1.2e6 < high
    assert math.sqrt(low * high) == pytest.approx(1.2e6, rel=0.05)
    assert rows[(15, 4)].held == ("ss", "ff")

    swapped = Generator({"ff": fast, "ss": slow}).table(1.2e6)
    assert swapped[(15, 4)].code == code


def test_entry_held_at_one_corner_follows_that_corner_alone():
    # band 4 holds 600 MHz at ss only, so the ff fit does not pull the code
    slow = flat_fit(band_current=30e-6, corner="ss")
    fast = flat_fit(band_current=60e-6, corner="ff", frequencies=(700e6, 800e6, 900e6))
    rows = Generator({"ss": slow, "ff": fast}).table(1.2e6)
    assert rows[(15, 4)].held == ("ss",)
    assert trim.loop_at(slow, 15, 4, rows[(15, 4)].code).crossover() == pytest.approx(1.2e6, rel=0.05)


def test_entry_held_at_no_corner_takes_the_nearest_curve():
    # 480 MHz lies below both; the ss band starts at 500 MHz and the ff band at 700 MHz
    slow = flat_fit(band_current=30e-6, corner="ss", frequencies=(500e6, 600e6, 760e6))
    fast = flat_fit(band_current=60e-6, corner="ff", frequencies=(700e6, 800e6, 900e6))
    for fits in ({"ss": slow, "ff": fast}, {"ff": fast, "ss": slow}):
        row = Generator(fits).table(1.2e6)[(12, 4)]
        assert row.held == () and row.source == "ss"
    slow = flat_fit(band_current=30e-6, corner="ss", frequencies=(200e6, 250e6, 300e6))
    assert Generator({"ss": slow, "ff": fast}).table(1.2e6)[(12, 4)].source == "ff"


def test_doubled_band_current_takes_about_half_the_code():
    single, _, _ = entry(flat_fit(), 15, 4, 1.2e6)
    double, _, _ = entry(flat_fit(band_current=94e-6), 15, 4, 1.2e6)
    assert (double + 1) == pytest.approx((single + 1) / 2, abs=1)


def test_the_band_with_more_current_gets_the_lower_code_in_either_band_order():
    rows = Generator({"tt": flat_fit(scale={2: 1.5, 5: 0.75})}).table(1.2e6)
    assert rows[(15, 2)].code < rows[(15, 5)].code
    rows = Generator({"tt": flat_fit(scale={2: 0.75, 5: 1.5})}).table(1.2e6)
    assert rows[(15, 2)].code > rows[(15, 5)].code


def test_bands_that_do_not_hold_the_frequency_are_extrapolated_from_the_nearer_end():
    fit = flat_fit(frequencies=(500e6, 600e6, 700e6))
    kvco, inside = band_gain(fit, 4, 720e6)
    assert not inside
    assert kvco == pytest.approx(fit.curve(4).slope_at(POINTS[-1]) / 700e6 * 720e6, rel=1e-9)
    kvco, inside = band_gain(fit, 4, 480e6)
    assert not inside
    assert kvco == pytest.approx(fit.curve(4).slope_at(POINTS[0]) / 500e6 * 480e6, rel=1e-9)


def test_headroom_names_the_worst_point_in_either_order():
    inside = Point(crossover=1.2e6, bandwidth=2.0e6, margin=57.0)
    narrow = Point(crossover=0.8e6, bandwidth=1.1e6, margin=58.0)
    assert headroom([inside]) > 0
    assert headroom([inside, narrow]) == pytest.approx(math.log(1.1 / 1.2))
    assert headroom([narrow, inside]) == pytest.approx(math.log(1.1 / 1.2))
    wide = Point(crossover=2.0e6, bandwidth=3.7e6, margin=55.0)
    assert headroom([wide, inside]) == pytest.approx(math.log(3.4 / 3.7))
    flat = Point(crossover=1.2e6, bandwidth=2.0e6, margin=52.0)
    assert headroom([inside, flat]) == pytest.approx(math.radians(-2.0))
    with pytest.raises(TrimError):
        headroom([])


def test_chosen_target_is_the_highest_inside_the_aim():
    generator = Generator({"tt": flat_fit()})
    target, rows, figures, room = generator.choose(np.geomspace(0.5e6, 3.0e6, 60))
    assert room >= 0
    higher = [value for value in np.geomspace(0.5e6, 3.0e6, 60) if value > target]
    assert all(headroom(generator.figures(generator.table(value)).values()) < 0 for value in higher)
    assert set(figures) == {(ndiv, band, "tt") for ndiv, band in rows if rows[(ndiv, band)].held}


def test_an_aim_out_of_reach_takes_the_least_shortfall():
    # gains 1 and 4 apart cannot share the 1.2 to 3.4 MHz window
    generator = Generator({"ss": flat_fit(band_current=20e-6, corner="ss"),
                           "ff": flat_fit(band_current=80e-6, corner="ff")})
    targets = np.geomspace(0.5e6, 3.0e6, 20)
    target, _, _, room = generator.choose(targets)
    assert room < 0
    rooms = {value: headroom(generator.figures(generator.table(value)).values()) for value in targets}
    assert all(value <= room + 1e-12 for value in rooms.values())
    assert all(rooms[value] < room for value in targets if value > target)


def test_current_range_over_held_entries():
    fit = flat_fit()
    generator = Generator({"tt": fit})
    rows = generator.table(1.2e6)
    low, high = generator.current_range(rows)["tt"]
    currents = [fit.pump_current(row.code, band) for (_, band), row in rows.items() if row.held]
    assert (low, high) == (min(currents), max(currents))
    assert low < high


def test_reach_of_the_end_codes():
    fit = flat_fit(frequencies=(400e6, 600e6, 690e6))
    down, up = reach(fit)
    assert down == pytest.approx(1.5, rel=1e-9)
    assert up == pytest.approx(1.15, rel=1e-9)


def test_calfail_bounds_keep_one_count_of_reach():
    # 32 x 1.37 = 43.84 counts less one, and 32 / 1.135 = 28.19 counts plus one
    assert calfail_bounds(1.37, 1.135) == (42, 30)
    assert calfail_bounds(1.457, 1.161) == (45, 29)
    assert calfail_bounds(1.161, 1.457)[0] < calfail_bounds(1.457, 1.161)[0]


@pytest.mark.parametrize("down, up", [(1.0, 1.2), (1.4, 0.9), (float("nan"), 1.2), (1.4, float("inf")), (1.02, 1.02)])
def test_calfail_bounds_refuse_a_reach_that_is_not_one(down, up):
    with pytest.raises(TrimError):
        calfail_bounds(down, up)


RTL = """module ladclk_ctrl #(
    parameter int RESULT_TIMEOUT = 16,
    // least reach of the ring
    // over the corners
    parameter int CALFAIL_ABOVE  = 43,
    parameter int CALFAIL_BELOW  = 28,
    parameter int LOCK_TIMEOUT   = 256
) ();
endmodule
"""


def test_bounds_are_written_into_the_rtl():
    text = with_bounds(RTL, 45, 29, 1.457, 1.161, ("tt", "ss", "ff"), True)
    assert "parameter int CALFAIL_ABOVE  = 45," in text
    assert "parameter int CALFAIL_BELOW  = 29," in text
    assert "python3 -m ladclk.trim" in text and "tt, ss, ff" in text
    assert "over the corners" not in text
    assert text.count("CALFAIL_ABOVE") == 1
    assert with_bounds(text, 42, 30, 1.37, 1.135, ("tt",), False).count("parameter int CALFAIL") == 2


@pytest.mark.parametrize("text", [RTL.replace("    // least reach of the ring\n    // over the corners\n", ""),
                                  RTL + RTL, RTL.replace("CALFAIL_BELOW", "CALFAIL_UNDER")])
def test_bounds_refuse_rtl_without_exactly_one_block(text):
    with pytest.raises(TrimError):
        with_bounds(text, 45, 29, 1.457, 1.161, ("tt",), True)


def test_rendered_files_hold_every_entry():
    generator = Generator({"tt": flat_fit()})
    rows = generator.table(1.2e6)
    ranges = generator.current_range(rows)
    svh = render_svh(rows, 1.2e6, ("tt",))
    assert svh.splitlines()[0].startswith("// generated by `python3 -m ladclk.trim`")
    assert "function automatic logic [4:0] ladclk_trim_icp(input logic [4:0] n, input logic [2:0] band);" in svh
    entries = re.findall(r"\{5'd(\d+), 3'd(\d)\}: ladclk_trim_icp = 5'd(\d+);", svh)
    assert len(entries) == 56
    assert {(int(n), int(b)) for n, b, _ in entries} == set(rows)

    namespace = {}
    text = render_table(rows, 1.2e6, ("tt",), ranges)
    assert text.splitlines()[0].startswith("# generated by `python3 -m ladclk.trim`")
    exec(text, namespace)
    assert namespace["ICP"] == {key: row.code for key, row in rows.items()}
    assert namespace["NOT_HELD"] == {key: row.source for key, row in rows.items() if not row.held}
    low, high = namespace["ICP_RANGE_UA"]["tt"]
    assert (low, high) == pytest.approx((ranges["tt"][0] * 1e6, ranges["tt"][1] * 1e6), abs=0.01)
    assert icp_for(15, 4, namespace["ICP"]) == rows[(15, 4)].code


def test_entries_held_nowhere_are_marked_in_both_files():
    rows = {(12, 0): Entry(9, ("tt",)), (12, 1): Entry(7, (), "ff")}
    svh = render_svh(rows, 1.2e6, ("tt", "ff"), True)
    assert "5'd7;  // held at no corner, from ff" in svh
    assert "5'd9;\n" in svh
    namespace = {}
    exec(render_table(rows, 1.2e6, ("tt", "ff"), {"tt": (20e-6, 40e-6)}, True), namespace)
    assert namespace["NOT_HELD"] == {(12, 1): "ff"}
    assert namespace["CORNERS"] == ("tt", "ff")


def test_icp_for_refuses_a_missing_or_garbled_entry():
    with pytest.raises(TrimError, match="no entry"):
        icp_for(19, 4, {(16, 4): 16})
    with pytest.raises(TrimError, match="not a code"):
        icp_for(16, 4, {(16, 4): 32})
    with pytest.raises(TrimError, match="not a code"):
        icp_for(16, 4, {(16, 4): "16"})


def test_committed_table_covers_every_ratio_and_band():
    from ladclk import trim_table
    for ndiv in trim.NDIVS:
        for band in trim.BANDS:
            assert 0 <= icp_for(ndiv, band) <= 31
    assert set(trim_table.ICP_RANGE_UA) == set(trim_table.CORNERS) == set(trim.CORNERS)
    for low, high in trim_table.ICP_RANGE_UA.values():
        assert 0 < low < high


def test_targets_out_of_reach_take_the_end_codes():
    assert entry(flat_fit(), 15, 4, 50e6)[0] == 31
    assert entry(flat_fit(), 15, 4, 1e3)[0] == 0


def test_the_header_names_the_corners_and_the_view_of_the_vco():
    rows = {(12, 0): Entry(9, ("tt",))}
    first = render_svh(rows, 1.2e6, ("tt", "ss", "ff"), True).splitlines()[0]
    assert "from the block fits at tt, ss, ff on the VCO's extraction named by LADCLK_VCO" in first
    ranges = {"tt": (20e-6, 40e-6)}
    assert "on the VCO's schematic" in render_table(rows, 1.2e6, ("tt",), ranges, False).splitlines()[0]


def test_swept_crossovers_agree_with_the_loop_at_each_current():
    fit = flat_fit()
    base = trim.loop_at(fit, 15, 4, 0)
    currents = [fit.pump_current(code, 4) for code in (0, 9, 31)]
    swept = trim.sweep_crossovers(base, currents)
    for current, value in zip(currents, swept):
        exact = trim.pll.Loop(icp=current, r=fit.r, c1=fit.c1, c2=fit.c2, kvco=base.kvco, n=15).crossover()
        assert value == pytest.approx(exact, rel=1e-4)
    assert swept[0] < swept[1] < swept[2]
    with pytest.raises(TrimError):
        trim.sweep_crossovers(base, [1e3])
    with pytest.raises(TrimError):
        trim.sweep_crossovers(base, [float("nan")])


def held_case(name, fit, ndiv, band, scale):
    """A held case at the fit's pump and filter whose gain is `scale` times the fit's own."""
    kvco, _ = band_gain(fit, band, ndiv * fit.fref)
    return trim.HeldCase(name, fit, scale * kvco)


def entry_room(generator, key, code):
    points = [generator.point(corner, *key, code) for corner in generator.held[key]]
    points += [generator.held_point(case, *key, code) for case in generator.held_cases[key]]
    return room(points)


def sized_code(fit, scales, key=(15, 4)):
    cases = [held_case(f"tt 1.71 V {temp:g} C", fit, *key, scale) for temp, scale in zip(held.TEMPS, scales)]
    generator = Generator({"tt": fit}, {key: cases})
    centred = generator.table(1.2e6)
    return generator, centred[key].code, generator.sized(centred)[key].code


def test_room_names_the_worst_point_in_either_order():
    inside = Point(crossover=1.2e6, bandwidth=2.0e6, margin=57.0)
    assert room([inside]) == pytest.approx(math.radians(7.0))
    narrow = Point(crossover=0.5e6, bandwidth=0.9e6, margin=60.0)
    assert room([inside, narrow]) == pytest.approx(math.log(0.9))
    assert room([narrow, inside]) == pytest.approx(math.log(0.9))
    wide = Point(crossover=2.5e6, bandwidth=4.4e6, margin=60.0)
    assert room([wide, inside]) == pytest.approx(math.log(4.0 / 4.4))
    flat = Point(crossover=1.2e6, bandwidth=2.0e6, margin=48.0)
    assert room([inside, flat]) == pytest.approx(math.radians(-2.0))


def test_room_takes_the_rows_bounds_not_the_aim():
    # inside 1 to 4 MHz and 50 degrees, outside the aim on bandwidth, crossover and margin
    point = Point(crossover=0.6e6, bandwidth=1.1e6, margin=52.0)
    assert room([point]) == pytest.approx(min(math.log(1.1), math.radians(2.0)))
    assert headroom([point]) < 0 < room([point])


def test_an_entry_inside_the_bounds_with_its_held_cases_still_moves_to_the_most_room():
    fit = flat_fit()
    generator, centred, code = sized_code(fit, [1.2])
    case = generator.held_cases[(15, 4)][0]
    assert trim.within_limits(generator.point("tt", 15, 4, centred))
    assert trim.within_limits(generator.held_point(case, 15, 4, centred))
    assert code != centred
    assert entry_room(generator, (15, 4), code) == max(entry_room(generator, (15, 4), other) for other in trim.CODES)

    table = generator.table(1.2e6)
    rows = generator.sized(table)
    assert rows[(15, 4)].over == ("tt 1.71 V -40 C",)
    assert rows[(15, 4)].held == ("tt",)
    assert all(rows[key] == table[key] for key in rows if key != (15, 4))


def test_a_held_case_below_the_bounds_raises_the_code_to_the_most_room():
    fit = flat_fit()
    generator, centred, code = sized_code(fit, [0.4])
    case = generator.held_cases[(15, 4)][0]
    assert not trim.within_limits(generator.held_point(case, 15, 4, centred))
    assert code > centred
    assert trim.within_limits(generator.point("tt", 15, 4, code))
    assert trim.within_limits(generator.held_point(case, 15, 4, code))

    # one code either way leaves the corner or the case with less room
    for other in (code - 1, code + 1):
        assert entry_room(generator, (15, 4), other) < entry_room(generator, (15, 4), code)


@pytest.mark.parametrize("scale", [0.15, 6.0])
def test_a_held_case_out_of_reach_keeps_the_corners_inside_the_bounds(scale):
    fit = flat_fit()
    generator, centred, code = sized_code(fit, [scale])
    case = generator.held_cases[(15, 4)][0]
    assert trim.within_limits(generator.point("tt", 15, 4, centred))
    assert trim.within_limits(generator.point("tt", 15, 4, code))
    assert not trim.within_limits(generator.held_point(case, 15, 4, code))
    assert (code > centred) == (scale < 1)

    # the most room among the codes that keep the corner inside, at the end of them nearest the case
    inside = [other for other in trim.CODES if trim.within_limits(generator.point("tt", 15, 4, other))]
    assert code in inside and code in (inside[0], inside[-1])
    assert entry_room(generator, (15, 4), code) == max(entry_room(generator, (15, 4), other) for other in inside)


def test_corners_outside_at_every_code_take_the_code_nearest_inside():
    fit = flat_fit()
    generator = Generator({"tt": fit}, {(15, 4): [held_case("tt 1.71 V -40 C", fit, 15, 4, 1.0)]})
    centred = generator.table(1.2e6)

    # the corner is under 1 MHz at every code and nearest it at code 31; the case fits only at code 3
    generator.point = lambda corner, ndiv, band, code: Point(0.5e6, 0.5e6 * (1 + code / 31), 60.0)
    generator.held_point = lambda case, ndiv, band, code: Point(1.2e6, 2.0e6 if code == 3 else 0.9e6, 60.0)
    assert generator.sized(centred)[(15, 4)].code == 31


def test_a_weak_and_a_strong_case_on_one_entry_land_between_them():
    fit = flat_fit()
    _, _, weak = sized_code(fit, [0.5])
    _, _, strong = sized_code(fit, [1.8])
    generator, centred, code = sized_code(fit, [0.5, 1.8])
    assert strong < code < weak
    assert code != centred
    assert entry_room(generator, (15, 4), code) == max(entry_room(generator, (15, 4), other) for other in trim.CODES)

    # the weak case alone is too narrow at the centred code, and both fit at the shared one
    low, high = generator.held_cases[(15, 4)]
    assert generator.held_point(low, 15, 4, centred).bandwidth < trim.BANDWIDTH_LIMIT[0]
    assert all(trim.within_limits(generator.held_point(case, 15, 4, code)) for case in (low, high))


def test_sized_ties_go_to_the_code_nearest_the_centred_one():
    fit = flat_fit()
    generator = Generator({"tt": fit}, {(15, 4): [held_case("tt 1.71 V -40 C", fit, 15, 4, 1.0)]})
    centred = generator.table(1.2e6)
    assert centred[(15, 4)].code > 8

    # codes 5 to 8 share the most room, so the one nearest the centred code wins
    generator.point = lambda corner, ndiv, band, code: Point(1.2e6, 2.0e6, 60.0)
    generator.held_point = lambda case, ndiv, band, code: Point(1.2e6, 2.0e6 if 5 <= code <= 8 else 0.9e6, 60.0)
    assert generator.sized(centred)[(15, 4)].code == 8

    # every code alike keeps the centred one
    generator.held_point = lambda case, ndiv, band, code: Point(1.2e6, 0.9e6, 60.0)
    assert generator.sized(centred)[(15, 4)].code == centred[(15, 4)].code


def test_held_cases_take_no_part_in_the_target():
    fit = flat_fit()
    alone = Generator({"tt": fit}).choose(np.geomspace(0.5e6, 3.0e6, 40))
    both = Generator({"tt": fit}, {(15, 4): [held_case("tt 1.71 V -40 C", fit, 15, 4, 0.4)]}).choose(
        np.geomspace(0.5e6, 3.0e6, 40))
    assert alone[0] == both[0] and alone[1] == both[1]


def test_a_held_case_for_an_entry_the_table_lacks_fails():
    fit = flat_fit()
    with pytest.raises(TrimError):
        Generator({"tt": fit}, {(19, 4): [held_case("tt 1.71 V -40 C", fit, 15, 4, 1.0)]})


def test_the_table_lists_the_entries_sized_over_held_cases():
    rows = {(12, 0): Entry(9, ("tt",)), (12, 1): Entry(7, ("tt",), "", ("ss 1.71 V -40 C", "ss 1.89 V 125 C"))}
    namespace = {}
    exec(render_table(rows, 1.2e6, ("tt",), {"tt": (20e-6, 40e-6)}, True), namespace)
    assert namespace["HELD_CASES"] == {(12, 1): ("ss 1.71 V -40 C", "ss 1.89 V 125 C")}
    assert namespace["ICP"] == {(12, 0): 9, (12, 1): 7}


class InlinePool:
    """Runs each job at once, in place of the process pool."""

    def submit(self, function, *args):
        future = Future()
        future.set_result(function(*args))
        return future

    def map(self, function, *iterables):
        return list(map(function, *iterables))


def fake_grid(monkeypatch, hot=None):
    """The grid's runs in place of ngspice: the ring at VPARK 4% faster a step up the temperature range,
    flat fits, and a ring gain that names the temperature; returns the calls of each."""
    calls = {"fit": [], "gain": []}
    fits = {}

    def park_grid(corner, vdd, temp):
        return {code: 520e6 * 1.04 ** held.TEMPS.index(temp) * 1.1 ** code for code in trim.BANDS}

    def fit_grid(corner, vdd, temp, chosen):
        calls["fit"].append((corner, vdd, temp, chosen))
        fits[(corner, vdd, temp)] = hot if hot is not None and temp == held.HOT else flat_fit(corner=corner)
        return fits[(corner, vdd, temp)], False

    def gains_at(corner, vdd, temp, fit, cases):
        calls["gain"].append((corner, vdd, temp, fit, list(cases)))
        return {(case.ndiv, case.band): held.Gain(300e6 + 1e6 * temp, 0.85, 1) for case in cases}

    monkeypatch.setattr(trim, "park_grid", park_grid)
    monkeypatch.setattr(trim, "fit_grid", fit_grid)
    monkeypatch.setattr(trim, "gains_at", gains_at)
    return calls, fits, park_grid


def test_grid_covers_both_supplies_and_three_temperatures():
    points = trim.grid(("tt", "ss"))
    assert len(points) == len(set(points)) == 2 * len(held.VDDS) * len(held.TEMPS)
    assert {vdd for _, vdd, _ in points} == {1.71, 1.89}
    assert {temp for _, _, temp in points} == {-40.0, 27.0, 125.0}


def test_held_cases_name_each_case_by_corner_supply_and_temperature(monkeypatch):
    calls, fits, park_grid = fake_grid(monkeypatch)
    result, views, outside = trim.held_cases(("tt", "ss"), InlinePool())
    assert outside == [] and views == {False}
    assert len(calls["fit"]) == len(calls["gain"]) == 2 * len(held.VDDS) * len(held.TEMPS)

    # each fit sees its supply's choices at every temperature
    chosen = held.choices({temp: park_grid("tt", 1.71, temp) for temp in held.TEMPS})
    assert all(found == chosen for *_, found in calls["fit"])

    # every band the search takes for N, at every temperature of each process and supply
    for corner in ("tt", "ss"):
        for vdd in held.VDDS:
            for ndiv in trim.NDIVS:
                for band in {band for temp in held.TEMPS for band in chosen[temp][ndiv]}:
                    names = {case.name for case in result[(ndiv, band)]}
                    assert {f"{corner} {vdd:g} V {temp:g} C" for temp in held.TEMPS} <= names

    # each job takes the cases at its own temperature, and each case its ring gain there
    for corner, vdd, temp, fit, cases in calls["gain"]:
        assert fit is fits[(corner, vdd, temp)]
        assert cases and all(case.at == temp for case in cases)
    for cases in result.values():
        for case in cases:
            corner, vdd, _, temp, _ = case.name.split()
            assert case.fit is fits[(corner, float(vdd), float(temp))]
            assert case.kvco == pytest.approx(300e6 + 1e6 * float(temp))
    assert sum(len(cases) for cases in result.values()) == sum(len(call[4]) for call in calls["gain"])


def test_held_cases_list_a_band_that_misses_the_frequency_apart(monkeypatch):
    hot = flat_fit(frequencies=(500e6, 600e6, 760e6))
    fake_grid(monkeypatch, hot)
    result, _, outside = trim.held_cases(("tt",), InlinePool())
    assert {label for label, _ in outside} == {"tt 1.71 V", "tt 1.89 V"}
    for _, case in outside:
        assert case.at == held.HOT and not hot.holds(case.band, case.ndiv * hot.fref)
    judged = {(ndiv, band, float(case.name.split()[3])) for (ndiv, band), cases in result.items() for case in cases}
    assert judged
    assert not any((case.ndiv, case.band, case.at) in judged for _, case in outside)
