import ctypes
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ladclk import behavioural, bringup

ROOT = Path(__file__).resolve().parents[1]
SW = ROOT / "sw"
NS = 1e-9

PASSED = """\
bringup: power_up pass 0.1376 0.6375 result=ok state=2
bringup: band_search pass 0.6375 4.1876 result=ok band=4 count=33
bringup: lock pass 4.1876 6.0875 result=ok state=5 icp=11
bringup: repeat_search pass 6.0875 10.2375 result=ok band=4 count=33
bringup: refused_writes pass 10.2375 10.6875 result=refused refused=2 kept=1 lock=1
bringup: change_n pass 10.6875 15.7875 result=ok divn=18 dropped=1
bringup: reference_loss pass 15.7875 41.9375 result=ok reflost=1 lock_at_loss=0
bringup: disable_enable pass 41.9375 47.7875 result=ok off=8 busy=52 stale=0
bringup: end failures=0 reads=425
"""


# judging the report

def test_judge_passes_a_whole_report():
    report = bringup.judge("ngspice noise before\n" + PASSED + "ngspice noise after\n")
    assert report.failures == 0
    assert report.reads == 425
    assert report.steps["band_search"].values == {"band": 4, "count": 33}
    assert report.steps["lock"].end_us == pytest.approx(6.0875)


def test_judge_counts_a_missing_step():
    text = "".join(line + "\n" for line in PASSED.splitlines() if " change_n " not in line)
    report = bringup.judge(text)
    assert report.failed == ["change_n"]
    assert report.failures == 1


def test_judge_counts_a_failed_step_and_its_end_line():
    text = PASSED.replace("lock pass 4.1876", "lock fail 4.1876").replace("end failures=0", "end failures=1")
    report = bringup.judge(text)
    assert report.failed == ["lock"]
    assert report.failures == 1


def test_judge_fails_an_end_line_that_disagrees():
    text = PASSED.replace("lock pass 4.1876", "lock fail 4.1876")
    assert bringup.judge(text).failures == 2


def test_judge_fails_a_missing_end_line():
    text = "".join(line + "\n" for line in PASSED.splitlines() if " end " not in line)
    report = bringup.judge(text)
    assert not report.finished
    assert report.failures == 1


@pytest.mark.parametrize("old, new", [
    ("lock pass 4.1876 6.0875", "lock pass 4.1876"),
    ("lock pass", "lock passed"),
    ("result=ok state=5", "result=ok state=five"),
    ("bringup: lock ", "bringup: relock "),
])
def test_judge_fails_a_garbled_line(old, new):
    report = bringup.judge(PASSED.replace(old, new))
    assert report.garbled
    assert "lock" in report.failed
    assert report.failures >= 2


def test_judge_fails_a_repeated_step():
    line = PASSED.splitlines()[2]
    report = bringup.judge(PASSED + line + "\n")
    assert report.garbled == [line]
    assert report.failures == 1


def test_judge_fails_steps_out_of_order():
    text = PASSED.replace("change_n pass 10.6875 15.7875", "change_n pass 3.5375 5.6375")
    assert bringup.judge(text).failures == 1
    text = PASSED.replace("change_n pass 10.6875 15.7875", "change_n pass 15.7875 10.6875")
    assert bringup.judge(text).failures == 1


def test_judge_fails_an_empty_log():
    report = bringup.judge("")
    assert report.failed == list(bringup.STEPS)
    assert report.failures == len(bringup.STEPS) + 1


# the LOCK pin through the disable step

def lock_wave(edges, stop=2e-6):
    """LOCK starting high and toggled at the given times, with 10 ps edges."""
    time, level, value = [0.0], [1.8], 1.8
    for edge in edges:
        time += [edge, edge + 10e-12]
        level += [value, 1.8 - value]
        value = 1.8 - value
    time.append(stop)
    level.append(value)
    return np.array(time), np.array(level)


STEP = bringup.Step("disable_enable", True, 0.1, 1.9, "ok")


def test_lock_held_low_through_the_disable():
    time, lock = lock_wave([0.2e-6, 1.85e-6])
    assert bringup.lock_held_low(time, lock, 1.8, STEP)


def test_lock_held_low_fails_a_stale_lock():
    time, lock = lock_wave([0.2e-6, 0.6e-6, 0.65e-6, 1.85e-6])
    assert not bringup.lock_held_low(time, lock, 1.8, STEP)


def test_lock_held_low_fails_a_lock_read_late():
    # the pin rose 500 ns before the program read the lock
    time, lock = lock_wave([0.2e-6, 1.4e-6])
    assert not bringup.lock_held_low(time, lock, 1.8, STEP)


def test_lock_held_low_fails_a_lock_that_never_fell():
    time, lock = lock_wave([])
    assert not bringup.lock_held_low(time, lock, 1.8, STEP)


# host build of the driver against a fake register block

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.POINTER(ctypes.c_uint16))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint16)
IDLE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint)
NOW = ctypes.CFUNCTYPE(ctypes.c_double, ctypes.c_void_p)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("idle", IDLE), ("now_us", NOW), ("context", ctypes.c_void_p)]


class Pll(ctypes.Structure):
    _fields_ = [("bus", ctypes.POINTER(Bus)), ("status", ctypes.c_uint16), ("reads", ctypes.c_uint)]


OK, TIMEOUT, REFUSED, CALFAIL = 0, 1, 2, 3
LOCK_POLLS = 160


class FakeBlock:
    """Registers of ladclk_ctrl with a STATUS that the test scripts, read by read number."""

    def __init__(self, status=lambda read: 0x0400, hung=False):
        self.registers = {0x00: 0x0005, 0x04: 16, 0x0C: 4, 0x10: 16, 0x14: 0}
        self.status, self.hung = status, hung
        self.status_reads, self.cycles = 0, 0
        self.bus = Bus(READ(self.read), WRITE(self.write), IDLE(self.idle), NOW(self.now), None)

    def read(self, context, address, value):
        self.cycles += 2
        if self.hung:
            return 2
        if address == 0x08:
            value[0] = self.status(self.status_reads)
            self.status_reads += 1
            return 0
        if address not in self.registers:
            return 1
        value[0] = self.registers[address]
        return 0

    def write(self, context, address, value):
        self.cycles += 2
        if address == 0x04 and not 12 <= value <= 18 or address in (0x0C, 0x10, 0x14):
            return 1
        if address != 0x08:
            self.registers[address] = value & ~0x0002 if address == 0x00 else value
        return 0

    def idle(self, context, cycles):
        self.cycles += cycles

    def now(self, context):
        return self.cycles * 0.025


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    library = folder / "libladclk.so"
    sources = [SW / "ladclk_driver.c", SW / "ladclk_bringup.c"]
    result = subprocess.run(["g++", "-shared", "-fPIC", "-Wall", "-Wextra", "-Werror", "-I", str(SW),
                             *map(str, sources), "-o", str(library)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return ctypes.CDLL(str(library))


def connect(driver, block):
    pll = Pll()
    driver.ladclk_init(ctypes.byref(pll), ctypes.byref(block.bus))
    return pll


def test_driver_times_out_after_its_poll_count(driver):
    block = FakeBlock()
    pll = connect(driver, block)
    assert driver.ladclk_wait_lock(ctypes.byref(pll), LOCK_POLLS) == TIMEOUT
    assert block.status_reads == LOCK_POLLS
    assert pll.reads == LOCK_POLLS
    assert block.cycles == 4 * LOCK_POLLS


def test_driver_returns_at_the_first_lock(driver):
    block = FakeBlock(lambda read: 0x0501 if read >= 7 else 0x0410)
    pll = connect(driver, block)
    assert driver.ladclk_wait_lock(ctypes.byref(pll), LOCK_POLLS) == OK
    assert block.status_reads == 8
    assert pll.status == 0x0501


def test_driver_reports_calfail(driver):
    block = FakeBlock(lambda read: 0x0608 if read >= 5 else 0x0210)
    pll = connect(driver, block)
    assert driver.ladclk_wait_lock(ctypes.byref(pll), LOCK_POLLS) == CALFAIL
    assert block.status_reads == 6
    block = FakeBlock(lambda read: 0x0608 if read >= 5 else 0x0110)
    pll = connect(driver, block)
    assert driver.ladclk_wait_state(ctypes.byref(pll), 4, LOCK_POLLS) == CALFAIL
    assert block.status_reads == 6


def test_driver_reports_refused_writes(driver):
    block = FakeBlock()
    pll = connect(driver, block)
    for ratio in (11, 19, 31):
        assert driver.ladclk_set_ratio(ctypes.byref(pll), ratio) == REFUSED
        assert block.registers[0x04] == 16
    assert driver.ladclk_set_ratio(ctypes.byref(pll), 12) == OK
    assert block.registers[0x04] == 12
    assert driver.ladclk_set_ratio(ctypes.byref(pll), 18) == OK
    assert block.registers[0x04] == 18


def test_driver_keeps_ctrl_fields(driver):
    block = FakeBlock()
    block.registers[0x00] = 0x000D
    pll = connect(driver, block)
    assert driver.ladclk_disable(ctypes.byref(pll)) == OK
    assert block.registers[0x00] == 0x000C
    assert driver.ladclk_enable(ctypes.byref(pll)) == OK
    assert block.registers[0x00] == 0x000D


def test_driver_times_out_on_a_hung_bus(driver):
    block = FakeBlock(hung=True)
    pll = connect(driver, block)
    assert driver.ladclk_wait_lock(ctypes.byref(pll), LOCK_POLLS) == TIMEOUT
    assert block.cycles == 2


def test_sequence_against_a_block_that_never_locks(driver, capfd):
    # the sequencer stays in SEARCH, so every step after power-up must fail within its polls
    block = FakeBlock(lambda read: 0x0210)
    pll = connect(driver, block)
    assert driver.ladclk_bringup(ctypes.byref(pll)) == len(bringup.STEPS) - 1
    report = bringup.judge(capfd.readouterr().out)
    assert report.failed == list(bringup.STEPS[1:])
    assert report.steps["lock"].result == "timeout"
    assert not report.garbled
    assert report.failures == len(bringup.STEPS) - 1


def test_link_needs_the_objects_that_verilator_built(tmp_path):
    (tmp_path / "_obj_dir").mkdir()
    with pytest.raises(behavioural.BehaviouralError, match="ladclk_driver.o"):
        behavioural.link_software(tmp_path, [SW / "ladclk_driver.c"])


def test_reference_stops_in_a_low_phase():
    gate = next(line for line in bringup.reference(1.8) if line.startswith("vgate"))
    times = [float(value) for value in gate.split("pwl(")[1].rstrip(")").split()[0::2]]
    period = bringup.TREF
    stop, restart = times[1], times[3]
    assert stop == pytest.approx(bringup.REFERENCE_STOP, abs=period)
    assert restart - stop == pytest.approx(bringup.REFERENCE_GAP)
    # the raw clock rises half a period into each cycle, so a quarter period in is low
    for time in (stop, restart):
        assert (time % period) == pytest.approx(period / 4, abs=1e-12)


def test_figures_count_a_lock_pin_that_stayed_high():
    report = bringup.judge(PASSED)
    assert bringup.figures_of(report, True)["failures"] == 0
    figures = bringup.figures_of(report, False)
    assert figures["failures"] == 1
    assert figures["lock_pin_held_low"] == 0
    assert figures["change_n_us"] == pytest.approx(5.1)
    assert figures["first_lock_us"] == pytest.approx(6.0875 - 0.06)
    assert (figures["search_band"], figures["search_count"]) == (4, 33)
