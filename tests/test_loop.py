import numpy as np
import pytest

from ladclk import fit as fit_module
from ladclk import loop, spicerun
from ladclk.blocks import ROOT
from ladclk.spicerun import LoopError


class BandPlan:
    """Bands whose frequency at VPARK is given, each holding 0.8 to 1.2 times it."""

    vpark = 0.85

    def __init__(self, park):
        self.park = park

    def frequency(self, band, vctrl):
        assert vctrl == self.vpark
        return self.park[band]

    def holds(self, band, frequency):
        return 0.8 * self.park[band] <= frequency <= 1.2 * self.park[band]


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    # the band walk's cases are written around a typical band 4 at 640 MHz
    monkeypatch.setattr(loop, "BAND_TYPICAL", 4)
    monkeypatch.setattr(loop, "BAND_TYPICAL_FREQUENCY", 640e6)


def plan(step=1.10, centre=650e6):
    return {band: centre * step ** (band - 4) for band in range(8)}


@pytest.mark.parametrize("bands", [[3, 4], [4, 3]])
def test_park_choice_takes_the_nearest(bands):
    fit = BandPlan({3: 600e6, 4: 660e6})
    assert loop.park_choice(fit, bands, 640e6) == 4
    assert loop.park_choice(fit, bands, 620e6) == 3


@pytest.mark.parametrize("bands", [[3, 4], [4, 3]])
def test_park_choice_tie_goes_to_the_higher_code(bands):
    fit = BandPlan({3: 620e6, 4: 660e6})
    assert loop.park_choice(fit, bands, 640e6) == 4


def fake_characterize(park, calls):
    def characterize(setup, bands):
        calls.append(sorted(bands))
        return BandPlan({band: park[band] for band in bands})
    return characterize


class Place:
    corner = "tt"


def test_characterise_around_the_target(monkeypatch):
    calls = []
    monkeypatch.setattr(fit_module, "characterize", fake_characterize(plan(), calls))
    fit, band = loop.characterise(Place(), 640e6)
    assert band == 4
    assert calls == [[3, 4, 5]]


def test_characterise_widens_towards_a_nearer_band(monkeypatch):
    # 18 x 40 MHz lies above band 6 at VPARK, so band 7 must be measured before band 6 is taken
    park = plan(centre=700e6 / 1.21)
    calls = []
    monkeypatch.setattr(fit_module, "characterize", fake_characterize(park, calls))
    _, band = loop.characterise(Place(), 720e6)
    assert calls == [[4, 5, 6], [5, 6, 7]]
    assert band == 6


def test_characterise_moves_two_bands_in_one_fit(monkeypatch):
    # a fast corner: 640 MHz sits at band 2, two codes below the first guess
    park = plan(centre=650e6 * 1.10 ** 2)
    calls = []
    monkeypatch.setattr(fit_module, "characterize", fake_characterize(park, calls))
    _, band = loop.characterise(Place(), 640e6)
    assert calls == [[3, 4, 5], [1, 2, 3]]
    assert band == 2


def test_characterise_fails_when_no_band_holds(monkeypatch):
    park = {band: 100e6 for band in range(8)}
    calls = []
    monkeypatch.setattr(fit_module, "characterize", fake_characterize(park, calls))
    with pytest.raises(LoopError, match="no band holds 640.0 MHz"):
        loop.characterise(Place(), 640e6)
    assert calls[-1] == list(range(8))


def test_characterise_from_a_guessed_centre_fits_once(monkeypatch):
    park = plan(centre=650e6 * 1.10 ** 2)
    calls = []
    monkeypatch.setattr(fit_module, "characterize", fake_characterize(park, calls))
    _, band = loop.characterise(Place(), 640e6, 2)
    assert calls == [[1, 2, 3]]
    assert band == 2


class Rings:
    """Stands in for the ring's short runs: each band runs at the frequency given for it."""

    def __init__(self, monkeypatch, park):
        self.tried = []

        def ring_frequency(setup, preamble, band, vctrl):
            assert vctrl == pytest.approx(loop.VREF_SHARE * setup.vdd)
            self.tried.append(band)
            return park[band]

        monkeypatch.setattr(loop, "ring_frequency", ring_frequency)
        monkeypatch.setattr(fit_module, "tuning_preamble", lambda setup, title: [title])


@pytest.mark.parametrize("bands, target, estimate", [([4], 640e6, 0.838), ([4], 900e6, 4.415), ([1], 640e6, 0.838),
                                                     ([7], 640e6, 0.838), ([4, 1], 640e6, 0.838)])
def test_band_estimate_follows_the_steps_measured(bands, target, estimate):
    park = plan(centre=650e6 * 1.10 ** 3)
    assert loop.band_estimate({code: park[code] for code in bands}, target) == pytest.approx(estimate, abs=1e-3)


def test_band_estimate_takes_the_measured_step():
    # at 1.15 a code BAND_STEP alone puts the target one code too far down
    park = plan(step=1.15, centre=640e6 * 1.15 ** 3)
    assert round(loop.band_estimate({4: park[4]}, 640e6)) == 0
    assert loop.band_estimate({4: park[4], 0: park[0]}, 640e6) == pytest.approx(1)


@pytest.mark.parametrize("low, high", [(700e6, 600e6), (600e6, 600e6), (300e6, 700e6)])
def test_band_estimate_refuses_bands_out_of_step(low, high):
    with pytest.raises(LoopError, match="a step of"):
        loop.band_estimate({1: low, 4: high}, 640e6)


def test_band_guess_trusts_a_near_estimate_clear_of_a_midpoint(monkeypatch):
    rings = Rings(monkeypatch, plan(centre=640e6 * 1.10 ** 2))
    assert loop.band_guess(Folder("."), 640e6) == 2
    assert rings.tried == [4]


def test_band_guess_at_the_typical_band_runs_once(monkeypatch):
    rings = Rings(monkeypatch, plan())
    assert loop.band_guess(Folder("."), 640e6) == 4
    assert rings.tried == [4]


def test_band_guess_checks_a_far_estimate(monkeypatch):
    rings = Rings(monkeypatch, plan(centre=650e6 * 1.10 ** 3))
    assert loop.band_guess(Folder("."), 640e6) == 1
    assert rings.tried == [4, 1]


def test_band_guess_checks_an_estimate_near_a_midpoint(monkeypatch):
    rings = Rings(monkeypatch, plan(centre=640e6 * 1.10 ** 1.6))
    assert loop.band_guess(Folder("."), 640e6) == 2
    assert rings.tried == [4, 2]


def test_band_guess_takes_the_step_between_its_runs(monkeypatch):
    rings = Rings(monkeypatch, plan(step=1.12, centre=640e6 * 1.12 ** 3))
    assert loop.band_guess(Folder("."), 640e6) == 1
    assert rings.tried == [4, 0]


def test_band_guess_stops_after_its_runs(monkeypatch):
    # every run leaves the estimate next to a midpoint, a code or more away
    step = 1.10 ** (1.45 / 2.55)
    rings = Rings(monkeypatch, {4: 640e6 * 1.10 ** 1.45, 3: 640e6 * step ** 1.55, 1: 622e6})
    assert loop.band_guess(Folder("."), 640e6) == 2
    assert rings.tried == [4, 3, 1]


def test_ring_frequency_reads_the_guess_run(monkeypatch, tmp_path):
    def run(folder, name, text):
        assert "alter vwin dc = 0.84600" in text.splitlines()
        time = np.arange(0, 20.001e-9, 10e-12)
        level = np.where(np.sin(2 * np.pi * 640e6 * time) > 0, 1.8, 0.0)
        (folder / "band_guess.txt").write_text(
            "time v(ckv)\n" + "".join(f"{t:.6e} {v:g}\n" for t, v in zip(time, level)))

    monkeypatch.setattr(loop, "run_ngspice", run)
    place = Folder(tmp_path)
    place.vdd = 1.8
    assert loop.ring_frequency(place, [], 2, 0.846) == pytest.approx(640e6, rel=2e-3)


def test_ring_frequency_without_its_record_fails(monkeypatch, tmp_path):
    (tmp_path / "band_guess.txt").write_text("time v(ckv)\n0 0\n1e-9 1.8\n")
    monkeypatch.setattr(loop, "run_ngspice", lambda folder, name, text: None)
    with pytest.raises(loop.measure.MeasurementError, match="no such file"):
        loop.ring_frequency(Folder(tmp_path), [], 2, 0.846)


# operating point of the transistor loop

def start(vctrl, current=-2.1e-3):
    return {"time": np.array([0.0, 1e-12]), "v(vctrl)": np.array([vctrl, vctrl]), "i(vsup)": np.array([current, current])}


def test_a_converged_start_is_told_from_a_failed_one():
    assert loop.started_at(start(0.9480), 0.9480)
    assert not loop.started_at(start(0.3714, current=-0.1995), 0.9470)
    assert not loop.started_at(start(0.9470, current=-0.1995), 0.9470)
    assert not loop.started_at(start(0.9495), 0.9470)


class Folder:
    vdd = 1.89

    def __init__(self, path):
        self.folder = path


class Probes:
    """Stands in for the probe runs: the operating point converges only at the listed presets."""

    def __init__(self, monkeypatch, converging):
        self.converging, self.tried = converging, []
        monkeypatch.setattr(loop, "loop_deck", lambda setup, band, icp, ndiv, vctrl, *rest: vctrl)
        monkeypatch.setattr(loop, "run_ngspice", lambda folder, name, preset: self.tried.append(round(preset, 6)))
        monkeypatch.setattr(loop.measure, "load_wrdata", lambda path, names: self.wave())

    def wave(self):
        preset = self.tried[-1]
        return start(preset) if preset in self.converging else start(0.37, current=-0.2)


def test_preset_moves_up_and_down_in_turn(monkeypatch, tmp_path):
    probes = Probes(monkeypatch, {0.948})
    preset, attempt = loop.converged_preset(Folder(tmp_path), 2, 20, 16, 0.946)
    assert preset == pytest.approx(0.948) and attempt == 3
    assert probes.tried == [0.946, 0.947, 0.945, 0.948]


def test_preset_at_the_fitted_value_when_it_converges(monkeypatch, tmp_path):
    probes = Probes(monkeypatch, {0.946, 0.947})
    assert loop.converged_preset(Folder(tmp_path), 2, 20, 16, 0.946) == (pytest.approx(0.946), 0)
    assert probes.tried == [0.946]


def test_preset_that_never_converges_fails(monkeypatch, tmp_path):
    probes = Probes(monkeypatch, set())
    with pytest.raises(LoopError, match="converges at no preset"):
        loop.converged_preset(Folder(tmp_path), 2, 20, 16, 0.946)
    assert len(probes.tried) == loop.PRESET_TRIES


def test_a_probe_that_fails_with_a_singular_matrix_moves_to_the_next_preset(monkeypatch, tmp_path):
    probes = Probes(monkeypatch, {0.947})

    def run_ngspice(folder, name, preset):
        probes.tried.append(round(preset, 6))
        if preset != 0.947:
            raise LoopError("ngspice failed in probe.sp: ['Warning: singular matrix:  check node vctrl']")

    monkeypatch.setattr(loop, "run_ngspice", run_ngspice)
    assert loop.converged_preset(Folder(tmp_path), 2, 20, 16, 0.946) == (pytest.approx(0.947), 1)
    assert probes.tried == [0.946, 0.947]


class FailingRuns:
    """Stands in for the short run's paused runs: those at a failed preset report a singular matrix when they quit."""

    def __init__(self, monkeypatch, converging):
        self.converging, self.tried, self.quit = converging, [], []
        runs = self

        class Run:
            def __init__(self, folder, name, preset):
                self.folder, self.preset = folder, preset
                runs.tried.append(round(preset, 6))

            def send(self, commands):
                good = round(self.preset, 6) in runs.converging
                wave = start(self.preset) if good else start(0.37, current=-0.2)
                lines = ["time v(ckfb) v(ckout) v(vctrl) i(vsup)"]
                lines += [f"{t:g} 0 0 {v:g} {i:g}" for t, v, i in zip(wave["time"], wave["v(vctrl)"], wave["i(vsup)"])]
                (self.folder / "short_leave.txt").write_text("\n".join(lines) + "\n")

            def finish(self):
                runs.quit.append(round(self.preset, 6))
                if round(self.preset, 6) not in runs.converging:
                    raise LoopError("ngspice failed in short.log: ['Warning: singular matrix:  check node vctrl']")

        monkeypatch.setattr(loop, "PausedRun", Run)
        monkeypatch.setattr(loop, "short_deck", lambda setup, band, icp, ndiv, vctrl, start, stop: vctrl)


def test_a_short_run_at_a_singular_preset_moves_to_the_next(monkeypatch, tmp_path):
    runs = FailingRuns(monkeypatch, {0.87072})
    run, preset, attempt, wave = loop.started_short_run(Folder(tmp_path), 2, 20, 16, 0.87172, None, 1e-6)
    assert (preset, attempt) == (pytest.approx(0.87072), 2)
    assert runs.tried == [0.87172, 0.87272, 0.87072]
    assert runs.quit == [0.87172, 0.87272]
    assert wave["v(vctrl)"][0] == pytest.approx(0.87072)


def test_a_short_run_singular_at_every_preset_fails(monkeypatch, tmp_path):
    runs = FailingRuns(monkeypatch, set())
    with pytest.raises(LoopError, match="converges at no preset"):
        loop.started_short_run(Folder(tmp_path), 2, 20, 16, 0.87172, None, 1e-6)
    assert len(runs.tried) == loop.PRESET_TRIES and runs.quit == runs.tried


# short run

def test_reference_falls_hold_each_edge_and_half_the_following_period():
    points = loop.reference_falls([10e-9, 28.75e-9, 53.75e-9], 1.8)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[1:5] == [(10e-9, 1.8), (10.1e-9, 0.0), (pytest.approx(19.375e-9), 0.0),
                           (pytest.approx(19.475e-9), 1.8)]
    assert points[-2][0] == pytest.approx(53.75e-9 + loop.TREF / 2)


@pytest.mark.parametrize("falls", [[], [0.0, 25e-9], [30e-9, 20e-9]])
def test_reference_falls_refuse_bad_times(falls):
    with pytest.raises(LoopError):
        loop.reference_falls(falls, 1.8)


@pytest.mark.parametrize("ndiv", [16, 12])
def test_short_falls_follow_the_feedback_then_step_earlier(ndiv):
    delay, period, synced, last_rise = 40e-12, 1 / (40e6 * ndiv), [10.9e-9, 29.9e-9], 30e-9
    falls = loop.short_falls(synced, last_rise, period, ndiv, delay)
    assert falls.size == loop.LOCK_CYCLES + loop.STEP_CYCLES
    assert falls[:loop.SYNCED].tolist() == synced
    edges = falls[loop.SYNCED:] + delay + loop.SOURCE_EDGE / 2
    first = last_rise + ndiv * period
    assert edges[:2] == pytest.approx([first, first + loop.TREF])
    steps = np.diff(edges)
    step_at = loop.LOCK_CYCLES - loop.SYNCED - 1
    assert steps[step_at] == pytest.approx(loop.TREF - loop.SHORT_STEP)
    assert np.delete(steps, step_at) == pytest.approx(loop.TREF)


class DeckPlace:
    vdd = 1.8
    folder = ROOT

    def preamble(self, title):
        return [title]


def test_short_deck_holds_the_reference_and_pauses_with_feedback_low():
    deck = loop.short_deck(DeckPlace(), 2, 14, 16, 0.85, None, 480e-9)
    assert "vref refsrc 0 pwl(0 1.8 4.8e-07 1.8)" in deck.splitlines()
    assert ".option klu" in deck.splitlines()
    control = deck[deck.index(".control"):]
    assert [line for line in control.splitlines() if line.startswith(("stop", "run", "wrdata", "resume"))] == \
        ["stop when v(ckfb) < 0.036", "run"]


def test_the_short_reference_falls_steeply_and_briefly_on_the_first_rises():
    falls = [10e-9, 21e-9, 45e-9, 70e-9]
    points = loop.short_reference(falls, 1.8)
    assert points[:5] == [(0.0, 1.8), (10e-9, 1.8), (pytest.approx(10.01e-9), 0.0), (pytest.approx(11e-9), 0.0),
                          (pytest.approx(11.1e-9), 1.8)]
    assert points[5:9] == [(21e-9, 1.8), (pytest.approx(21.01e-9), 0.0), (pytest.approx(22e-9), 0.0),
                           (pytest.approx(22.1e-9), 1.8)]
    assert points[9:] == loop.reference_falls(falls[2:], 1.8)[1:]


def test_falls_on_the_first_rises_too_close_together_fail():
    with pytest.raises(LoopError, match="too close"):
        loop.short_reference([10e-9, 10.5e-9], 1.8)


def test_pwl_vector_lists_time_and_value_pairs():
    assert loop.pwl_vector([(0.0, 1.8), (2.5e-8, 1.8), (2.51e-8, 0.0)]) == "[ 0 1.8 2.5e-08 1.8 2.51e-08 0 ]"


def test_a_right_correction_has_no_fault():
    assert loop.correction_faults([400e-12, 300e-12, 180e-12], 0.900, 0.903, 300e6) == []
    assert loop.correction_faults([-400e-12, -250e-12], 0.900, 0.897, 300e6) == []


def test_a_growing_error_is_a_fault():
    faults = loop.correction_faults([400e-12, 450e-12], 0.900, 0.903, 300e6)
    assert len(faults) == 1 and "grows" in faults[0]


@pytest.mark.parametrize("errors, after", [([400e-12, 200e-12], 0.897), ([-400e-12, -200e-12], 0.903)])
def test_vctrl_moving_the_wrong_way_is_a_fault(errors, after):
    faults = loop.correction_faults(errors, 0.900, after, 300e6)
    assert len(faults) == 1 and "VCTRL moves" in faults[0]


def test_a_negative_gain_turns_the_expected_move():
    assert loop.correction_faults([400e-12, 200e-12], 0.900, 0.897, -300e6) == []


TOY_DECK = """toy paused run
vref a 0 pwl(0 1.8 1e-6 1.8)
r1 a b 1k
c1 b 0 0.1p
vfb ckfb 0 pulse(1.8 0 3n 0.1n 0.1n 10n 25n)
.tran 10p 300n 0 30p
.control
set wr_singlescale
set wr_vecnames
stop when v(ckfb) < 0.09
run
.endc
.end
"""


def test_a_paused_run_takes_the_reference_falls_it_is_given(tmp_path):
    run = spicerun.PausedRun(tmp_path, "toy", TOY_DECK)
    run.send(["delete all", "stop when v(ckfb) > 0.18", "resume", "wrdata leave.txt v(ckfb) v(b)"])
    leaving = loop.measure.load_wrdata(tmp_path / "leave.txt", ["v(ckfb)", "v(b)"])["time"][-1]
    assert leaving == pytest.approx(13.1e-9, abs=0.1e-9)
    falls = leaving + 1e-12 + loop.TREF * np.arange(6)
    run.send([f"alter @vref[pwl] = {loop.pwl_vector(loop.reference_falls(falls, 1.8))}", "delete all",
              "stop when time > 1.5e-7", "resume", "wrdata end.txt v(ckfb) v(b)"])
    run.finish()
    wave = loop.measure.load_wrdata(tmp_path / "end.txt", ["v(ckfb)", "v(b)"])
    assert wave["time"][-1] == pytest.approx(1.5e-7, abs=0.1e-9)
    falling = loop.measure.crossings(wave["time"], wave["v(b)"], 0.9, "fall")
    assert falling - falls == pytest.approx(np.full(6, 0.12e-9), abs=0.03e-9)


def test_a_paused_run_that_fails_raises(tmp_path):
    run = spicerun.PausedRun(tmp_path, "toy", TOY_DECK.replace("r1 a b 1k", "r1 a b 1k\nxnone a b no_such_cell"))
    with pytest.raises(LoopError):
        run.send(["delete all", "stop when v(ckfb) > 0.18", "resume", "wrdata leave.txt v(ckfb) v(b)"])
        run.finish()


def test_the_secant_step_lands_on_the_target_of_a_straight_ring():
    def ring(vctrl):
        return 640e6 + 545e6 * (vctrl - 0.8533)

    first, kvco = 0.86043, 471.7e6
    second = first - (ring(first) - 640e6) / kvco
    assert ring(second) < 640e6 - 0.4e6
    assert loop.secant_vctrl(first, ring(first), second, ring(second), 640e6, kvco) == pytest.approx(0.8533)
    assert loop.secant_vctrl(second, ring(second), first, ring(first), 640e6, kvco) == pytest.approx(0.8533)


@pytest.mark.parametrize("gain", [200e6, 1000e6, -545e6])
def test_a_secant_slope_far_from_the_fit_fails(gain):
    with pytest.raises(LoopError, match="ring's gain"):
        loop.secant_vctrl(0.86, 643e6, 0.853, 643e6 - gain * 0.007, 640e6, 471.7e6)
