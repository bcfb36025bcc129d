import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ladclk import measure
from ladclk.blocks import bits
from ladclk.spicerun import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
FREF = 40e6
TREF = 1 / FREF
BANDS = range(8)

# digital timing of the model
EDGE = 10e-12
GATE_DELAY = 1e-12
MAX_STEP = 1e-9

# the fit has no start-up figure, so the bias takes the whole 0.5 us allowed for it.
BIAS_SETTLE = 0.5e-6

# the enable clamp's on-resistance is not fitted. It acts only while EN is low.
GROUND_OHM = 500.0

# lock run
RESET_RELEASE = 60e-9
LOCK_LIMIT = 40e-6
LOGIC_LIBRARY = "ladclk_ctrl_cosim.so"
STOPPED = "doAnalyses: pause requested"


class BehaviouralError(RuntimeError):
    pass


_BUILT = {}


# builds

def compile_models(folder):
    """Verilog-A oscillator and filter, compiled into the run folder."""
    if shutil.which("openvaf") is None:
        raise BehaviouralError("openvaf is not on PATH")
    built = {}
    for name in ("vco", "lpf"):
        source = MODEL / f"ladclk_{name}.va"
        target = Path(folder).resolve() / f"ladclk_{name}.osdi"
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise BehaviouralError(f"openvaf failed on {source}: {(result.stdout + result.stderr).strip()[-400:]}")
        built[name] = target
    return built


def logic_sources(include=RTL, wrapper=MODEL / "ladclk_ctrl_cosim.sv"):
    """The wrapper first, then the block's RTL without its untimed delay cell."""
    if not (RTL / "ladclk_ctrl.sv").is_file():
        raise BehaviouralError(f"no {RTL / 'ladclk_ctrl.sv'}")
    if not (Path(include) / "ladclk_trim.svh").is_file():
        raise BehaviouralError(f"no {Path(include) / 'ladclk_trim.svh'} (written by python3 -m ladclk.trim)")
    if not Path(wrapper).is_file():
        raise BehaviouralError(f"no {wrapper}")
    sources = [Path(wrapper), MODEL / "ladclk_lock_delay_timed.sv"]
    sources += sorted(path for path in RTL.glob("*.sv") if path.name != "ladclk_lock_delay.sv")
    return sources


def build_logic(folder, include=RTL, wrapper=MODEL / "ladclk_ctrl_cosim.sv", software=(),
                library_name=LOGIC_LIBRARY):
    """ladclk_ctrl and its bus master as a d_cosim library, built by vlnggen with Verilator.
    The trim table is read from `include`. `software` lists C sources of a bus master that the
    wrapper calls through DPI; Verilator compiles them with g++ beside the model."""
    folder = Path(folder).resolve()
    if shutil.which("verilator") is None:
        raise BehaviouralError("verilator is not on PATH")
    sources = logic_sources(include, wrapper)
    software = [Path(path).resolve() for path in software]
    for path in software:
        if not path.is_file():
            raise BehaviouralError(f"no {path}")
    work = folder / "logic"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    flags = []
    for path in sorted({str(path.parent) for path in software}):
        flags += ["-CFLAGS", f"-I{path}"]
    command = ["ngspice", "vlnggen", "--", "--timing", "-Wno-fatal", f"-I{Path(include).resolve()}", f"-I{RTL}",
               *flags, "--top-module", Path(wrapper).stem, *map(str, sources), *map(str, software)]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "vlnggen.log").write_text(log)

    # vlnggen names the library after a .v file, and these are .sv, so it writes ".so"
    built = work / ".so"
    errors = [line for line in log.splitlines() if line.startswith("%Error") or " error:" in line]
    if result.returncode != 0 or errors or not built.is_file():
        raise BehaviouralError(f"vlnggen failed in {work}: {errors[:3] or result.returncode}")
    if software:
        link_software(work, software)
    library = folder / library_name
    built.replace(library)
    return library


def link_software(work, software):
    """Link the library again with the bus master's objects. vlnggen links only its shim, the
    runtime and the model's archive, so the C objects that Verilator built beside them would be
    left out and the DPI calls unresolved."""
    objects = work / "_obj_dir"
    names = ["verilator_shim", "verilated", "verilated_threads", "verilated_timing",
             *[path.stem for path in software]]
    inputs = [objects / f"{name}.o" for name in names] + [objects / "Vlng__ALL.a"]
    missing = [path.name for path in inputs if not path.is_file()]
    if missing:
        raise BehaviouralError(f"vlnggen left no {', '.join(missing)} in {objects}")
    command = ["g++", "--shared", "-Wl,--no-undefined", *map(str, inputs), "-pthread", "-lpthread", "-latomic",
               "-o", str(work / ".so")]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "link.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BehaviouralError(f"linking the bus master failed in {work}: {result.stderr.strip()[-400:]}")


# deck parts

def vco_model(fit, bands, vdd, first_count=None, extra=()):
    """Model card of the oscillator with the fitted curve of every listed band, and `extra`
    parameters (name=value) after them."""
    values = [f"vdd={vdd:.6g}", f"settle={BIAS_SETTLE:.6g}",
              f"kick_fast={fit.kick_fast:.6g}", f"kick_fast_tau={fit.kick_fast_tau:.6g}",
              f"kick_slow={fit.kick_slow:.6g}", f"kick_slow_tau={fit.kick_slow_tau:.6g}"]
    if first_count is not None:
        values.append(f"first={first_count:d}")
    for band in bands:
        curve = fit.curve(band)
        c0, c1, c2 = curve.coefficients
        values += [f"c0_{band}={c0:.9g}", f"c1_{band}={c1:.9g}", f"c2_{band}={c2:.9g}", f"k_{band}={curve.shape:.9g}",
                   f"vlow{band}={curve.points[0]:.9g}", f"vmid{band}={curve.points[1]:.9g}",
                   f"vhigh{band}={curve.points[-1]:.9g}"]
    values += list(extra)
    lines = [".model vco_model ladclk_vco_model"]
    lines += ["+ " + " ".join(values[index:index + 4]) for index in range(0, len(values), 4)]
    return lines


def detector(fit, vdd):
    """Tri-state detector of two flops and an AND, with the fitted delay and reset width."""
    reset = fit.pfd_reset_s - GATE_DELAY
    if not (fit.pfd_delay_s >= GATE_DELAY and reset >= GATE_DELAY):
        raise BehaviouralError(f"detector delay {fit.pfd_delay_s * 1e12:.1f} ps or reset "
                               f"{fit.pfd_reset_s * 1e12:.1f} ps is too short for the model")
    return [
        "ahigh high pullup",
        ".model pullup d_pullup(load=0)",
        "aup high refd null rst upd upbd dff",
        "adn high fbd null rst dnd dnbd dff",
        f".model dff d_dff(clk_delay={fit.pfd_delay_s:.6g} set_delay={GATE_DELAY:g} reset_delay={GATE_DELAY:g} "
        f"ic=0 rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} clk_load=0 set_load=0 reset_load=0)",
        "arst [upd dnd] rst reset",
        f".model reset d_and(rise_delay={reset:.6g} fall_delay={GATE_DELAY:g} input_load=0)",
        "aupdn [upd dnd] [up dn] tobridge",
        f".model tobridge dac_bridge(out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} input_load=0 "
        f"t_rise={EDGE:g} t_fall={EDGE:g})",
        f".model fromanalog adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
    ]


def filter_and_oscillator(fit):
    return [
        f".model lpf_model ladclk_lpf_model r={fit.r:.6g} c1={fit.c1:.6g} c2={fit.c2:.6g}",
        "nlpf vctrl zero 0 lpf_model",
        "nvco vctrl en band0 band1 band2 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 bias phv phfb ckv ckfb 0 vco_model",
    ]


def reference(vdd, first_edge):
    return [f"vref ckref 0 pulse(0 {vdd:.6g} {first_edge:.6g} {EDGE:g} {EDGE:g} "
            f"{TREF / 2 - EDGE:.6g} {TREF:.6g})"]


def control(lines, osdi):
    return [".option method=trap", ".control", *[f"pre_osdi {path}" for path in osdi.values()],
            "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def edge_times(path, names, vdd):
    wave = measure.load_wrdata(path, names)
    return wave, {name: measure.crossings(wave["time"], wave[name], vdd / 2, "rise") for name in names}


# phase step with fixed codes

def phase_step(fit, ndiv, band, icp, vctrl, step, stop, folder, first_count=None):
    """Reference edge times and edge errors (CKFB - CKREF) after the loop starts `step` seconds
    behind, from VCTRL preset, with BAND, ICP and NDIV held. `first_count` is the divider's
    count between the first two CKFB edges where it is not N."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if not 12 <= ndiv <= 18:
        raise BehaviouralError(f"N must be from 12 to 18, got {ndiv}")
    if not 0 < abs(step) < TREF / 4:
        raise BehaviouralError(f"the step must be non-zero and under a quarter period, got {step * 1e9:.3g} ns")
    if first_count is not None and not 1 <= first_count <= 2 * ndiv:
        raise BehaviouralError(f"a first divider count of {first_count} is out of range")
    if stop < 4 * TREF:
        raise BehaviouralError(f"stop {stop * 1e9:.3g} ns leaves fewer than four reference cycles")
    vdd = fit.vdd
    current = fit.pump_current(icp, band)
    rate = fit.frequency(band, vctrl) / ndiv

    # the reference's first rise crosses mid-supply half an edge after it starts
    first_ref = 5e-9 + max(0.0, -step)
    first_fb = first_ref + EDGE / 2 + step
    start_phase = -first_fb * rate
    if not -0.5 < start_phase < 0:
        raise BehaviouralError(f"CKFB cannot start low before its first edge (phase {start_phase:.3f})")

    osdi = compile_models(folder)
    lines = ["ladclk behavioural phase step"]
    lines += vco_model(fit, [band], vdd, first_count) + filter_and_oscillator(fit)
    lines += [f"ven en 0 {vdd}"]
    lines += [f"vband{index} band{index} 0 {vdd if bit else 0}" for index, bit in enumerate(bits(band, 3))]
    lines += [f"vndiv{index} ndiv{index} 0 {vdd if bit else 0}" for index, bit in enumerate(bits(ndiv, 5))]
    lines += reference(vdd, first_ref)
    lines += ["aclocks [ckref ckfb] [refd fbd] fromanalog"] + detector(fit, vdd)
    lines += [f"bpump 0 vctrl i = {current:.6g} * (v(up) - v(dn)) / {vdd:.6g}"]
    lines += [f".ic v(vctrl)={vctrl:.6g} v(zero)={vctrl:.6g} v(bias)=1 "
              f"v(phfb)={start_phase:.9g} v(phv)={start_phase * ndiv:.9g}"]
    lines += control([f"tran 10p {stop:.6g} 0 {MAX_STEP:g} uic",
                      "wrdata phase_step.txt v(ckref) v(ckfb) v(vctrl)"], osdi)
    run_ngspice(folder, "phase_step", "\n".join(lines) + "\n")

    wave, edges = edge_times(folder / "phase_step.txt", ["v(ckref)", "v(ckfb)"], vdd)
    ref = edges["v(ckref)"]
    ref = ref[ref < wave["time"][-1] - TREF / 2]
    errors = measure.edge_errors(ref, edges["v(ckfb)"], TREF)
    if abs(errors[0] - step) > 0.05 * abs(step):
        raise BehaviouralError(f"the first edge error is {errors[0] * 1e12:.1f} ps, not the step of "
                               f"{step * 1e12:.1f} ps")
    return ref, errors


# lock from reset release, with the logic

def pump_lines(fit, vdd):
    """Pump current from ICP and BAND, active while EN is high and PARK low; park divider and enable clamp."""
    terms = []
    for band in BANDS:
        lowest, highest = fit.pump_current(0, band), fit.pump_current(31, band)
        match = " * ".join(f"(v(band{index}) {'>' if bit else '<'} {vdd / 2:.6g})"
                           for index, bit in enumerate(bits(band, 3)))
        terms.append(f"{match} * ({lowest:.6g} + {(highest - lowest) / 31:.6g} * v(code))")
    code = " + ".join(f"{1 << index} * (v(icp{index}) > {vdd / 2:.6g})" for index in range(5))
    run = f"(v(en) > {vdd / 2:.6g}) * (v(park) < {vdd / 2:.6g})"
    hold = f"(v(en) > {vdd / 2:.6g}) * (v(park) > {vdd / 2:.6g})"
    return [
        f"bcode code 0 v = {code}",
        "bpump 0 vctrl i = " + run + f" * (v(up) - v(dn)) / {vdd:.6g} * (" + " + ".join(terms) + ")",
        f"bpark vctrl 0 i = {hold} * (v(vctrl) - {fit.vpark:.6g}) / {fit.park_ohm:.6g}"
        f" + (v(en) < {vdd / 2:.6g}) * v(vctrl) / {GROUND_OHM:g}",
    ]


LOCK_VECTORS = ("v(lock)", "v(vctrl)", "v(en)", "v(park)", "v(band0)", "v(band1)", "v(band2)")


def lock_deck(fit, ndiv, osdi, library, stop, oscillator=(), until_lock=True, vectors=LOCK_VECTORS):
    """The loop from reset release with the control logic, stopped at LOCK unless `until_lock` is
    cleared. `oscillator` holds extra parameters of the oscillator's model card."""
    vdd = fit.vdd
    lines = ["ladclk behavioural lock with the control logic"]
    lines += vco_model(fit, BANDS, vdd, extra=oscillator) + filter_and_oscillator(fit)
    lines += reference(vdd, TREF / 2)
    lines += [f"vrst rst 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd:.6g})"]
    lines += ["aclocks [ckref ckfb rst] [refd fbd rstd] fromanalog"] + detector(fit, vdd)

    # ratio for the bus master, then the block
    lines += ["alow low pulldown", ".model pulldown d_pulldown(load=0)"]
    ratio = ["high" if bit else "low" for bit in reversed(bits(ndiv, 5))]
    outputs = ["en_d", "park_d", "lock_d", "band2_d", "band1_d", "band0_d",
               *[f"icp{index}_d" for index in reversed(range(5))],
               *[f"ndiv{index}_d" for index in reversed(range(5))]]
    lines += [f"alogic [refd fbd rstd {' '.join(ratio)}] [{' '.join(outputs)}] logic",
              f".model logic d_cosim simulation=\"{library}\" delay={GATE_DELAY:g}"]
    analog = [name[:-2] for name in outputs]
    lines += [f"aoutputs [{' '.join(outputs)}] [{' '.join(analog)}] tobridge"]
    lines += pump_lines(fit, vdd)
    commands = [f"stop when v(lock) > {vdd / 2:.6g}"] if until_lock else []
    commands += [f"tran 10p {stop:.6g} 0 {MAX_STEP:g} uic", "wrdata lock.txt " + " ".join(vectors)]
    lines += control(commands, osdi)
    return "\n".join(lines) + "\n"


def lock_time(fit, ndiv, folder, library=None):
    """Seconds from reset release to LOCK, band search included, with ladclk_ctrl through d_cosim.
    `library` is a logic build from build_logic, made here when not given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if not 12 <= ndiv <= 18:
        raise BehaviouralError(f"N must be from 12 to 18, got {ndiv}")
    missing = [band for band in BANDS if band not in fit.curves]
    if missing:
        raise BehaviouralError(f"the lock run needs every band characterised, bands {missing} are not")
    if not (math.isfinite(fit.park_ohm) and fit.park_ohm > 0):
        raise BehaviouralError(f"the park divider's source resistance is {fit.park_ohm}")
    osdi = compile_models(folder)
    if library is None:
        # one build serves every ratio run from this process in this folder
        if folder not in _BUILT:
            _BUILT[folder] = build_logic(folder)
        library = _BUILT[folder]
    name = f"lock_n{ndiv}"
    run_ngspice(folder, name, lock_deck(fit, ndiv, osdi, library, RESET_RELEASE + LOCK_LIMIT),
                expected=(STOPPED,))
    (folder / "lock.txt").replace(folder / f"{name}.txt")

    wave = measure.load_wrdata(folder / f"{name}.txt", ["v(lock)"])
    rises = measure.crossings(wave["time"], wave["v(lock)"], fit.vdd / 2, "rise")
    if rises.size == 0:
        raise BehaviouralError(f"LOCK did not rise within {LOCK_LIMIT * 1e6:.3g} us of reset release at N = {ndiv}")
    return float(rises[0] - RESET_RELEASE - EDGE / 2)
