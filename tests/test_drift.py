from types import SimpleNamespace

import numpy as np
import pytest

from ladclk import behavioural, drift, measure
from ladclk.behavioural import EDGE, RESET_RELEASE, TREF
from ladclk.fit import TuningCurve
from ladclk.spicerun import run_ngspice

PS = 1e-12
NS = 1e-9
US = 1e-6
VDD = 1.8
VREF = 0.846
RAMP = drift.Ramp(at=1 * US, rise=2 * US, hold=0.5 * US, fall=2 * US, after=0.5 * US)
LOCK_AT = 0.6 * US


def bounds(share):
    return VREF - 0.40 + 0 * share, VREF + 0.40 + 0 * share


def clock(time, delay):
    """A sine clock whose rising crossings of VDD/2 fall at k TREF + delay."""
    return VDD / 2 * (1 + np.sin(2 * np.pi * (time - delay) / TREF))


def record(delay=lambda time: 300 * PS + 0 * time, vctrl=lambda time: 0.85 + 0 * time,
           lock=lambda time: time > LOCK_AT, band=4, stop=RAMP.stop, step=0.25 * NS):
    """A ramp run's record with CKFB lagging CKREF by delay(time), in lock from LOCK_AT."""
    time = np.arange(0, stop + step / 2, step)
    wave = {"time": time, "v(ckref)": clock(time, 0.0), "v(ckfb)": clock(time, delay(time)),
            "v(vctrl)": vctrl(time), "v(lock)": VDD * lock(time).astype(float)}
    codes = np.broadcast_to(band, time.shape) if np.isscalar(band) else band(time)
    for index in range(3):
        wave[f"v(band{index})"] = VDD * ((codes >> index) & 1).astype(float)
    return wave


def judge(wave):
    return drift.judge(wave, RAMP, bounds, VDD)


# ramp profile

def test_share_follows_the_ramp():
    at, rise, hold, fall = RAMP.at, RAMP.rise, RAMP.hold, RAMP.fall
    times = [0, at, at + rise / 2, at + rise, at + rise + hold / 2, at + rise + hold + fall / 4,
             at + rise + hold + fall, RAMP.stop]
    assert RAMP.share(times) == pytest.approx([0, 0, 0.5, 1, 1, 0.75, 0, 0], abs=1e-12)


def test_ramp_parameters_name_the_model_card():
    assert RAMP.parameters() == ["ramp=1", "ramp_at=1e-06", "ramp_rise=2e-06", "ramp_hold=5e-07", "ramp_fall=2e-06"]


# judgement

def test_clean_record_holds():
    hold = judge(record())
    assert hold.held, hold.reasons
    assert hold.error_ps == pytest.approx(300, abs=2)
    assert hold.lock_us == pytest.approx((LOCK_AT - RESET_RELEASE - EDGE / 2) / US, abs=1e-3)
    assert hold.band == 4
    assert hold.slips == 0
    assert hold.lock_low_us == 0
    assert hold.margin_mv == pytest.approx(396, abs=0.1)
    assert np.isnan(hold.leaves_at)


def test_slipped_cycle_fails():
    # CKFB falls a whole period behind over 200 ns in the middle of the hold
    middle = RAMP.at + RAMP.rise + RAMP.hold / 2
    hold = judge(record(delay=lambda time: 300 * PS + TREF * np.clip((time - middle) / (200 * NS), 0, 1)))
    assert not hold.held
    assert hold.slips == 1
    assert hold.error_ps == pytest.approx((TREF + 300 * PS) / PS, abs=2)
    assert any("edge error" in reason for reason in hold.reasons)


def test_edge_error_beyond_the_bound_fails():
    hold = judge(record(delay=lambda time: 7 * NS + 0 * time))
    assert not hold.held
    assert hold.slips == 0
    assert hold.error_ps == pytest.approx(7000, abs=2)


@pytest.mark.parametrize("early, late", [(400 * PS, -600 * PS), (-400 * PS, 600 * PS), (-600 * PS, 400 * PS)])
def test_largest_edge_error_keeps_its_sign(early, late):
    middle = RAMP.at + RAMP.rise + RAMP.hold
    hold = judge(record(delay=lambda time: np.interp(time, [middle, middle + 100 * NS], [early, late])))
    worst = early if abs(early) > abs(late) else late
    assert hold.held, hold.reasons
    assert hold.error_ps == pytest.approx(worst / PS, abs=2)


def test_edge_errors_while_heating_and_cooling():
    # CKFB runs up to 200 ps ahead while the ring heats and lags by up to 150 ps while it cools
    def delay(time):
        share = np.clip(2 * RAMP.share(time), 0, 1)
        heating = time < RAMP.at + RAMP.rise + RAMP.hold
        return np.where(heating, -200 * PS * share, 150 * PS * share)

    hold = judge(record(delay=delay))
    assert hold.held, hold.reasons
    assert hold.error_rise_ps == pytest.approx(-200, abs=2)
    assert hold.error_fall_ps == pytest.approx(150, abs=2)
    assert hold.error_ps == pytest.approx(-200, abs=2)


def test_vctrl_leaving_the_window_fails_at_its_temperature():
    # VCTRL falls 0.5 V over the ramp, so it passes VREF - 0.40 V at a share of 0.808
    hold = judge(record(vctrl=lambda time: 0.85 - 0.5 * RAMP.share(time)))
    share = (0.85 - (VREF - 0.40)) / 0.5
    assert not hold.held
    assert hold.leaves_at == pytest.approx(drift.COLD + (drift.HOT - drift.COLD) * share, abs=0.2)
    assert hold.margin_mv == pytest.approx((0.35 - (VREF - 0.40)) * 1e3, abs=0.1)
    assert hold.vctrl_min == pytest.approx(0.35)


def test_vctrl_above_the_window_fails():
    hold = judge(record(vctrl=lambda time: 0.85 + 0.5 * RAMP.share(time)))
    assert not hold.held
    assert hold.margin_mv == pytest.approx((VREF + 0.40 - 1.35) * 1e3, abs=0.1)


def test_lock_dropping_fails():
    low = RAMP.at + RAMP.rise / 2
    hold = judge(record(lock=lambda time: (time > LOCK_AT) & ~((time > low) & (time < low + 100 * NS))))
    assert not hold.held
    assert hold.lock_low_us == pytest.approx(0.1, abs=1e-3)
    assert any("LOCK falls" in reason for reason in hold.reasons)


def test_lock_after_the_ramp_start_fails():
    hold = judge(record(lock=lambda time: time > RAMP.at + 10 * NS))
    assert not hold.held
    assert np.isnan(hold.lock_us)


def test_band_change_fails():
    change = RAMP.at + RAMP.rise
    hold = judge(record(band=lambda time: np.where(time < change, 4, 3)))
    assert not hold.held
    assert hold.band == 4


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        drift.read_record(tmp_path / "ramp.txt")


def test_record_without_feedback_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(lock) v(vctrl)\n0 0 0.85\n1e-9 0 0.85\n2e-9 0 0.85\n")
    with pytest.raises(measure.MeasurementError, match="v\\(ckref\\)"):
        drift.read_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" ".join(("time",) + drift.VECTORS) + "\n" + "0 " * 8 + "\n1e-9 0 x 0 0 0 0 0 0\n2e-9" + " 0" * 7 + "\n")
    with pytest.raises(measure.MeasurementError):
        drift.read_record(path)


def test_short_record_fails():
    with pytest.raises(measure.MeasurementError, match="before the ramp's end"):
        judge(record(stop=RAMP.stop - 2 * US))


# reach from the fits

POINTS = np.array([VREF - 0.4, VREF, VREF + 0.4])
COLD_CURVE = TuningCurve(POINTS, np.array([500e6, 640e6, 780e6]))


def fit(scale, temp, curve=COLD_CURVE):
    scaled = TuningCurve(curve.points, scale * curve.frequencies)
    return SimpleNamespace(curve=lambda band: scaled, vref=VREF, temp=temp)


def test_blended_vctrl_known_answers():
    hot = TuningCurve(POINTS, 1.1 * COLD_CURVE.frequencies)
    slope = 140e6 / 0.4
    assert drift.blended_vctrl(COLD_CURVE, hot, 0, 640e6) == pytest.approx(VREF, abs=1e-9)
    assert drift.blended_vctrl(COLD_CURVE, hot, 1, 640e6) == pytest.approx(VREF - 0.4 + (640e6 / 1.1 - 500e6) / slope,
                                                                         abs=1e-9)
    assert drift.blended_vctrl(COLD_CURVE, hot, 0.5, 640e6) == pytest.approx(
        VREF - 0.4 + (640e6 / 1.05 - 500e6) / slope, abs=1e-9)


def test_blended_vctrl_beyond_the_fitted_range_is_straight():
    hot = TuningCurve(POINTS, 1.6 * COLD_CURVE.frequencies)
    slope = 140e6 / 0.4
    assert drift.blended_vctrl(COLD_CURVE, hot, 1, 640e6) == pytest.approx(VREF - 0.4 + (400e6 - 500e6) / slope,
                                                                         abs=1e-9)


def test_reach_gives_the_temperature_out_of_reach():
    start, end, leaves = drift.reach(fit(1.0, -40.0), fit(1.6, 125.0), 4, 640e6)
    # (1 + 0.6 s) 500 MHz reaches 640 MHz at the window's bottom at s = 0.4667
    share = (640 / 500 - 1) / 0.6
    assert start == pytest.approx(VREF, abs=1e-9)
    assert end < VREF - 0.4
    assert leaves == pytest.approx(-40 + 165 * share, abs=1.01)
    assert leaves >= -40 + 165 * share - 1e-6


def test_reach_inside_the_window_gives_none():
    start, end, leaves = drift.reach(fit(1.0, -40.0), fit(1.1, 125.0), 4, 640e6)
    assert leaves is None
    assert end < start


# record

def test_section_goes_at_the_end(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Crossings\n\n## Other\n\nText.\n")
    drift.write_section(path, drift.HEADING + "\n\nFirst.\n")
    assert path.read_text() == "# Crossings\n\n## Other\n\nText.\n\n" + drift.HEADING + "\n\nFirst.\n"


def test_section_replaces_its_own_copy(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Crossings\n\n" + drift.HEADING + "\n\nOld.\n\n## Other\n\nText.\n")
    drift.write_section(path, drift.HEADING + "\n\nNew.\n")
    assert path.read_text() == "# Crossings\n\n" + drift.HEADING + "\n\nNew.\n\n## Other\n\nText.\n"


def test_section_twice_in_the_file_fails(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(drift.HEADING + "\n\nA.\n\n" + drift.HEADING + "\n\nB.\n")
    with pytest.raises(drift.DriftError):
        drift.write_section(path, drift.HEADING + "\n\nC.\n")


# oscillator model

def oscillator_frequencies(folder, ramp):
    """CKFB frequency at N = 16 before, during and after a ramp to a hot curve 1.1 times the cold one,
    with VCTRL held at the middle point."""
    osdi = behavioural.compile_models(folder)
    cold = " ".join(f"{name}_4={value}" for name, value in (("c0", 0), ("c1", 640e6 / VREF), ("c2", 0)))
    hot = " ".join(f"hot_{name}_4={value}" for name, value in (("c0", 0), ("c1", 1.1 * 640e6 / VREF), ("c2", 0)))
    lines = ["ladclk oscillator ramp", f".model vco_model ladclk_vco_model vdd={VDD} settle=1e-9 {cold}",
             f"+ {hot} ramp={ramp} ramp_at=100n ramp_rise=200n ramp_hold=300n ramp_fall=200n",
             f"vctl vctrl 0 {VREF}", f"ven en 0 {VDD}", "vb0 band0 0 0", "vb1 band1 0 0", f"vb2 band2 0 {VDD}",
             *[f"vn{index} ndiv{index} 0 0" for index in range(4)], f"vn4 ndiv4 0 {VDD}",
             "nvco vctrl en band0 band1 band2 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 bias phv phfb ckv ckfb 0 vco_model",
             *behavioural.control(["tran 10p 1.2u 0 1n uic", "wrdata osc.txt v(ckfb)"], osdi)]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_ngspice(folder, "osc", "\n".join(lines) + "\n")
    wave = measure.load_wrdata(folder / "osc.txt", ["v(ckfb)"])
    windows = ((20e-9, 95e-9), (320e-9, 590e-9), (820e-9, 1.19e-6))
    return [measure.frequency(wave["time"], wave["v(ckfb)"], VDD / 2, start, stop) for start, stop in windows]


def test_oscillator_ramp_moves_to_the_hot_curve_and_back(tmp_path):
    before, hot, after = oscillator_frequencies(tmp_path, 1)
    assert before == pytest.approx(40e6, rel=2e-3)
    assert hot == pytest.approx(44e6, rel=2e-3)
    assert after == pytest.approx(40e6, rel=2e-3)


def test_oscillator_without_ramp_keeps_the_cold_curve(tmp_path):
    assert oscillator_frequencies(tmp_path, 0) == pytest.approx([40e6] * 3, rel=2e-3)


def test_a_corner_other_than_tt_keeps_a_section_of_its_own(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Crossings\n\n" + drift.HEADING + "\n\nTypical.\n")
    drift.write_section(path, drift.heading("ss") + "\n\nSlow.\n", drift.heading("ss"))
    assert path.read_text() == ("# Crossings\n\n" + drift.HEADING + "\n\nTypical.\n\n"
                                + drift.HEADING + " at ss\n\nSlow.\n")
