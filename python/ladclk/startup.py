import re

import numpy as np

from ladclk import measure
from ladclk.vcofixture import FixtureError, NotSettled, bits, circuit, report, running_mean, running_since

CODES = (0, 7)
RAMPS = {"fast": 100e-9, "slow": 10e-6}
# the fast ramp's ring steps at its 50 ps limit with the error control eased (trtol 25), which moved
# the settling of code 7 at tt by 0.5 ns for 31% fewer iterations. The slow ramp keeps the error
# control, because its 10 us with EN low need long steps.
LONGEST_STEP = {"fast": 50e-12, "slow": 20e-9}
TRTOL = {"fast": 25, "slow": 7}
# a case is judged once I_B and the ring have stayed settled for HOLD, as long as a pass at the
# 0.5 us bound stays settled on a 0.6 us record. The first record holds the corners' settling
# (0.12 to 0.22 us) and the hold, and a case without its hold runs again on the next record, so
# that its figure is still printed.
HOLD = 0.1e-6
RECORDS = (0.35e-6, 0.6e-6, 1.2e-6)
RECORD = RECORDS[0]
LONG_RECORD = RECORDS[-1]
EDGE = 100e-12
TOLERANCE = 0.01
MEAN_WIDTH = 10e-9
STEADY_RATIO = 0.10
# I_B is the drain current of the pump's reference diode, so that no source sits in the IBCP line
DIODE = "@m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id]"


def ramp(vdd, length, high=True):
    level = vdd if high else 0
    return f"[ 0 0 {length:.6g} {level} ]"


def enable(vdd, name):
    """EN follows the fast ramp, and rises through the kit buffer at the end of the slow one."""
    length = RAMPS[name]
    if name == "fast":
        return ramp(vdd, length)
    return f"[ 0 0 {length:.6g} 0 {length + EDGE:.6g} {vdd} ]"


def deck(setup, cases=None, record=RECORD):
    vdd = setup.vdd
    cases = [(name, code) for name in RAMPS for code in CODES] if cases is None else cases
    fast = f"dc {vdd} pwl(0 0 {RAMPS['fast']:.6g} {vdd})"
    lines = setup.preamble("ladclk startup, supply ramps with EN high and EN raised at the end")
    lines += circuit(vdd, fast, [fast] * 3, fast, fast, window=False)
    lines += [f".save v(ckv) v(en) {DIODE}", ".control", "set wr_singlescale", "set wr_vecnames"]

    # the final I_B is the operating point at full supply with EN high, which the running ring
    # moves by about 0.1%, so that the record need not reach the end of a slow tail
    for code in CODES:
        for index, bit in enumerate(bits(code, 3)):
            lines += [f"alter vband{index} dc = {vdd if bit else 0}"]
        lines += ["op", f"let diode = {DIODE}", f'echo "final_c{code} = $&diode"', "destroy all"]

    for name, code in cases:
        length = RAMPS[name]
        lines.append(f"* {name} ramp, code {code}")
        for source in ("vsup", "vdig", "vpark"):
            lines.append(f"alter @{source}[pwl] = {ramp(vdd, length)}")
        for index, bit in enumerate(bits(code, 3)):
            lines.append(f"alter @vband{index}[pwl] = {ramp(vdd, length, bit)}")
        lines.append(f"alter @venable[pwl] = {enable(vdd, name)}")

        # large steps while EN is low, and the ring's edges set the step once it runs
        step = LONGEST_STEP[name]
        lines += [f"option trtol={TRTOL[name]}", f"tran {step:.3g} {length + record:.6g} 0 {step:.3g}",
                  f"wrdata {name}_c{code}.txt v(ckv) v(en) {DIODE}", "destroy all"]
    return lines + [".endc", ".end"]


def final_currents(log):
    found = {}
    for code in CODES:
        match = re.search(rf"^final_c{code} = (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise FixtureError(f"the log holds no operating-point I_B for code {code}")
        try:
            found[code] = float(match.group(1))
        except ValueError:
            raise FixtureError(f"operating-point I_B for code {code} is '{match.group(1)}', not a number") from None
        if not np.isfinite(found[code]) or abs(found[code]) < 1e-6:
            raise FixtureError(f"operating-point I_B for code {code} is {found[code]:.3g} A, the bias has not started")
    return found


def settle(time, current, ckv, en, vdd, final, ramp_end, name, record=RECORD):
    """Time from the end of the ramp, or EN's rise, until I_B stays within 1% of final and the ring runs."""
    start = ramp_end
    if name == "slow":
        rises = measure.crossings(time, en, vdd / 2, "rise")
        if rises.size != 1:
            raise FixtureError(f"EN rises {rises.size} times in the slow ramp, not once")
        start = float(rises[0])
    grid, mean = running_mean(time, current, MEAN_WIDTH)
    if abs(mean[-1] / final - 1) > TOLERANCE:
        event = "EN rises" if name == "slow" else "the ramp ends"
        raise NotSettled(f"I_B is {abs(mean[-1]) * 1e6:.2f} uA {(grid[-1] - start) * 1e6:.3f} us after {event}, "
                           f"{100 * (mean[-1] / final - 1):+.2f}% from its final {abs(final) * 1e6:.2f} uA, "
                           "so it has not settled within the record")
    biased = measure.settling_time(grid, mean, final, TOLERANCE * abs(final))

    tail = time >= time[-1] - 0.2 * record
    if np.min(ckv[tail]) > 0.1 * vdd or np.max(ckv[tail]) < 0.9 * vdd:
        raise FixtureError(f"CKV swings {np.min(ckv[tail]):.3f} to {np.max(ckv[tail]):.3f} V at the end, "
                           "not rail to rail")
    running = running_since(measure.crossings(time, ckv, vdd / 2, "rise"), time[-1], STEADY_RATIO)
    settled = max(biased, running, start)
    if grid[-1] - settled < HOLD:
        raise NotSettled(f"I_B and the ring are settled {(settled - start) * 1e6:.3f} us after "
                         f"{'EN rises' if name == 'slow' else 'the ramp ends'} and stay so for "
                         f"{(grid[-1] - settled) * 1e6:.3f} us of the record, at least {HOLD * 1e6:.2f} us "
                         "are needed")
    return settled - start


def judge(setup, cases, final, record, result, failures):
    """Settling time of each case into result; the cases that ran out of record are returned."""
    late = []
    for name, code in cases:
        case = f"{name}_c{code}"
        try:
            wave = measure.load_wrdata(setup.folder / f"{case}.txt", ["v(ckv)", "v(en)", DIODE])
            result[f"settle_{case}_us"] = 1e6 * settle(wave["time"], wave[DIODE], wave["v(ckv)"], wave["v(en)"],
                                                       setup.vdd, final[code], RAMPS[name], name, record)
        except NotSettled as error:
            late.append((name, code))
            failures[(name, code)] = f"{name} ramp, code {code}: {error}"
        except (FixtureError, measure.MeasurementError) as error:
            failures[(name, code)] = f"{name} ramp, code {code}: {error}"
    return late


def figures(setup):
    late = [(name, code) for name in RAMPS for code in CODES]
    setup.run("startup", deck(setup, late, RECORDS[0]))
    final = final_currents((setup.folder / "startup.log").read_text())
    result, failures = {}, {}
    late = judge(setup, late, final, RECORDS[0], result, failures)
    for number, record in enumerate(RECORDS[1:], start=1):
        if not late:
            break
        for case in late:
            del failures[case]
        setup.run(f"startup_record{number}", deck(setup, late, record))
        late = judge(setup, late, final, record, result, failures)
    if failures:
        raise FixtureError("; ".join(failures.values()))
    worst = max(result.values())
    result = {"settle_us": worst, **result}
    for code in CODES:
        result[f"ib_c{code}_ua"] = 1e6 * abs(final[code])
    return result


def main():
    report("startup", figures)

if __name__ == "__main__":
    main()
