#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
JUDGE = FLOW / "judge.tcl"
DESIGN = "ladclk_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

DELAY_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
DELAY_CHAINS = ("lock_window.ref_delay", "lock_window.fb_delay")
DELAY_STAGES = 3

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
JUDGED_CORNER = re.compile(r"^corner (\S+) (\S+)$")
WINDOW = re.compile(r"^lock window early (\S+) late (\S+)$")
INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]+)\s*\)")


class FlowError(RuntimeError):
    pass


def parse_judge(text, corner):
    """Worst setup and hold slack, and the lock window's sides, in ns from one corner's timing run."""
    corners = [JUDGED_CORNER.match(line.strip()) for line in text.splitlines()]
    corners = [match.group(1) for match in corners if match]
    if corners != [corner]:
        raise FlowError(f"the {corner} timing run names the corners {corners}, not {corner} alone")
    slack = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        check = "setup" if match.group(1) == "max" else "hold"
        if check in slack:
            raise FlowError(f"the {corner} timing run reports its worst {check} slack twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable {check} slack '{match.group(2)}' at {corner}") from None
        if not math.isfinite(value):
            raise FlowError(f"no timed {check} path at {corner} (slack {match.group(2)})")
        slack[check] = value
    for check in ("setup", "hold"):
        if check not in slack:
            raise FlowError(f"the {corner} timing run has no worst {check} slack")
    windows = [WINDOW.match(line.strip()) for line in text.splitlines()]
    windows = [match for match in windows if match]
    if len(windows) != 1:
        raise FlowError(f"the {corner} timing run reports the lock window {len(windows)} times, not once")
    try:
        slack["early"], slack["late"] = (float(value) for value in windows[0].groups())
    except ValueError:
        raise FlowError(f"unreadable lock window at {corner}: {windows[0].group(0)}") from None
    return slack


def worst(slack):
    return min(slack["setup"], slack["hold"])


def parse_route(metrics_text, drc_text):
    """Routing and antenna violations from the router's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets"),
                      ("antenna_pins", "detailedroute__antenna__violating__pins")):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"the routing metrics hold no count {key} (found {value!r})")
        counts[name] = value
    reported = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if reported != counts["drc"]:
        raise FlowError(f"the DRC report lists {reported} violations, the metrics {counts['drc']}")
    return counts


def parse_klayout_drc(text):
    """Items in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError:
        raise FlowError("the KLayout DRC report is not a complete report database") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no list of items")
    return len(items.findall("item"))


def delay_chains(netlist):
    """Stages of each lock delay chain in the routed netlist, each driving the next."""
    cells = {}
    for match in INSTANCE.finditer(netlist):
        name = match.group(2).lstrip("\\").strip()
        cells[name] = (match.group(1), dict(CONNECTION.findall(match.group(3))))
    for chain in DELAY_CHAINS:
        driven = None
        for stage in range(DELAY_STAGES):
            name = f"{chain}.stage_{stage}"
            if name not in cells:
                raise FlowError(f"the routed netlist has no {name}")
            master, pins = cells[name]
            if master != DELAY_CELL:
                raise FlowError(f"{name} is a {master}, not a {DELAY_CELL}")
            if driven is not None and pins.get("A") != driven:
                raise FlowError(f"{name} is not driven by the stage before it")
            driven = pins.get("X")
        extra = f"{chain}.stage_{DELAY_STAGES}"
        if extra in cells:
            raise FlowError(f"the chain {chain} has more than {DELAY_STAGES} stages")
    return len(DELAY_CHAINS) * DELAY_STAGES


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def make(folder, target, log, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", "NUM_CORES=1", *extra, target]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-5:]
        raise FlowError(f"make {target} failed with exit code {result.returncode}: {tail}")
    return (folder / log).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of ladclk_ctrl on sky130hd")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # synthesis to the routed layout, then KLayout's DRC on its GDS
    make(folder, "finish", "flow.log")
    make(folder, "drc", "drc.log")

    chain_cells = delay_chains(read(results / "6_final.v"))
    route = parse_route(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    read(reports / "drt_antennas.log")
    layout_drc = parse_klayout_drc(read(reports / "6_drc.lyrdb"))

    # one corner's Liberty loaded at a time
    slack = {}
    for corner in CORNERS:
        output = make(folder, "run", f"judge_{corner}.log",
                      [f"RUN_SCRIPT={JUDGE}", f"JUDGE_CORNER={corner}", f"RUN_LOG_NAME_STEM=judge_{corner}"])
        slack[corner] = parse_judge(output, corner)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    print(f"# {chain_cells} cells of {DELAY_CELL} in the lock delay chains, kept")
    print(f"# routing DRC {route['drc']}, antenna nets {route['antenna_nets']}, "
          f"KLayout DRC {layout_drc}")
    for corner in CORNERS:
        print(f"# {corner}: setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns, "
              f"lock window {slack[corner]['early']:.2f} ns early and {slack[corner]['late']:.2f} ns late")
    print(f"# logs in {folder}")
    print(f"violations = {route['drc'] + route['antenna_nets'] + layout_drc}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst(slack[corner]):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
