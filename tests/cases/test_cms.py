"""CMS transfer of the model against its z-domain form and known answers."""

import numpy as np
import pytest

from gilfi_model import cms

CLOCK = 2.5e-9


@pytest.mark.parametrize("samples", range(1, 9))
def test_closed_form_matches_z_domain(samples):
    period, gap = 40, 132
    rng = np.random.default_rng(7)
    frequency = rng.uniform(1e3, 3e8, 400)
    z = np.exp(2j * np.pi * frequency * CLOCK)
    expected = np.abs(cms.cms_transfer_z(z, samples, period, gap)) ** 2
    got = cms.cms_power_transfer(frequency, samples, period, gap, CLOCK)
    np.testing.assert_allclose(got, expected, rtol=1e-7, atol=1e-9)


def test_dc_is_cancelled_by_cds():
    assert cms.cms_power_transfer(1.0, 6, 40, 132, CLOCK) < 1e-8


def test_first_sample_weighs_three():
    # One sample at N_s: the difference of two single samples of weight 3 is 3 (1 - z^-d).
    z = np.exp(2j * np.pi * 0.37)
    got = cms.cms_transfer_z(z, 1, 40, 5)
    assert got == pytest.approx(3 * (1 - z ** -45))


@pytest.mark.parametrize("samples", [1, 6])
def test_white_noise_known_answer(samples):
    # White noise far wider than the sample rate leaves independent samples: variance times the
    # sum of the squared weights, 2 (M + 8), over the signal gain squared.
    period, gap = 40, 132
    density, corner = 1e-16, 2e9
    variance = density * corner * np.arctan(100) 
    expected = np.sqrt(variance * 2 * (samples + 8)) / (samples + 2)
    got = cms.input_referred_noise(lambda f: density + 0 * f, corner, samples, period, gap, CLOCK)
    assert got == pytest.approx(expected, rel=0.02)


def test_flicker_noise_saturates_with_samples():
    flicker = cms.source_follower_psd(0.0, 1e-10)
    white = cms.source_follower_psd(1e-16, 0.0)
    ratio = {}
    for name, psd in (("flicker", flicker), ("white", white)):
        low = cms.input_referred_noise(psd, 5e7, 2, 134, 100, CLOCK)
        high = cms.input_referred_noise(psd, 5e7, 8, 33, 100, CLOCK)
        ratio[name] = high / low
    assert ratio["white"] < 0.8
    assert ratio["flicker"] > ratio["white"] + 0.1


@pytest.mark.parametrize("bad", [(0, 40, 10), (6, 0, 10), (6, 40, -1), (6.5, 40, 10), (True, 40, 10)])
def test_rejects_garbled_timing(bad):
    with pytest.raises(ValueError):
        cms.cms_power_transfer(1e6, *bad, CLOCK)
    with pytest.raises(ValueError):
        cms.cms_transfer_z(1j, *bad)


def test_noise_against_samples_falls_for_white_and_saturates_for_flicker():
    white = cms.noise_against_samples(cms.source_follower_psd(1e-15, 0.0), 2e7)
    flicker = cms.noise_against_samples(cms.source_follower_psd(0.0, 1e-9), 2e7)
    assert list(white) == list(range(1, 9))
    assert all(later < earlier for earlier, later in zip(list(white.values()), list(white.values())[1:]))
    assert white[8] / white[1] < 0.6
    # flicker noise falls far less from M = 4 to M = 8 than white noise does
    assert flicker[8] / flicker[4] > 0.85
    assert white[8] / white[4] < flicker[8] / flicker[4] - 0.1


def test_noise_against_samples_rejects_a_window_that_does_not_divide():
    with pytest.raises(ValueError):
        cms.noise_against_samples(cms.source_follower_psd(1e-15, 0.0), 2e7, samples=[9])
