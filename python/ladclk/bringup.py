import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ladclk import behavioural, measure
from ladclk import fit as fitting
from ladclk.behavioural import BANDS, EDGE, GATE_DELAY, MAX_STEP, RESET_RELEASE, TREF
from ladclk.blocks import Setup
from ladclk.model import FAILURES, cpu_seconds
from ladclk.spicerun import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "model" / "ladclk_ctrl_bringup.sv"
SOFTWARE = [ROOT / "model" / "ladclk_ctrl_bringup.c", ROOT / "sw" / "ladclk_driver.c", ROOT / "sw" / "ladclk_bringup.c"]
LIBRARY = "ladclk_ctrl_bringup.so"

STEPS = ("power_up", "band_search", "lock", "repeat_search", "refused_writes", "change_n", "reference_loss",
         "disable_enable")

# CKREF stops low for 5 us. The stop must fall while the C sequence polls for REFLOST, after the
# change of N, which ends by 18.1 us at tt, ss and ff.
REFERENCE_STOP = 24e-6
REFERENCE_GAP = 5e-6
RUN_LIMIT = 60e-6

# the new lock is read within one poll of four cycles and a transfer of two
LOCK_READ_LATE = 8 * TREF

LINE = re.compile(r"^bringup: (\w+) (pass|fail) (\d+\.\d+) (\d+\.\d+) result=(\w+)((?: \w+=\d+)*)$")
END = re.compile(r"^bringup: end failures=(\d+) reads=(\d+)$")


class BringupError(RuntimeError):
    pass


@dataclass
class Step:
    name: str
    passed: bool
    start_us: float
    end_us: float
    result: str
    values: dict = field(default_factory=dict)


@dataclass
class Report:
    steps: dict
    failed: list
    garbled: list
    finished: bool
    reads: int = 0

    @property
    def failures(self):
        return len(self.failed) + len(self.garbled) + (0 if self.finished else 1)


def judge(text):
    """Failed steps of the C program's report: a step missing, repeated, out of order or
    failed, a garbled report line, and a missing or disagreeing end line each count."""
    steps, garbled, ends = {}, [], []
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("bringup:"):
            continue
        end = END.match(line)
        if end:
            ends.append(end)
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in STEPS or match.group(1) in steps:
            garbled.append(line)
            continue
        name, verdict, start, stop, result, values = match.groups()
        pairs = dict(pair.split("=") for pair in values.split())
        steps[name] = Step(name, verdict == "pass", float(start), float(stop), result,
                           {key: int(value) for key, value in pairs.items()})

    failed = [name for name in STEPS if name not in steps or not steps[name].passed]
    last = 0.0
    for name in STEPS:
        if name not in steps:
            continue
        step = steps[name]
        if not last <= step.start_us <= step.end_us:
            garbled.append(f"{name} runs from {step.start_us} to {step.end_us} us after a step that ended at {last}")
        last = max(last, step.end_us)

    finished = len(ends) == 1
    reads = 0
    if len(ends) == 1:
        reads = int(ends[0].group(2))
        counted = sum(not step.passed for step in steps.values())
        if int(ends[0].group(1)) != counted:
            garbled.append(f"the program counts {ends[0].group(1)} failed steps but reports {counted}")
    return Report(steps, failed, garbled, finished, reads)


def lock_held_low(time, lock, vdd, step):
    """Whether the LOCK pin fell once in the disable step and rose once, at the new lock
    that the program read at the step's end."""
    start, end = step.start_us * 1e-6, step.end_us * 1e-6
    falls = measure.crossings(time, lock, vdd / 2, "fall")
    rises = measure.crossings(time, lock, vdd / 2, "rise")
    falls = falls[(falls > start) & (falls <= end)]
    rises = rises[(rises > start) & (rises <= end)]
    return len(falls) == 1 and len(rises) == 1 and falls[0] < rises[0] and end - rises[0] <= LOCK_READ_LATE


# deck

def reference(vdd):
    """CKREF with its stop. The gate moves a quarter period into a low phase, so no runt edge
    is made."""
    stop = round(REFERENCE_STOP / TREF) * TREF + TREF / 4
    restart = stop + round(REFERENCE_GAP / TREF) * TREF
    return [f"vraw ckraw 0 pulse(0 {vdd:.6g} {TREF / 2:.6g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6g} {TREF:.6g})",
            f"vgate gate 0 pwl(0 1 {stop:.9g} 1 {stop + EDGE:.9g} 0 {restart:.9g} 0 {restart + EDGE:.9g} 1)",
            "bref ckref 0 v = v(ckraw) * v(gate)"]


def bringup_deck(fit, osdi, library, stop):
    vdd = fit.vdd
    lines = ["ladclk behavioural loop with the C bring-up code as bus master"]
    lines += behavioural.vco_model(fit, BANDS, vdd) + behavioural.filter_and_oscillator(fit)
    lines += reference(vdd)
    lines += [f"vrst rst 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd:.6g})"]
    lines += ["aclocks [ckref ckfb rst] [refd fbd rstd] fromanalog"] + behavioural.detector(fit, vdd)

    outputs = ["done_d", "en_d", "park_d", "lock_d", "band2_d", "band1_d", "band0_d",
               *[f"icp{index}_d" for index in reversed(range(5))],
               *[f"ndiv{index}_d" for index in reversed(range(5))]]
    lines += [f"alogic [refd fbd rstd] [{' '.join(outputs)}] logic",
              f".model logic d_cosim simulation=\"{library}\" delay={GATE_DELAY:g}"]
    analog = [name[:-2] for name in outputs]
    lines += [f"aoutputs [{' '.join(outputs)}] [{' '.join(analog)}] tobridge"]
    lines += behavioural.pump_lines(fit, vdd)
    lines += behavioural.control([f"stop when v(done) > {vdd / 2:.6g}",
                                  f"tran 10p {stop:.6g} 0 {MAX_STEP:g} uic",
                                  "wrdata bringup.txt v(lock) v(en) v(park) v(vctrl) v(done)"], osdi)
    return "\n".join(lines) + "\n"


def run_sequence(fit, folder, library=None):
    """The C sequence against the behavioural loop; the judged report and the LOCK pin's check."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    missing = [band for band in BANDS if band not in fit.curves]
    if missing:
        raise BringupError(f"the sequence needs every band characterised, bands {missing} are not")
    osdi = behavioural.compile_models(folder)
    if library is None:
        library = behavioural.build_logic(folder, wrapper=WRAPPER, software=SOFTWARE, library_name=LIBRARY)
    cpu = run_ngspice(folder, "bringup", bringup_deck(fit, osdi, library, RUN_LIMIT), expected=(behavioural.STOPPED,))
    report = judge((folder / "bringup.log").read_text())

    wave = measure.load_wrdata(folder / "bringup.txt", ["v(lock)"])
    held = None
    if "disable_enable" in report.steps:
        held = lock_held_low(wave["time"], wave["v(lock)"], fit.vdd, report.steps["disable_enable"])
    return report, held, cpu


def figures_of(report, held):
    figures = {"failures": report.failures + (held is False)}
    for name, step in report.steps.items():
        figures[f"{name}_us"] = step.end_us - step.start_us
    if "lock" in report.steps and report.steps["lock"].passed:
        figures["first_lock_us"] = report.steps["lock"].end_us - RESET_RELEASE * 1e6
    for key in ("band", "count"):
        if "band_search" in report.steps and key in report.steps["band_search"].values:
            figures[f"search_{key}"] = report.steps["band_search"].values[key]
    figures["lock_pin_held_low"] = int(bool(held))
    figures["bus_reads"] = report.reads
    return figures


def run(setup):
    # The ring's kick shapes the loop's dynamics, which the model bench judges. The sequence needs
    # the curves, the pump and the detector, so the kick is left out to save its run.
    fit = fitting.characterize(setup, kick=False)
    figures = {f"fit_{part}_cpu_s": seconds for part, seconds in fit.cpu.items()}
    figures["fit_cpu_s"] = cpu_seconds()
    report, held, cpu = run_sequence(fit, setup.folder / "bringup")
    for line in report.garbled:
        print(f"bringup: not understood: {line}", file=sys.stderr)
    for name in report.failed:
        print(f"bringup: step {name} {'failed' if name in report.steps else 'did not run'}", file=sys.stderr)
    if held is False:
        print("bringup: the LOCK pin did not stay low from the disable until the new lock", file=sys.stderr)
    figures.update(figures_of(report, held))
    figures["sequence_cpu_s"] = cpu
    figures["cpu_s"] = cpu_seconds()
    return figures


def main():
    parser = argparse.ArgumentParser(description="the C bring-up sequence against the behavioural loop at one corner")
    parser.add_argument("--corner", default="tt", help="corner of a run by hand, outside signoff")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            setup = Setup()
        else:
            setup = fitting.hand_setup(args.corner, ROOT / "build/bringup/bench")
        figures = run(setup)
    except (*FAILURES, BringupError) as error:
        sys.exit(f"bringup: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
