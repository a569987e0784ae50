"""Noise estimate: parsing, known answers, garbled inputs."""

import numpy as np
import pytest

from gilfi_model import noise

PRINTOUT = """
onoise_total = 1.0e-04
onoise_total_n.xi.xota.xm1 = 9.9e-04
onoise_total_n.xi.xota.xm1.nsg13_hv_nmos_idid = 3.0e-05
onoise_total_n.xi.xota.xm1.nsg13_hv_nmos_flicker = 5.0e-05
onoise_total_n.xi.xota.xr1.nr1 = 7.7e-05
onoise_total_n.xi.xota.xr1.nr1_body thermal noise = 4.0e-05
onoise_total_n.xi.xota.xr1.nr1_body 1/f noise = 6.0e-05
onoise_total_n.xi.xsx.xmn.nsg13_hv_nmos_idid = 8.0e-05
"""


def test_white_contribution_takes_only_the_owners_thermal_leaves():
    assert noise.white_contribution(PRINTOUT, [".xota."]) == pytest.approx(5.0e-05)
    assert noise.white_contribution(PRINTOUT, [".xsx."]) == pytest.approx(8.0e-05)


def test_white_contribution_fails_on_garbled_printouts():
    with pytest.raises(ValueError):
        noise.white_contribution("nothing here", [".xota."])
    with pytest.raises(ValueError):
        noise.white_contribution(PRINTOUT, [".xcmp."])


def test_sampled_ktc_known_answer():
    # M = 6, Cs = 400 fF, Cint = 800 fF, 85 C: kT x 8 pF of charge against 3.2 pC/V is 62 uV.
    got = noise.sampled_ktc(85.0, 400e-15, 800e-15, 6)
    kt = 1.380649e-23 * 358.15
    assert got == pytest.approx(np.sqrt(kt * 8e-12) / 3.2e-12)
    assert got == pytest.approx(62.1e-6, rel=0.01)


def test_sampled_ktc_falls_with_larger_capacitors():
    assert noise.sampled_ktc(85.0, 800e-15, 1600e-15, 6) == pytest.approx(noise.sampled_ktc(85.0, 400e-15, 800e-15, 6) / np.sqrt(2))


def test_combine_is_root_sum_square_in_both_orders():
    assert noise.combine({"a": 3e-6, "b": 4e-6}) == pytest.approx(5e-6)
    assert noise.combine({"b": 4e-6, "a": 3e-6}) == pytest.approx(5e-6)
    with pytest.raises(ValueError):
        noise.combine({"a": float("nan")})
    with pytest.raises(ValueError):
        noise.combine({})


def test_held_parts_carry_their_weights():
    args = dict(flicker=(1e3, 0.0), temperature=85.0, sampling=400e-15, integrating=800e-15, next_stage=500e-15,
                samples=6, period=40, gap=132, clock=2.5e-9, bandwidth=5e7)
    parts, _ = noise.conversion_noise(8e-6, 8e-6, 8e-6, **args)
    assert parts["ota_init"] == pytest.approx(np.sqrt(2) * 3e-6)
    assert parts["ota_integrate"] == pytest.approx(np.sqrt(2) * np.sqrt(6) * 1e-6)
    assert parts["ota_transfer"] == pytest.approx(np.sqrt(2) * 2e-6)
    assert parts["ota_flicker"] == 0.0


def test_flicker_point_rejects_nonsense():
    with pytest.raises(ValueError):
        noise.flicker_psd(0.0, 1e-12)
    with pytest.raises(ValueError):
        noise.flicker_psd(1e3, -1.0)


def test_spectrum_at_follows_a_power_law():
    frequency = np.geomspace(1e3, 1e6, 31)
    table = np.column_stack([frequency, 2e-7 * np.sqrt(1e3 / frequency)])
    assert noise.spectrum_at(table, 1e4) == pytest.approx(2e-7 * np.sqrt(0.1), rel=1e-9)
    assert noise.spectrum_at(table, 3.3e4) == pytest.approx(2e-7 * np.sqrt(1e3 / 3.3e4), rel=1e-9)


@pytest.mark.parametrize("table, frequency", [
    (np.array([[1e3, 1e-7], [1e5, 1e-8]]), 1e6),
    (np.array([[1e5, 1e-8], [1e3, 1e-7]]), 1e4),
    (np.array([[1e3, 1e-7]]), 1e3),
    (np.array([[1e3, float("nan")], [1e5, 1e-8]]), 1e4),
    (np.array([1e3, 1e-7, 1e5]), 1e4),
])
def test_spectrum_at_rejects_garbled_tables(table, frequency):
    with pytest.raises(ValueError):
        noise.spectrum_at(table, frequency)
