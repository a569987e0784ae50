"""Error model: the ideal fold, offset, gain, shifts and garbled parameters."""

import numpy as np
import pytest

from gilfi_model import errors, levels, residue

RAMP = np.linspace(0.0, 1.0, 33)


@pytest.mark.parametrize("samples", [1, 2, 6, 8])
def test_ideal_parameters_give_the_fold(samples):
    for vin in RAMP:
        vres, code, trace = errors.convert(vin, samples)
        ideal, ideal_code, ideal_trace = residue.fold(vin, samples)
        assert code == ideal_code
        assert vres == pytest.approx(ideal, abs=1e-12)
        np.testing.assert_allclose(trace, ideal_trace, atol=1e-12)


@pytest.mark.parametrize("vin", levels.TRANSFER)
def test_offset_adds_two_and_a_half_at_six_and_nothing_at_one(vin):
    offset = 3e-3
    parameters = errors.Parameters(ota_level=(0.0, 1.0), ota_error=(offset, offset))
    for samples, weight in ((6, 2.5), (1, 0.0)):
        vres, code, _ = errors.convert(vin, samples, parameters)
        ideal, ideal_code, _ = residue.fold(vin, samples)
        assert code == ideal_code
        assert vres - ideal == pytest.approx(weight * offset, abs=1e-12)


def test_finite_gain_moves_vres1_as_worked_by_hand():
    # M = 1, Cs : Cint = 1 : 2, gain 1000: X1 = 0.5 - (V1 - 0.5)/1000 and
    # 2 V1 = 3 (X1 - 0.5) + 3 vin - D1, so V1 = (1.5 vin - 0.5 D1 + 0.75e-3) / 1.0015.
    # At vin = 0.9: (1.35 - 0.5 + 0.00075) / 1.0015 = 0.849476..., 0.524 mV below 0.85.
    gain = 1000.0
    parameters = errors.Parameters(ota_level=(-1.0, 2.0), ota_error=(1.5 / gain, -1.5 / gain))
    vres, code, _ = errors.convert(0.9, 1, parameters)
    assert code == 1
    assert vres == pytest.approx(0.85075 / 1.0015, abs=1e-9)
    assert 0.85 - vres == pytest.approx(0.524e-3, abs=1e-6)


def test_sampled_plates_act_with_their_weights():
    # INIT weighs 3 (1 from Cs, 2 from Cint) and each later sample 1/2 at M = 6; a summing node
    # left 1 mV high at INIT takes 1.5 mV from Vres1, and a top plate of Cs left 2 mV high takes 1 mV.
    vin = 0.31
    ideal = residue.fold(vin, 6)[0]
    later = ([0.5] * 5, [vin] * 5)
    shifted = errors.convert(vin, 6, sampling=errors.Sampling(init_csb=vin - 1e-3))[0]
    assert ideal - shifted == pytest.approx(0.5e-3, abs=1e-12)
    shifted = errors.convert(vin, 6, sampling=errors.Sampling(init_f=vin - 1e-3))[0]
    assert ideal - shifted == pytest.approx(1.0e-3, abs=1e-12)
    shifted = errors.convert(vin, 6, sampling=errors.Sampling(init_x=0.501))[0]
    assert ideal - shifted == pytest.approx(1.5e-3, abs=1e-12)
    shifted = errors.convert(vin, 6, sampling=errors.Sampling(None, None, None, later[0],
                                                                [vin - 2e-3] + later[1][1:]))[0]
    assert ideal - shifted == pytest.approx(1.0e-3, abs=1e-12)
    shifted = errors.convert(vin, 6, sampling=errors.Sampling(None, None, None, [0.502] + later[0][1:], later[1]))[0]
    assert ideal - shifted == pytest.approx(1.0e-3, abs=1e-12)


def test_capacitor_ratio_error_moves_vres1():
    # Cs 0.2 % large at M = 1, vin = 0.775: V1 = (1 + r) vin + vin - r D1 with r = 0.501.
    parameters = errors.Parameters(cs=1.002, cint=2.0)
    vres, code, _ = errors.convert(0.775, 1, parameters)
    assert code == 1
    assert vres == pytest.approx(1.501 * 0.775 - 0.501, abs=1e-12)


def test_summing_node_capacitance_only_acts_with_an_error():
    ideal = errors.convert(0.633, 6)[0]
    loaded = errors.convert(0.633, 6, errors.Parameters(cx=0.5))[0]
    assert loaded == pytest.approx(ideal, abs=1e-12)


def test_shifts_act_once_each():
    parameters = errors.Parameters(init_shift=errors.Shift(1e-3), later_shift=errors.Shift(-2e-4),
                                   transfer_shift=errors.Shift(5e-5))
    vin = 0.225
    ideal = residue.fold(vin, 6)[0]
    vres, code, _ = errors.convert(vin, 6, parameters)
    assert code == residue.fold(vin, 6)[1]
    assert vres - ideal == pytest.approx(1e-3 - 5 * 2e-4 + 5e-5, abs=1e-12)


def test_comparator_offset_moves_a_decision_near_the_threshold():
    assert errors.convert(0.505, 1)[1] == 1
    assert errors.convert(0.505, 1, errors.Parameters(comparator_offset=0.01))[1] == 0
    assert errors.convert(0.495, 1, errors.Parameters(comparator_offset=-0.01))[1] == 1


def test_shifts_from_held_recover_planted_shifts():
    truth = errors.Parameters(cs=1.0, cint=2.0, cx=0.05, ota_level=(0.0, 1.0), ota_error=(2e-3, 1e-3),
                              init_shift=errors.Shift(1.5e-3, 2e-3), later_shift=errors.Shift(-4e-4, 1e-3),
                              transfer_shift=errors.Shift(1e-4, 0.0))
    runs = []
    for vin, decisions in ((0.5, [1, 0, 1, 0, 1, 0]), (0.5, [0, 1, 0, 1, 0, 1]), (0.3, [0, 1, 0, 0, 1, 0])):
        # rebuild the recursion step by step with the decisions forced
        p = truth
        x = errors.VCM + p.error(errors.VCM)
        x = errors.VCM + p.error(x)
        held = p.cs * (x - vin) + p.cint * (x - vin) + p.cx * x
        level = errors._integrate(p, held, decisions[0])
        level += p.init_shift(level)
        vout = [level]
        for decision in decisions[1:]:
            x = errors.VCM + p.error(level)
            held = p.cint * (x - level) + p.cx * x + p.cs * (errors.VCM - vin)
            level = errors._integrate(p, held, decision)
            level += p.later_shift(level)
            vout.append(level)
        runs.append({"vin": vin, "decisions": decisions, "init_x": errors.VCM + p.error(errors.VCM + p.error(errors.VCM)),
                     "init_csb": vin, "init_f": vin, "later_cst": [errors.VCM] * 5, "later_csb": [vin] * 5,
                     "vout": vout, "vres1": vout[-1] + p.transfer_shift(vout[-1])})
    found = errors.shifts_from_held(runs, truth)
    assert found["init"].a == pytest.approx(1.5e-3, abs=2e-6)
    assert found["init"].b == pytest.approx(2e-3, rel=0.01)
    assert found["later"].a == pytest.approx(-4e-4, abs=1e-7)
    assert found["later"].b == pytest.approx(1e-3, rel=0.01)
    assert found["transfer"].a == pytest.approx(1e-4, abs=1e-9)


def test_shifts_from_held_fail_on_garbled_runs():
    run = {"vin": 0.5, "decisions": [1, 0], "init_x": 0.5, "init_csb": 0.5, "init_f": 0.5, "later_cst": [0.5],
           "later_csb": [0.5], "vout": [0.25, 0.5], "vres1": 0.5}
    assert errors.shifts_from_held([run], errors.Parameters())["later"].a == pytest.approx(0.0, abs=1e-12)
    for key in run:
        broken = dict(run)
        del broken[key]
        if key == "vin":
            continue
        with pytest.raises(ValueError):
            errors.shifts_from_held([broken], errors.Parameters())
    with pytest.raises(ValueError):
        errors.shifts_from_held([dict(run, vout=[0.25])], errors.Parameters())
    with pytest.raises(ValueError):
        errors.shifts_from_held([dict(run, decisions=[2, 0])], errors.Parameters())
    with pytest.raises(ValueError):
        errors.shifts_from_held([dict(run, vres1="nan")], errors.Parameters())
    with pytest.raises(ValueError):
        errors.shifts_from_held([], errors.Parameters())


@pytest.mark.parametrize("bad", [
    {"cs": 0.0}, {"cint": -1.0}, {"cx": -0.1}, {"cs": "large"}, {"cint": float("nan")},
    {"ota_level": (0.0,), "ota_error": (0.0,)}, {"ota_level": (1.0, 0.0)}, {"ota_error": (0.0, None)},
    {"ota_error": (0.0, 0.0, 0.0)}, {"comparator_offset": float("inf")}, {"init_shift": 1e-3},
    {"later_shift": errors.Shift(float("nan"))},
])
def test_garbled_parameters_fail(bad):
    with pytest.raises(ValueError):
        errors.Parameters(**bad)


def test_missing_or_garbled_sampling_fails():
    with pytest.raises(ValueError):
        errors.convert(0.5, 6, sampling=errors.Sampling(later_cst=[0.5] * 4, later_csb=[0.5] * 4))
    with pytest.raises(ValueError):
        errors.Sampling(init_csb=float("nan"))
    with pytest.raises(ValueError):
        errors.Sampling(later_cst=[0.5, "x"], later_csb=[0.5, 0.5])
    with pytest.raises(ValueError):
        errors.Sampling(later_cst=[0.5, 0.5], later_csb=[0.5])
    with pytest.raises(ValueError):
        errors.convert(0.5, 0)
    with pytest.raises(ValueError):
        errors.convert("high", 1)


def test_deficits_interpolate_and_extend_the_end_segments():
    levels_measured = [0.9, 0.1, 0.5]
    table = [9e-3, 1e-3, 5e-3]
    np.testing.assert_allclose(errors.deficits_at([0.3, 0.7], levels_measured, table), [3e-3, 7e-3])
    np.testing.assert_allclose(errors.deficits_at([0.0, 1.0], levels_measured, table), [0.0, 10e-3], atol=1e-15)
    with pytest.raises(ValueError):
        errors.deficits_at(0.5, [0.1, 0.1], [1e-3, 2e-3])
    with pytest.raises(ValueError):
        errors.deficits_at(0.5, [0.1, 0.5], [1e-3])


def test_from_blocks_takes_levels_above_vrefl_and_fails_on_missing_parts():
    runs = [{"vin": 0.5, "decisions": [1, 0], "init_x": 0.5, "init_csb": 0.5, "init_f": 0.5, "later_cst": [0.5],
             "later_csb": [0.5], "vout": [0.25, 0.5], "vres1": 0.5}]
    ota = {"vout": [0.8, 2.2], "error": [1e-3, -1e-3], "gain": 700.0, "offset": 0.0}
    capacitance = {"cs": 0.5e-12, "cint": 1e-12, "cx": 40e-15}
    parameters = errors.from_blocks(capacitance, ota, runs, 2e-3)
    assert parameters.ota_level == pytest.approx((-0.2, 1.2))
    assert parameters.error(0.5) == pytest.approx(0.0, abs=1e-15)
    assert parameters.comparator_offset == 2e-3
    with pytest.raises(ValueError):
        errors.from_blocks({"cs": 0.5e-12, "cint": 1e-12}, ota, runs, 0.0)
    with pytest.raises(ValueError):
        errors.from_blocks(capacitance, {"vout": [0.8, 2.2]}, runs, 0.0)



def test_shift_fit_separates_level_and_decision():
    levels_seen = [0.375, 0.625, 0.675, 0.325]
    decisions = [0, 1, 0, 1]
    shifts = [1e-3 + 2e-3 * (level - 0.5) - 1.5e-3 * d for level, d in zip(levels_seen, decisions)]
    shift = errors.Shift.fit(levels_seen, shifts, decisions)
    assert (shift.a, shift.b, shift.c) == pytest.approx((1e-3, 2e-3, -1.5e-3), abs=1e-12)
    assert shift(0.9, 1) == pytest.approx(1e-3 + 0.8e-3 - 1.5e-3)
    # one decision alone leaves no decision term
    assert errors.Shift.fit(levels_seen, shifts, [0] * 4).c == 0.0
    with pytest.raises(ValueError):
        errors.Shift.fit([0.2, 0.8], [0.0, 1e-3], [0, 1])


def test_fast_runs_give_the_m1_shift_and_leave_m6_alone():
    p = errors.Parameters()
    runs = []
    for vin, decision in ((0.25, 0), (0.75, 1)):
        level = 1.5 * vin - 0.5 * decision
        runs.append({"vin": vin, "decisions": [decision], "init_x": 0.5, "init_csb": vin, "init_f": vin,
                     "later_cst": [], "later_csb": [], "vout": [level], "vres1": level + 1e-3 - 0.5e-3 * decision})
    runs.append({"vin": 0.5, "decisions": [1, 0], "init_x": 0.5, "init_csb": 0.5, "init_f": 0.5,
                 "later_cst": [0.5], "later_csb": [0.5], "vout": [0.25, 0.5], "vres1": 0.5})
    shifts = errors.shifts_from_held(runs, p)
    assert (shifts["fast"].a, shifts["fast"].b, shifts["fast"].c) == pytest.approx((1e-3, 0.0, -0.5e-3), abs=1e-12)
    assert shifts["init"].a == pytest.approx(0.0, abs=1e-12)
    fast = errors.Parameters(fast_shift=shifts["fast"])
    assert errors.convert(0.8, 1, fast)[0] == pytest.approx(1.2 - 0.5 + 1e-3 - 0.5e-3, abs=1e-12)
    assert errors.convert(0.8, 6, fast)[0] == pytest.approx(residue.fold(0.8, 6)[0], abs=1e-12)
