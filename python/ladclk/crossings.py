import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ladclk.corner import CORNERS
from ladclk.drift import HEADING as RAMP_HEADING
from ladclk.measure import MeasurementError
from ladclk.pump import pulse_figures
from ladclk.trim_table import ICP_RANGE_UA

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/ladclk.limits.toml"
EXTRACTED = ROOT / "build/extracted/ladclk_vco.spice"
CROSSINGS = ("ss_cold", "ff_hot", "ss_rlow", "ff_rhigh")
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) *= *(\S+)\s*$")

# the pump runs at the lowest and the highest current that the trim table gives at any corner, because
# a crossing's band current lies between those of its own process and its passives' corner
ICP_LOW = min(low for low, _ in ICP_RANGE_UA.values())
ICP_HIGH = max(high for _, high in ICP_RANGE_UA.values())

# block bounds, which the limits file does not hold
OFFSET_PS = 55
CHARGE_FC = 2
PULSE_PCT = 5
RESET_PS = (150, 300)
HOLD_SHARE = 0.1


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    source: str = ""
    absolute: bool = False

    def limit(self):
        name = f"|{self.figure}|" if self.absolute else self.figure
        if math.isinf(self.low):
            return f"{name} at most {self.high:g}"
        if math.isinf(self.high):
            return f"{name} at least {self.low:g}"
        return f"{name} from {self.low:g} to {self.high:g}"

    def holds(self, value):
        value = abs(value) if self.absolute else value
        return self.low <= value <= self.high


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    command: tuple
    figures: tuple
    checks: tuple = ()
    extracted: bool = False
    post: str = ""
    icp: float = None

    def run_name(self):
        return self.name if self.icp is None else f"{self.name}_icp{self.icp:g}"


@dataclass
class Result:
    bench: Bench
    crossing: str
    folder: Path
    figures: dict = field(default_factory=dict)
    verdict: str = "failed"
    reasons: list = field(default_factory=list)
    cpu_s: float = math.nan


def row_check(rows, name, figure):
    """A check from a row of the limits file, with its figure as the bench prints it."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise CrossingError(f"the limits file holds {len(found)} rows named {name}, not one")
    row = found[0]
    if row.get("figure") != figure:
        raise CrossingError(f"row {name} judges {row.get('figure')}, not {figure}")
    if "min" not in row and "max" not in row:
        raise CrossingError(f"row {name} has no limit")
    return Check(figure.split(".", 1)[1], row.get("min", -math.inf), row.get("max", math.inf), f"row {name}")


def benches(rows, crossing):
    """Each block's shortest bench at one crossing."""
    vdd = CORNERS[crossing][2]
    python = (sys.executable, "-m")
    run = ("bench/run.sh",)
    osc = ("cover_low_mhz", "cover_high_mhz", "overlap_min_pct", "f_c0_bottom_mhz", "f_c0_vpark_mhz", "f_c7_top_mhz")
    charge = tuple(f"{kind}_{point}_{unit}" for kind, unit in (("offset", "ps"), ("q", "fc"))
                   for point in ("low", "mid", "high"))
    buffer = ("rise_ps", "fall_ps", "duty_pct", "delay_ps", "power_mw", "hold_max_mv")
    found = [
        Bench("divider", "divider", (*python, "ladclk.divider"),
              ("count_errors", "n_periods_checked", "ring_fastest_mhz", "clock_mhz"),
              (row_check(rows, "divider_fastest", "divider.count_errors"),), extracted=True),
        Bench("startup", "bias start-up", (*python, "ladclk.startup"), ("settle_us", "ib_c0_ua", "ib_c7_ua"),
              (row_check(rows, "bias_startup", "startup.settle_us"),), extracted=True),
        Bench("osc", "VCO", (*python, "ladclk.osc"), osc,
              (row_check(rows, "tuning_low", "osc.cover_low_mhz"), row_check(rows, "tuning_high", "osc.cover_high_mhz"),
               row_check(rows, "band_overlap", "osc.overlap_min_pct")), extracted=True),
    ]
    for icp in (ICP_LOW, ICP_HIGH):
        found.append(Bench("cp_charge", "detector and pump", (*run, "bench/ladclk_cp_charge.sp", crossing, f"icp={icp:g}"),
                           ("icp_ua", *charge),
                           tuple(Check(f"offset_{point}_ps", high=OFFSET_PS, source="pump offset", absolute=True)
                                 for point in ("low", "mid", "high"))
                           + tuple(Check(f"q_{point}_fc", high=CHARGE_FC, source="pump charge", absolute=True)
                                   for point in ("low", "mid", "high")), icp=icp))
        found.append(Bench("cp_pulse", "detector and pump", (*run, "bench/ladclk_cp_pulse.sp", crossing, f"icp={icp:g}"),
                           ("pulse_worst_pct", "charge_worst_pct"),
                           (Check("pulse_worst_pct", high=PULSE_PCT, source="pump pulse", absolute=True),),
                           post="pulse.txt", icp=icp))
    found += [
        Bench("pfd_reset", "detector and pump", (*run, "bench/ladclk_pfd_reset.sp", crossing),
              ("reset_ps", "dn_width_ps", "lead_up_ps", "lag_dn_ps"),
              tuple(Check(name, *RESET_PS, source="detector reset") for name in ("reset_ps", "dn_width_ps"))),
        Bench("lpf_values", "filter", (*run, "bench/ladclk_lpf_values.sp", crossing),
              ("r_kohm", "c1_pf", "c2_pf", "c_total_pf")),
        Bench("buf_drive", "buffer", (*run, "bench/ladclk_buf_drive.sp", crossing), buffer,
              (Check("hold_max_mv", high=round(HOLD_SHARE * vdd * 1e3, 1), source="buffer hold"),)),
    ]
    return found


def parse_figures(text):
    """The 'name = number' lines of a bench's output; a name given twice or a garbled number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"figure {name} is '{value}', not a number") from None
        if name in figures and figures[name] != number:
            raise CrossingError(f"figure {name} is printed twice, {figures[name]:g} and {number:g}")
        figures[name] = number
    return figures


def judge(result):
    """Verdict of one run: failed when it did not run or lacks a figure, miss when a check fails."""
    missing = [name for name in result.bench.figures if not math.isfinite(result.figures.get(name, math.nan))]
    missing += [check.figure for check in result.bench.checks
                if check.figure not in result.bench.figures and check.figure not in result.figures]
    if missing:
        result.reasons.append(f"no figure {', '.join(missing)}")
    if result.reasons:
        result.verdict = "failed"
        return result.verdict
    missed = [check for check in result.bench.checks if not check.holds(result.figures[check.figure])]
    result.reasons += [f"{check.figure} = {result.figures[check.figure]:.4g} against {check.limit()}" for check in missed]
    result.verdict = "miss" if missed else "pass"
    return result.verdict


def simulated_extraction(folder):
    """Fails unless every deck of a run includes the VCO's extraction and none its schematic."""
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise CrossingError(f"no deck in {folder}")
    for deck in decks:
        includes = [line.split(None, 1)[1].strip() for line in deck.read_text().splitlines()
                    if line.lower().startswith(".include ")]
        if any(Path(path).name == "ladclk_vco.spice" and Path(path).parent.name == "spice" for path in includes):
            raise CrossingError(f"{deck.name} includes the VCO's schematic")
        if str(EXTRACTED) not in includes:
            raise CrossingError(f"{deck.name} does not include {EXTRACTED}")


def run(bench, crossing, folder):
    result = Result(bench, crossing, folder / crossing / bench.run_name())
    result.folder.mkdir(parents=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), LADCLK_CORNER=crossing,
                       LADCLK_FOLDER=str(result.folder), LADCLK_VCO=str(EXTRACTED))
    environment = {name: value for name, value in environment.items() if not name.startswith("SIGNOFF_")}
    process = subprocess.run(bench.command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (result.folder / "stdout.txt").write_text(process.stdout)
    (result.folder / "stderr.txt").write_text(process.stderr)
    try:
        result.figures = parse_figures(process.stdout)
        if process.returncode != 0:
            lines = [line for line in process.stderr.splitlines() if line.strip()]
            result.reasons.append(f"exit {process.returncode}: {lines[-1] if lines else 'no message'}")
        else:
            if bench.extracted:
                simulated_extraction(result.folder)
            if bench.post:
                result.figures.update(pulse_figures(result.folder / bench.post))
    except (CrossingError, MeasurementError, OSError) as error:
        result.reasons.append(str(error))
    result.cpu_s = result.figures.get("cpu_s", math.nan)
    judge(result)
    return result


# record

def escaped(text):
    return text.replace("|", "\\|")


def cell(value):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.4g}"


def bench_table(results):
    """The runs of one bench as a markdown table: crossing, pump current, figures, verdict and CPU."""
    if len({result.bench.name for result in results}) != 1:
        raise CrossingError("a table holds the runs of one bench")
    names = list(results[0].bench.figures)
    current = results[0].bench.icp is not None
    heading = ["Crossing", *(["Icp (uA)"] if current else []), *names, "Verdict", "cpu_s"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for result in results:
        values = [cell(result.figures.get(name)) for name in names]
        verdict = result.verdict if not result.reasons else escaped(f"{result.verdict}: {'; '.join(result.reasons)}")
        lines.append("| " + " | ".join([result.crossing, *([f"{result.bench.icp:g}"] if current else []),
                                        *values, verdict, cell(result.cpu_s)]) + " |")
    return "\n".join(lines)


def limits_table(benches_run):
    lines = ["| Bench | Limit | From |", "|---|---|---|"]
    seen = set()
    for bench in benches_run:
        for check in bench.checks:
            key = (bench.name, check.limit())
            if key not in seen:
                seen.add(key)
                lines.append(f"| {bench.name} | {escaped(check.limit())} | {check.source} |")
    return "\n".join(lines)


def document(results, run):
    """doc/crossings.md from the results of one run of every bench at every crossing."""
    if not results:
        raise CrossingError("no results to record")
    blocks = []
    for result in results:
        if result.bench.block not in blocks:
            blocks.append(result.bench.block)
    conditions = ["| Crossing | Transistors | Resistors and capacitors | VDD (V) | Temperature (C) |",
                  "|---|---|---|---|---|"]
    for crossing in dict.fromkeys(result.crossing for result in results):
        process, rescap, vdd, temp = CORNERS[crossing]
        conditions.append(f"| {crossing} | {process} | {rescap} | {vdd:g} | {temp:g} |")
    counts = {verdict: sum(1 for result in results if result.verdict == verdict) for verdict in ("pass", "miss", "failed")}
    total_cpu = sum(result.cpu_s for result in results if math.isfinite(result.cpu_s))
    text = [
        "# Crossings",
        "",
        "Each block's shortest bench runs once at four crossings of the specification's ranges: slow and cold "
        "(ss_cold), fast and hot at the low supply (ff_hot), and passives against transistors (ss_rlow, "
        "ff_rhigh). CI runs the divider bench alone at ff_hot and ss_rlow. The benches that hold the VCO "
        "(divider, startup and osc) simulate its extraction, build/extracted/ladclk_vco.spice, and each of "
        "their decks is checked for it. The other blocks are simulated from their schematics.",
        "",
        f"This file is written by `python3 -m ladclk.crossings` (`make crossings`). {run}",
        "",
        "\n".join(conditions),
        "",
        "## Limits",
        "",
        "A row of signoff/ladclk.limits.toml judges the benches that CI also runs. The detector, pump and "
        "buffer decks are held to the bounds of their blocks, and the filter's values have no bound of their own. "
        f"The pump runs at {ICP_LOW:g} and {ICP_HIGH:g} uA, the lowest and the highest current that the trim "
        "table gives at any corner. A run that stops or lacks a figure has failed.",
        "",
        limits_table(dict.fromkeys(result.bench for result in results)),
        "",
        "## Results",
        "",
        f"Of {len(results)} runs, {counts['pass']} pass, {counts['miss']} miss and {counts['failed']} failed, "
        f"for {total_cpu:.0f} s of CPU in all.",
    ]
    for block in blocks:
        text += ["", f"### {block[0].upper()}{block[1:]}"]
        names = dict.fromkeys(result.bench.name for result in results if result.bench.block == block)
        for name in names:
            text += ["", bench_table([result for result in results if result.bench.name == name])]
    return "\n".join(text) + "\n"


def commit_named():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    changed = [line for line in status.stdout.splitlines() if not line.endswith("doc/crossings.md")]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    parser.add_argument("--folder", default=str(ROOT / "build/crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.md"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--crossing", action="append", choices=CROSSINGS)
    parser.add_argument("--bench", action="append", help="run these benches alone, while working")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    try:
        if folder.exists() and any(folder.iterdir()):
            raise CrossingError(f"{folder} is not empty; every run starts in a folder of its own")
        if not EXTRACTED.is_file():
            raise CrossingError(f"no {EXTRACTED} (make extract)")
        rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
        commit = commit_named()
        crossings = args.crossing or list(CROSSINGS)
        work = [(bench, crossing) for crossing in crossings for bench in benches(rows, crossing)
                if not args.bench or bench.name in args.bench]
        if not work:
            raise CrossingError(f"no bench named {', '.join(args.bench)}")
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")

    # the longest benches go first, so that three runs at a time end together
    order = sorted(work, key=lambda item: [bench.name for bench, _ in work].index(item[0].name))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda item: run(item[0], item[1], folder), order))
    results = sorted(done, key=lambda result: (crossings.index(result.crossing), work.index((result.bench, result.crossing))))
    for result in results:
        print(f"{result.crossing} {result.bench.run_name()}: {result.verdict} cpu_s = {cell(result.cpu_s)}"
              + (f" ({'; '.join(result.reasons)})" if result.reasons else ""))
    Path(args.doc).write_text(document(results, f"The runs were made on commit {commit}.") + ramp_section(args.doc))
    return 1 if any(result.verdict != "pass" for result in results) else 0


def ramp_section(path):
    """The section that make drift-ramp keeps at the end of the file, so that a new record of the
    crossings leaves it in place."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if RAMP_HEADING not in text:
        return ""
    return "\n" + text[text.index(RAMP_HEADING):]


if __name__ == "__main__":
    sys.exit(main())
