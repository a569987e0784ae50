"""Datasheet writer: the worst value of a row and the run's value file."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_limit_in_either_order(order):
    values = [("tt", 1.2), ("ss_hot", 3.1), ("ff_hot", 0.4)][::order]
    assert datasheet.worst_of(values, None, 4.0) == ("ss_hot", 3.1)
    assert datasheet.worst_of(values, 0.0, None) == ("ff_hot", 0.4)
    # two-sided: 0.4 is 0.4 from the floor, 3.1 is 0.9 from the ceiling
    assert datasheet.worst_of(values, 0.0, 4.0) == ("ff_hot", 0.4)
    assert datasheet.worst_of(values, None, None) == ("ss_hot", 3.1)


def test_values_are_read_and_garbled_files_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec/values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,ff_hot,128.2,uV rms,schematic\n")
    assert datasheet.load_values(tmp_path) == [("noise", "ff_hot", 128.2, "uV rms")]
    path.write_text("row,where,value,unit,netlist\nnoise,ff_hot,high,uV rms,schematic\n")
    with pytest.raises(SystemExit):
        datasheet.load_values(tmp_path)
    path.write_text("row,value\nnoise,1\n")
    with pytest.raises(SystemExit):
        datasheet.load_values(tmp_path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        datasheet.load_values(tmp_path)
    with pytest.raises(SystemExit):
        datasheet.load_values(tmp_path / "nowhere")


def test_device_area_counts_fingers_and_fails_without_sizes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM1 a b c d sg13_hv_nmos w=4u l=1u ng=2 m=1\nXR1 a b rppd w=1u l=9u m=1\n")
    # two fingers of (2 + 1) x (1 + 1) and one resistor of (1 + 1) x (9 + 1), doubled
    assert datasheet.device_area(netlist) == pytest.approx(2 * (2 * 3 * 2 + 2 * 10))
    netlist.write_text("XM1 a b c d sg13_hv_nmos l=1u ng=2 m=1\n")
    with pytest.raises(SystemExit):
        datasheet.device_area(netlist)
