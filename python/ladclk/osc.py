import argparse

import numpy as np

from ladclk.vcofixture import (BAND_STEP, LONG_SETTLE_TIME, REACH_DOWN, REACH_UP, WINDOW, FixtureError,
                               TARGET, circuit, cover, cover_high, hold_pct, nearest_code, overlap_min_pct, point_lines,
                               read_point, report, unsettled)

CODES = range(8)
KINDS = ("park", "top", "bottom")
COLD = -40
TRTOL = 25
HOT = 125

# the window ends may differ from VREF -+ 0.40 V by the pass gate's drop alone
WINDOW_TOLERANCE = 2e-3

# the band plan's ratios over seven codes miss code 7's period by up to 23%, so that a record sized
# from code 0 at VPARK ends before its seventh rising edge or reads up to 0.23% low. A coarse run
# of 30 steps a cycle on a record 1.3 times as long sizes code 7 instead.
SIZING_STEPS = 30
SIZING_LENGTH = 1.3


def open_deck(setup, title):
    # trtol 25 takes a third off the run and moves no frequency at tt by more than 0.26%, inside
    # the 0.3 to 0.9% that the 55 steps a cycle already cost
    lines = setup.preamble(title, kick=True) + [f".option trtol={TRTOL}"]
    lines += circuit(setup.vdd, f"dc {setup.vdd}", ["dc 0"] * 3, f"dc {setup.vdd}", "tie", kick=True)
    return lines + [".save v(ckv) v(vctrl) v(xvco.vref)", ".control", "set wr_singlescale", "set wr_vecnames",
                    ".endc", ".end"]


def check_window(name, vctrl, vref, kind):
    expected = vref + (WINDOW if kind == "top" else -WINDOW)
    if abs(vctrl - expected) > WINDOW_TOLERANCE:
        raise FixtureError(f"{name}: VCTRL is {vctrl:.4f} V at the operating point, not {expected:.4f} V")


# tuning range at both window ends, VPARK at code 0 alone, whose VREF sets every window

def range_points(setup):
    # each run is sized from the last one of its kind
    lines = point_lines("c0_park", 0, setup.vdd, setup.vdd / 2, "park", kicked=True)
    for code in CODES:
        if code == 0:
            guesses = {"top": f"$park_period/{REACH_UP}", "bottom": f"$park_period*{REACH_DOWN}"}
        else:
            guesses = {kind: f"${kind}_period/{BAND_STEP}" for kind in ("top", "bottom")}
        for kind in ("bottom", "top"):
            lines += point_lines(f"c{code}_{kind}", code, setup.vdd, setup.vdd / 2, kind, guesses[kind], f"${kind}",
                                 kicked=True)
    return lines


def retry_points(setup, late):
    """The points that had not settled, each once more with the long settling, sized by the
    period of its first record and held at its window end. A point named t<TEMP>_c<CODE>_<KIND>
    runs at its own temperature."""
    lines = []
    for name, (period, vctrl) in late.items():
        parts = name.split("_")
        if parts[0].startswith("t"):
            lines.append(f"option temp={int(parts[0][1:])}")
            parts = parts[1:]
        code, kind = int(parts[0][1:]), parts[1]
        lines += point_lines(name, code, setup.vdd, setup.vdd / 2, kind, f"{period:.6g}",
                             None if kind == "park" else f"{vctrl:.6g}", LONG_SETTLE_TIME, kicked=True)
    return lines


def run_settled(setup, session, name, lines, points):
    """One run of points, and the points whose ring had not settled once more with the long
    settling; returns the names run again."""
    session.run(name, lines)
    late = unsettled(setup.folder, points, setup.vdd / 2, kicked=True)
    if late:
        session.run(f"{name}_retry", retry_points(setup, late))
    return set(late)


def reader(setup, retried):
    level = setup.vdd / 2

    def read(name):
        return read_point(setup.folder, name, level, LONG_SETTLE_TIME if name in retried else None, kicked=True)
    return read


def measure_codes(setup, retried=()):
    """Each code's frequency at both window ends and code 0's at VPARK, the codes put in
    order by their bottoms."""
    read = reader(setup, retried)
    frequency = {kind: np.full(len(CODES), np.nan) for kind in KINDS}
    frequency["park"][0], vpark, vref = read("c0_park")
    for code in CODES:
        for kind in ("bottom", "top"):
            name = f"c{code}_{kind}"
            frequency[kind][code], vctrl, _ = read(name)
            check_window(name, vctrl, vref, kind)
        middle = frequency["park"][code] if code == 0 else None
        inside = [value for value in (frequency["bottom"][code], middle, frequency["top"][code]) if value is not None]
        if any(later <= earlier for earlier, later in zip(inside, inside[1:])):
            raise FixtureError(f"code {code} tuning curve is not monotonic: "
                               f"{[round(value / 1e6, 2) for value in inside]} MHz")
    steps = frequency["bottom"][1:] / frequency["bottom"][:-1]
    if np.any(steps <= 1):
        raise FixtureError(f"the codes are not in order at the window's bottom: "
                           f"{np.round(frequency['bottom'] / 1e6, 2).tolist()} MHz")
    return frequency, vpark, vref


def tuning_range(setup):
    points = ["c0_park"] + [f"c{code}_{kind}" for code in CODES for kind in ("bottom", "top")]
    with setup.session("osc", open_deck(setup, "ladclk osc, eight codes at both window ends")) as session:
        late = run_settled(setup, session, "osc_range", range_points(setup), points)
    frequency, vpark, vref = measure_codes(setup, late)
    low, high = cover(frequency["bottom"], frequency["top"])
    result = {
        "cover_low_mhz": low / 1e6,
        "cover_high_mhz": high / 1e6,
        "overlap_min_pct": overlap_min_pct(frequency["bottom"], frequency["top"]),
    }
    for code in CODES:
        for kind, label in (("bottom", "bottom"), ("park", "vpark"), ("top", "top")):
            if np.isfinite(frequency[kind][code]):
                result[f"f_c{code}_{label}_mhz"] = frequency[kind][code] / 1e6
        result[f"span_c{code}"] = frequency["top"][code] / frequency["bottom"][code]
        if code:
            result[f"step_c{code}"] = frequency["bottom"][code] / frequency["bottom"][code - 1]
    result["retried_points"] = len(late)
    result["vpark_v"] = vpark
    result["vref_v"] = vref
    return result


# top of the range alone, from code 7 down to the highest code that starts at or below 640 MHz

def descent_points(setup, code):
    """Both window ends of one code on the walk down, each sized from the code above. Code 7 is
    first run on a coarse step and a long record, sized from code 0's period at VPARK by the band
    plan's ratios, and is then sized from that run."""
    level = setup.vdd / 2
    lines = []
    if code == CODES[-1]:
        reach = BAND_STEP ** code
        ratios = {"bottom": REACH_DOWN / reach, "top": 1 / (REACH_UP * reach)}
        for kind in ("bottom", "top"):
            lines += point_lines(f"c{code}_{kind}_sizing", code, setup.vdd, level, kind,
                                 f"$park_period*{ratios[kind] * SIZING_LENGTH:.6g}", f"${kind}",
                                 steps=round(SIZING_STEPS * SIZING_LENGTH), kicked=True)
        guesses = {kind: f"${kind}_period" for kind in ("bottom", "top")}
    else:
        guesses = {kind: f"${kind}_period*{BAND_STEP}" for kind in ("bottom", "top")}
    for kind in ("bottom", "top"):
        lines += point_lines(f"c{code}_{kind}", code, setup.vdd, level, kind, guesses[kind], f"${kind}", kicked=True)
    return lines


def descend(setup):
    """Code 0's frequency at VPARK and each code's at both window ends from code 7 down, until a
    code whose bottom lies at or below 640 MHz has run; codes not run stay NaN. Also returns VPARK,
    VREF, the points run again and the number of points run."""
    frequency = {kind: np.full(len(CODES), np.nan) for kind in KINDS}
    late = set()
    count = 0
    title = "ladclk osc, code 0 at VPARK and the codes from 7 down at both window ends"
    with setup.session("osc", open_deck(setup, title)) as session:
        lines = point_lines("c0_park", 0, setup.vdd, setup.vdd / 2, "park", kicked=True)
        points = ["c0_park"]
        for code in reversed(CODES):
            lines += descent_points(setup, code)
            points += [f"c{code}_bottom", f"c{code}_top"]
            count += sum(1 for line in lines if line.startswith("* "))
            late |= run_settled(setup, session, f"osc_c{code}", lines, points)
            read = reader(setup, late)
            if code == CODES[-1]:
                frequency["park"][0], vpark, vref = read("c0_park")

            for kind in ("bottom", "top"):
                name = f"c{code}_{kind}"
                frequency[kind][code], vctrl, _ = read(name)
                check_window(name, vctrl, vref, kind)
            inside = [frequency["bottom"][code], frequency["park"][code], frequency["top"][code]]
            inside = [value for value in inside if np.isfinite(value)]
            if any(later <= earlier for earlier, later in zip(inside, inside[1:])):
                raise FixtureError(f"code {code} tuning curve is not monotonic: "
                                   f"{[round(value / 1e6, 2) for value in inside]} MHz")
            if code < CODES[-1] and frequency["bottom"][code] >= frequency["bottom"][code + 1]:
                raise FixtureError(f"the codes are not in order at the window's bottom: code {code} at "
                                   f"{frequency['bottom'][code] / 1e6:.2f} MHz, code {code + 1} at "
                                   f"{frequency['bottom'][code + 1] / 1e6:.2f} MHz")

            if frequency["bottom"][code] <= TARGET:
                break
            lines, points = [], []
    return frequency, vpark, vref, late, count


def top_of_range(setup):
    frequency, vpark, vref, late, count = descend(setup)
    run = [code for code in CODES if np.isfinite(frequency["bottom"][code])]
    result = {"cover_high_mhz": cover_high(frequency["bottom"][run[0]:], frequency["top"][run[0]:]) / 1e6,
              "f_c0_vpark_mhz": frequency["park"][0] / 1e6}
    for code in run:
        result[f"f_c{code}_bottom_mhz"] = frequency["bottom"][code] / 1e6
        result[f"f_c{code}_top_mhz"] = frequency["top"][code] / 1e6
        result[f"span_c{code}"] = frequency["top"][code] / frequency["bottom"][code]
        if code - 1 in run:
            result[f"step_c{code}"] = frequency["bottom"][code] / frequency["bottom"][code - 1]
    result["points_run"] = count
    result["retried_points"] = len(late)
    result["vpark_v"] = vpark
    result["vref_v"] = vref
    return result


# band hold, the code for 640 MHz chosen at one end of the temperature range and held at the other

# the codes rise in frequency (osc checks their order at the window's bottom), so the code nearest
# 640 MHz at VPARK is one of the two that bracket it. The search starts at SEARCH_START and steps one
# code at a time towards 640 MHz, so that each run is sized from its neighbour as in osc.
SEARCH_START = 3


def park_points(setup, points):
    """points: (temperature, code, (neighbour, its CKV period) or None) of each point at VPARK;
    a point with no neighbour run takes the fixed settings."""
    lines = []
    for temp, code, neighbour in points:
        lines.append(f"option temp={temp}")
        guess = None if neighbour is None else f"{neighbour[1] * BAND_STEP ** (neighbour[0] - code):.6g}"
        lines += point_lines(f"t{temp}_c{code}_park", code, setup.vdd, setup.vdd / 2, "park", guess, kicked=True)
    return lines


def run_parked(setup, session, name, wanted, park, vref, late):
    """Runs the (temperature, code) points of wanted at VPARK, each sized from a neighbouring
    code run before, and enters their frequency and VREF in park and vref."""
    points = []
    for temp, code in wanted:
        neighbours = [other for other in (code - 1, code + 1) if other in park[temp]]
        points.append((temp, code, (neighbours[0], 1 / park[temp][neighbours[0]]) if neighbours else None))
    names = [f"t{temp}_c{code}_park" for temp, code in wanted]
    late |= run_settled(setup, session, name, park_points(setup, points), names)
    read = reader(setup, late)
    for temp, code in wanted:
        park[temp][code], _, vref[temp][code] = read(f"t{temp}_c{code}_park")


def next_code(frequencies, target=TARGET):
    """The code to run next at one temperature, from the frequencies at VPARK measured so
    far ({code: Hz}), or None once the code nearest target is known."""
    codes = sorted(frequencies)
    values = [frequencies[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise FixtureError("the codes at VPARK are not in order: " + ", ".join(
            f"code {code} {frequencies[code] / 1e6:.2f} MHz" for code in codes))
    below = [code for code in codes if frequencies[code] <= target]
    above = [code for code in codes if frequencies[code] > target]
    if below and above:
        if below[-1] + 1 != above[0]:
            raise FixtureError(f"codes {below[-1]} and {above[0]} bracket {target / 1e6:.0f} MHz with no code "
                               "run between them")
        return None
    if not above:
        return None if below[-1] == CODES[-1] else below[-1] + 1
    return None if above[0] == CODES[0] else above[0] - 1


def park_search(setup, session, late):
    """Each temperature's frequencies ({code: Hz}) and VREF ({code: V}) at VPARK of the codes
    run, enough to tell the code nearest 640 MHz at each and to hold it at the other.
    late collects the points run again."""
    park = {COLD: {}, HOT: {}}
    vref = {COLD: {}, HOT: {}}
    pending = {COLD: SEARCH_START, HOT: SEARCH_START}
    for number in range(len(CODES)):
        wanted = [(temp, code) for temp, code in pending.items() if code is not None]
        if not wanted:
            break
        run_parked(setup, session, f"osc_temp_park{number}", wanted, park, vref, late)
        pending = {temp: next_code(park[temp]) for temp in park}
    else:
        raise FixtureError(f"the search at VPARK did not end: {park}")

    # each chosen code at the other temperature, where its VREF sets the window
    chosen = {temp: nearest_of(park[temp]) for temp in park}
    wanted = [(other, chosen[temp]) for temp, other in ((COLD, HOT), (HOT, COLD)) if chosen[temp] not in park[other]]
    if wanted:
        run_parked(setup, session, "osc_temp_park_held", wanted, park, vref, late)
    return park, vref, chosen


def nearest_of(frequencies):
    """Code nearest 640 MHz of those run ({code: Hz})."""
    codes = sorted(frequencies)
    return codes[nearest_code([frequencies[code] for code in codes])]


def hold_points(setup, holds):
    """holds: (temperature, code, VREF there, CKV period at VPARK there) of each held code."""
    lines = []
    for temp, code, vref, period in holds:
        lines.append(f"option temp={temp}")
        lines += point_lines(f"t{temp}_c{code}_top", code, setup.vdd, setup.vdd / 2, "top",
                             f"{period / REACH_UP:.6g}", f"{vref + WINDOW:.5f}", kicked=True)
        lines += point_lines(f"t{temp}_c{code}_bottom", code, setup.vdd, setup.vdd / 2, "bottom",
                             f"{period * REACH_DOWN:.6g}", f"{vref - WINDOW:.5f}", kicked=True)
    return lines


def band_hold(setup):
    late = set()
    read = reader(setup, late)
    title = "ladclk osc_temp, codes near 640 MHz at -40 and 125 C, each held at the other temperature"
    with setup.session("osc_temp", open_deck(setup, title)) as session:
        park, vref, chosen = park_search(setup, session, late)
        holds = [(other, chosen[temp], vref[other][chosen[temp]], 1 / park[other][chosen[temp]])
                 for temp, other in ((COLD, HOT), (HOT, COLD))]
        names = [f"t{temp}_c{code}_{kind}" for temp, code, _, _ in holds for kind in ("top", "bottom")]
        late |= run_settled(setup, session, "osc_temp_hold", hold_points(setup, holds), names)
    ends = {}
    for temp, code, reference, _ in holds:
        for kind in ("bottom", "top"):
            name = f"t{temp}_c{code}_{kind}"
            ends[temp, kind], vctrl, _ = read(name)
            check_window(name, vctrl, reference, kind)
        if not ends[temp, "bottom"] < park[temp][code] < ends[temp, "top"]:
            raise FixtureError(f"code {code} at {temp} C is not monotonic: {ends[temp, 'bottom'] / 1e6:.2f}, "
                               f"{park[temp][code] / 1e6:.2f}, {ends[temp, 'top'] / 1e6:.2f} MHz")

    result = {
        "hold_hot_pct": hold_pct(ends[HOT, "bottom"], ends[HOT, "top"]),
        "hold_cold_pct": hold_pct(ends[COLD, "bottom"], ends[COLD, "top"]),
        "code_chosen_cold": chosen[COLD],
        "code_chosen_hot": chosen[HOT],
        "f_hot_bottom_mhz": ends[HOT, "bottom"] / 1e6,
        "f_hot_top_mhz": ends[HOT, "top"] / 1e6,
        "f_cold_bottom_mhz": ends[COLD, "bottom"] / 1e6,
        "f_cold_top_mhz": ends[COLD, "top"] / 1e6,
    }
    for label, temp in (("cold", COLD), ("hot", HOT)):
        for code in sorted(park[temp]):
            result[f"f_{label}_c{code}_vpark_mhz"] = park[temp][code] / 1e6
    result["park_points"] = len(park[COLD]) + len(park[HOT])
    result["retried_points"] = len(late)
    return result


def main():
    parser = argparse.ArgumentParser(description="tuning range of ladclk_vco, or its band hold over temperature")
    parser.add_argument("--temp", action="store_true",
                        help="osc_temp: choose the code for 640 MHz at -40 C and hold it at 125 C, and the reverse")
    parser.add_argument("--alone", action="store_true",
                        help="the VCO's own configuration: ladclk_vco from the sign-off netlist, its loads and "
                             "drivers from the project's schematics")
    args = parser.parse_args()
    if args.temp:
        report("osc_temp", band_hold, args.alone)
    else:
        report("osc", top_of_range if args.alone else tuning_range, args.alone)

if __name__ == "__main__":
    main()
