"""Measurements on conversions: known answers, both orders, garbled inputs."""

import numpy as np
import pytest

from gilfi_model import measure, residue


def test_fold_matches_closed_form():
    for samples in (1, 6):
        for vin in np.linspace(0.0, 1.0, 41):
            vres, code, _ = residue.fold(vin, samples)
            assert vres == pytest.approx((samples + 2) / 2 * vin - code / 2)
            assert 0 <= code <= samples


def test_fold_known_codes():
    # Vin = 0.34 at M = 6: residues 0.51, 0.68 (D2 = 1), 0.35 (D3 = 1), 0.52, 0.19 (D5 = 1), 0.36
    vres, code, trace = residue.fold(0.34, 6)
    assert code == 2
    assert vres == pytest.approx(4 * 0.34 - 1.0)
    assert trace[0] == pytest.approx(0.51)


def test_threshold_distance():
    assert residue.threshold_distance(0.5 + 0.03, 1) == pytest.approx(0.03, abs=2e-4)
    assert residue.threshold_distance(0.5 - 0.05, 1) == pytest.approx(0.05, abs=2e-4)


def test_reconstruction_known_answer():
    recon = measure.reconstruction([1.36, 1.5], [2, 0], 1.0)
    np.testing.assert_allclose(recon, [1.36, 0.5])


def test_fit_error_finds_a_bump():
    vin = np.linspace(0.05, 0.95, 8)
    recon = 4.02 * vin + 0.013
    recon[3] += 0.002
    error, gain, offset = measure.fit_error(vin, recon)
    # A lone bump of 2 mV on 8 points leaves 7/8 of it after the fit.
    assert error == pytest.approx(0.002 * (1 - 1 / 8 - (vin[3] - vin.mean()) ** 2 / np.sum((vin - vin.mean()) ** 2)), rel=1e-6)
    assert gain == pytest.approx(4.02, abs=1e-3)


def test_fit_error_sign_and_factor():
    vin = np.linspace(0.0, 1.0, 8)
    up = measure.fit_error(vin, 4 * vin + np.where(np.arange(8) == 5, 0.004, 0.0))[0]
    down = measure.fit_error(vin, 4 * vin - np.where(np.arange(8) == 5, 0.004, 0.0))[0]
    half = measure.fit_error(vin, 4 * vin + np.where(np.arange(8) == 5, 0.002, 0.0))[0]
    assert up == pytest.approx(down)
    assert up == pytest.approx(2 * half)


def test_worst_in_both_orders():
    assert measure.worst([0.001, -0.003]) == pytest.approx(0.003)
    assert measure.worst([-0.003, 0.001]) == pytest.approx(0.003)
    assert measure.worst([0.002, 0.001]) == pytest.approx(0.002)
    assert measure.worst([0.001, 0.002]) == pytest.approx(0.002)


@pytest.mark.parametrize("call", [
    lambda: measure.fit_error([0.1, 0.2], [0.4, 0.8]),
    lambda: measure.fit_error([0.1, 0.1, 0.1], [0.4, 0.4, 0.4]),
    lambda: measure.fit_error([0.1, 0.2, float("nan")], [0.4, 0.8, 1.2]),
    lambda: measure.fit_error([0.1, 0.2, 0.3], [0.4, 0.8]),
    lambda: measure.reconstruction([1.2, 1.3], [1.5, 2], 1.0),
    lambda: measure.reconstruction([1.2], [1, 2], 1.0),
    lambda: measure.worst([]),
    lambda: measure.worst(["x"]),
    lambda: residue.fold(0.3, 0),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


def test_transfer_levels_keep_their_rules():
    from gilfi_model import levels
    levels.check()


@pytest.mark.parametrize("bad", [
    (0.96, 0.04, 0.775, 0.225, 0.633, 0.31, 0.536),
    (0.90, 0.04, 0.775, 0.225, 0.633, 0.31, 0.536, 0.465),
    (0.96, 0.04, 0.225, 0.775, 0.633, 0.31, 0.536, 0.465),
    (0.96, 0.04, 0.775, 0.225, 0.633, 0.31, 0.536, 0.495),
    (0.96, 0.10, 0.775, 0.04, 0.633, 0.31, 0.536, 0.465),
])
def test_transfer_levels_reject_broken_rules(bad):
    from gilfi_model import levels
    with pytest.raises(ValueError):
        levels.check(bad)


def _gate(time, closes, opens):
    """A gate that is high from each close time to the open time after it, with 0.1 ns edges."""
    points_t, points_v = [0.0], [0.0]
    for start, stop in zip(closes, opens):
        points_t += [start - 0.05e-9, start + 0.05e-9, stop - 0.05e-9, stop + 0.05e-9]
        points_v += [0.0, 1.0, 1.0, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def test_switch_gaps_known_answer_and_names():
    time = np.linspace(0, 100e-9, 20001)
    gates = {"rfl": _gate(time, [10e-9], [30e-9]), "smp": _gate(time, [32.5e-9], [60e-9]),
             "rfh": _gate(time, [61e-9], [80e-9])}
    gap, opening, closing = measure.switch_gaps(time, gates, [["rfl", "smp", "rfh"]], 0.5, 20e-9)
    assert gap == pytest.approx(1e-9, abs=1e-12)
    assert (opening, closing) == ("smp", "rfh")


def test_switch_gaps_sees_an_overlap_as_negative():
    time = np.linspace(0, 100e-9, 20001)
    gates = {"fin": _gate(time, [10e-9], [40e-9]), "fb": _gate(time, [38e-9], [70e-9])}
    gap, opening, closing = measure.switch_gaps(time, gates, [["fb", "fin"]], 0.5, 20e-9)
    assert gap == pytest.approx(-2e-9, abs=1e-12)
    assert (opening, closing) == ("fin", "fb")


def test_switch_gaps_ignores_other_nodes_and_far_events():
    time = np.linspace(0, 100e-9, 20001)
    gates = {"a": _gate(time, [10e-9], [40e-9]), "b": _gate(time, [40.5e-9], [70e-9]),
             "c": _gate(time, [75e-9], [90e-9])}
    gap, _, _ = measure.switch_gaps(time, gates, [["a", "c"], ["b", "c"]], 0.5, 20e-9)
    assert gap == pytest.approx(5e-9, abs=1e-12)


@pytest.mark.parametrize("groups", [[], [["a", "missing"]]])
def test_switch_gaps_fails_on_missing_gates(groups):
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError):
        measure.switch_gaps(time, {"a": _gate(time, [10e-9], [40e-9])}, groups, 0.5, 20e-9)


def test_crossings_fail_on_garbled_time():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5, True)


def _inverse(time, closes, opens):
    return 1.0 - _gate(time, closes, opens)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_skew_known_answer_sign_and_worst_in_either_order(order):
    time = np.linspace(0, 100e-9, 20001)
    # smp's NMOS opens 0.8 ns after its PMOS; fb's NMOS closes 0.2 ns before its PMOS
    switches = [("smp", _gate(time, [10e-9], [40e-9]), _inverse(time, [10e-9], [39.2e-9])),
                ("fb", _gate(time, [50e-9], [70e-9]), _inverse(time, [50.2e-9], [70e-9]))][::order]
    nmos = {name: n for name, n, _ in switches}
    pmos = {name: p for name, _, p in switches}
    skew, name = measure.gate_skew(time, nmos, pmos, 0.5, 5e-9)
    assert skew == pytest.approx(0.8e-9, abs=1e-12)
    assert name == "smp"
    skew, name = measure.gate_skew(time, {"fb": nmos["fb"]}, {"fb": pmos["fb"]}, 0.5, 5e-9)
    assert skew == pytest.approx(-0.2e-9, abs=1e-12)


def test_gate_skew_fails_without_a_pmos_edge_or_gate():
    time = np.linspace(0, 100e-9, 20001)
    nmos = {"az": _gate(time, [10e-9], [40e-9])}
    with pytest.raises(ValueError):
        measure.gate_skew(time, nmos, {"az": _inverse(time, [10e-9], [60e-9])}, 0.5, 5e-9)
    with pytest.raises(ValueError):
        measure.gate_skew(time, nmos, {}, 0.5, 5e-9)
    with pytest.raises(ValueError):
        measure.gate_skew(time, {}, {}, 0.5, 5e-9)
