import os
import re
import sys

import numpy as np

from ladclk import measure
from ladclk.loop import run_ngspice
from ladclk.vcofixture import (ROOT, FixtureError, NotSettled, bits, circuit, report, running_mean,
                               running_since)

CODES = (0, 7)
RAMPS = {"fast": 100e-9, "slow": 10e-6}
# the fast ramp's ring steps at its 50 ps limit with the error control eased (trtol 25), which moved
# the settling of code 7 at tt by 0.5 ns for 31% fewer iterations. The slow ramp keeps the error
# control, because its 10 us with EN low need long steps.
LONGEST_STEP = {"fast": 50e-12, "slow": 20e-9}
TRTOL = {"fast": 25, "slow": 7}
# a case is judged once I_B and the ring have stayed settled for HOLD, as long as a pass at the
# 0.5 us bound stays settled on a 0.6 us record. The run pauses every LOOK_STEP from FIRST_LOOK after
# the ramp or EN's rise, and a case ends at the first pause at which the judge finds it held, or at
# RECORD, so that a case that settles late still prints its figure.
HOLD = 0.1e-6
FIRST_LOOK = 0.15e-6
LOOK_STEP = 20e-9
RECORD = 1.2e-6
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


def judge_command(vdd, case, name, code):
    """Command that prints 1 when the record so far of a case is settled and held, else 0."""
    return f"{sys.executable} -m ladclk.startup --held {case}.txt {name} $final_c{code} {vdd}"


def deck(setup, cases=None):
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
        lines += ["op", f"let diode = {DIODE}", f'echo "final_c{code} = $&diode"', f'set final_c{code} = "$&diode"',
                  "destroy all"]

    for name, code in cases:
        length = RAMPS[name]
        case = f"{name}_c{code}"

        # a stop before the time at which the last case paused is refused, and a device vector
        # stays at its old value after a paused run, so a short run resets the time and the saves
        # are given again
        lines += ["delete all", "tran 1p 2p", "destroy all"]
        lines.append(f"* {name} ramp, code {code}")
        for source in ("vsup", "vdig", "vpark"):
            lines.append(f"alter @{source}[pwl] = {ramp(vdd, length)}")
        for index, bit in enumerate(bits(code, 3)):
            lines.append(f"alter @vband{index}[pwl] = {ramp(vdd, length, bit)}")
        lines.append(f"alter @venable[pwl] = {enable(vdd, name)}")

        # large steps while EN is low, and the ring's edges set the step once it runs
        step = LONGEST_STEP[name]
        looks = length + np.arange(FIRST_LOOK, RECORD, LOOK_STEP)
        lines += [f"option trtol={TRTOL[name]}", f"save v(ckv) v(en) {DIODE}", "let held = 0",
                  f"stop when time > {looks[0]:.6g}", f"tran {step:.3g} {length + RECORD:.6g} 0 {step:.3g}"]

        # judged at each pause until held
        for index, look in enumerate(looks):
            if index:
                lines += ["if held = 0", "delete all", f"stop when time > {look:.6g}", "resume", "end"]
            lines += ["if held = 0", f"wrdata {case}.txt v(ckv) v(en) {DIODE}",
                      f"set verdict = `{judge_command(vdd, case, name, code)}`",
                      "if $verdict = 1", "let held = 1", "end", "end"]
        lines += ["if held = 0", "delete all", "resume", "end",
                  f"wrdata {case}.txt v(ckv) v(en) {DIODE}", "destroy all"]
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


def settle(time, current, ckv, en, vdd, final, ramp_end, name):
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

    tail = time >= time[-1] - 0.2 * (time[-1] - start)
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


def held(path, name, final, vdd):
    """1 when the record so far shows I_B and the ring settled and held, else 0."""
    try:
        wave = measure.load_wrdata(path, ["v(ckv)", "v(en)", DIODE])
        settle(wave["time"], wave[DIODE], wave["v(ckv)"], wave["v(en)"], vdd, final, RAMPS[name], name)
    except (FixtureError, measure.MeasurementError):
        return 0
    return 1


def judge(setup, cases, final):
    """Settling time of each case, and the reason for each case that failed."""
    result, failures = {}, []
    for name, code in cases:
        case = f"{name}_c{code}"
        try:
            wave = measure.load_wrdata(setup.folder / f"{case}.txt", ["v(ckv)", "v(en)", DIODE])
            result[f"settle_{case}_us"] = 1e6 * settle(wave["time"], wave[DIODE], wave["v(ckv)"], wave["v(en)"],
                                                       setup.vdd, final[code], RAMPS[name], name)
        except (FixtureError, measure.MeasurementError) as error:
            failures.append(f"{name} ramp, code {code}: {error}")
    return result, failures


def run(setup, name, lines):
    # ngspice's command substitution breaks at an equals sign, so the judge takes its path and a
    # single BLAS thread from the environment, which also keeps numpy's start-up short
    os.environ["PYTHONPATH"] = str(ROOT / "python")
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    setup.cpu += run_ngspice(setup.folder, name, "\n".join(lines) + "\n", paused=True)


def figures(setup):
    cases = [(name, code) for name in RAMPS for code in CODES]
    run(setup, "startup", deck(setup, cases))
    final = final_currents((setup.folder / "startup.log").read_text())
    result, failures = judge(setup, cases, final)
    if failures:
        raise FixtureError("; ".join(failures))
    worst = max(result.values())
    result = {"settle_us": worst, **result}
    for code in CODES:
        result[f"ib_c{code}_ua"] = 1e6 * abs(final[code])
    return result


def main():
    if sys.argv[1:2] == ["--held"]:
        path, name, final, vdd = sys.argv[2:6]
        print(held(path, name, float(final), float(vdd)))
        return
    report("startup", figures)


if __name__ == "__main__":
    main()
