import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TRIM = "ladclk_trim.svh"

# bench files that stand in for an RTL file of the same module
TIMED_DELAY = TB / "ladclk_lock_delay.sv"
APERTURE_SYNC = TB / "ladclk_sync_aperture.sv"
BENCH = [TB / "ladclk_core_model.sv", TB / "ladclk_ctrl_tb.sv"]
RESET = [TB / "ladclk_reset_tb.sv"]

# lock-window delay of three sky130_fd_sc_hd__dlygate4sd3_1 at the kit's slow and fast corners, in ns
WINDOW_DELAYS = (3.1, 1.05)

BENCH_COUNT = re.compile(r"^logic bench: (\d+) checks, (\d+) failures$")
RESET_COUNT = re.compile(r"^reset test: (\d+) outputs unknown$")


class LogicError(RuntimeError):
    pass


def _lines(text):
    return [line.strip() for line in text.splitlines() if line.strip()]


def parse_bench(text):
    """Failures of the closed-loop bench from its log, checked against its FAIL lines."""
    counts = [BENCH_COUNT.match(line) for line in _lines(text)]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise LogicError(f"the bench log holds {len(counts)} final counts, not one")
    checks, failures = int(counts[0].group(1)), int(counts[0].group(2))
    failed = [line for line in _lines(text) if line.startswith("FAIL ")]
    if checks == 0:
        raise LogicError("the bench made no checks")
    if failures != len(failed):
        raise LogicError(f"the bench counts {failures} failures but prints {len(failed)}")
    return failures, checks, failed


def parse_reset(text):
    """Outputs still unknown after reset release, from the reset test's log."""
    counts = [RESET_COUNT.match(line) for line in _lines(text)]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise LogicError(f"the reset log holds {len(counts)} final counts, not one")
    unknown = int(counts[0].group(1))
    failed = [line for line in _lines(text) if line.startswith("FAIL ")]
    if unknown != len(failed):
        raise LogicError(f"the reset test counts {unknown} unknown outputs but prints {len(failed)}")
    return unknown, failed


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, name):
    """One tool run in the folder, its output kept as NAME.log; a non-zero exit fails."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(str(part) for part in command) + "\n" + output)
    if result.returncode != 0:
        raise LogicError(f"{name} failed with exit code {result.returncode}: {_lines(output)[-3:]}")
    return output


def rtl_files(replaced=()):
    files = sorted(RTL.glob("*.sv"))
    if not any(path.name == "ladclk_ctrl.sv" for path in files):
        raise LogicError(f"no ladclk_ctrl.sv in {RTL}")
    return [path for path in files if path.name not in replaced]


def include_flags(extra):
    folders = [RTL, *extra]
    if not any((folder / TRIM).is_file() for folder in folders):
        raise LogicError(f"{TRIM} is in none of {', '.join(str(folder) for folder in folders)}")
    return [f"-I{folder}" for folder in folders]


def compile_icarus(folder, name, sources, includes):
    for path in sources:
        if not path.is_file():
            raise LogicError(f"missing source {path}")
    output = run([tool("iverilog"), "-g2012", "-Wall", *includes, "-o", f"{name}.vvp", *map(str, sources)],
                 folder, f"{name}_build")
    warnings = [line for line in _lines(output) if "warning" in line.lower() or "error" in line.lower()]
    if warnings:
        raise LogicError(f"iverilog warns on {name}: {warnings[:3]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladclk_ctrl closed-loop bench and reset test")
    parser.add_argument("--include", action="append", type=Path, default=[],
                        help="another folder to search for ladclk_trim.svh")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic/run)")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    includes = include_flags([path.resolve() for path in args.include])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # lint, then the three builds
    output = run([tool("verilator"), "--lint-only", "-Wall", *includes, "--top-module", "ladclk_ctrl",
                  *map(str, rtl_files())], folder, "lint")
    if "%Warning" in output or "%Error" in output:
        raise LogicError("verilator lint is not clean, see lint.log")
    compile_icarus(folder, "bench", [*rtl_files({TIMED_DELAY.name}), TIMED_DELAY, *BENCH], includes)
    compile_icarus(folder, "aperture", [*rtl_files({TIMED_DELAY.name, "ladclk_sync.sv"}), APERTURE_SYNC,
                                        TIMED_DELAY, *BENCH], includes)
    compile_icarus(folder, "reset", [*rtl_files(), *RESET], includes)

    vvp = tool("vvp")
    bench_log = run([vvp, "-n", "bench.vvp"], folder, "bench")
    bench_failures, bench_checks, bench_failed = parse_bench(bench_log)
    aperture_failures, aperture_checks, aperture_failed = parse_bench(
        run([vvp, "-n", "aperture.vvp", "+aperture"], folder, "aperture"))
    window_failures, window_checks, window_failed = 0, 0, []
    for delay in WINDOW_DELAYS:
        failures, checks, failed = parse_bench(
            run([vvp, "-n", "bench.vvp", "+window", f"+lock_delay={delay}"], folder, f"window_{delay}"))
        window_failures += failures
        window_checks += checks
        window_failed += [f"{line} [window {delay} ns]" for line in failed]
    unknown, reset_failed = parse_reset(run([vvp, "-n", "reset.vvp"], folder, "reset"))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    for line in _lines(bench_log):
        if "locked" in line and not line.startswith("FAIL "):
            print(f"# {line}")
    for line in bench_failed + aperture_failed + window_failed + reset_failed:
        print(line)
    print(f"# {bench_checks + aperture_checks + window_checks} checks in the closed-loop bench, logs in {folder}")
    print(f"failures = {bench_failures + aperture_failures + window_failures}")
    print(f"reset_unknowns = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
