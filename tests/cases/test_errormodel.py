"""The model's sampled plates from the held conversions: order, modes and interpolation."""

import pytest

import errormodel


def record(vin, samples, offset):
    """A held conversion's record with plates that follow vin and an offset."""
    found = {"vin": vin, "decisions": [0] * samples, "init_x": 0.5 + offset, "init_csb": vin - offset,
             "init_f": vin - 2 * offset}
    if samples > 1:
        found.update(later_cst=[0.5 + offset] * (samples - 1), later_csb=[vin - 3 * offset] * (samples - 1))
    return found


def test_held_plates_sort_each_mode_by_level():
    records = [record(0.75, 6, 0.002), record(0.25, 6, 0.001), record(0.75, 1, 0.004), record(0.25, 1, 0.003),
               record(0.96, 6, 0.005)]
    plates = errormodel.held_plates(records)
    levels, table = plates["low_noise"]
    assert levels == [0.25, 0.75, 0.96]
    assert table["init_csb"] == pytest.approx([0.249, 0.748, 0.955])
    assert table["later_csb"][2] == pytest.approx([0.945] * 5)
    levels, table = plates["fast"]
    assert levels == [0.25, 0.75]
    assert table["init_f"] == pytest.approx([0.244, 0.742])
    assert "later_csb" not in table


def test_held_plates_need_two_levels_in_each_mode():
    with pytest.raises(ValueError):
        errormodel.held_plates([record(0.25, 6, 0.0), record(0.75, 6, 0.0), record(0.25, 1, 0.0)])
    with pytest.raises(KeyError):
        errormodel.held_plates([{"vin": 0.25, "decisions": [0]}, {"vin": 0.75, "decisions": [0]},
                                record(0.25, 6, 0.0), record(0.75, 6, 0.0)])


def test_sampling_between_held_levels_is_linear_in_the_deficit():
    levels, table = errormodel.held_plates([record(0.25, 6, 0.001), record(0.75, 6, 0.003),
                                            record(0.25, 1, 0.0), record(0.75, 1, 0.0)])["low_noise"]
    # halfway, the deficit of 1 mV and 3 mV gives 2 mV; beyond the ends, the end segment carries on
    assert errormodel.sampling_at(table, levels, 0.5).init_csb == pytest.approx(0.498)
    assert errormodel.sampling_at(table, levels, 0.96).init_csb == pytest.approx(0.96 - 0.00384)
    assert errormodel.sampling_at(table, levels, 0.5).later_csb == pytest.approx((0.494,) * 5)
