import pytest

from ladclk import fit as fit_module
from ladclk import loop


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
    with pytest.raises(loop.LoopError, match="no band holds 640.0 MHz"):
        loop.characterise(Place(), 640e6)
    assert calls[-1] == list(range(8))
