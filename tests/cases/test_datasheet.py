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


def write_noise_log(folder, corner, terms, total):
    log = folder / "spec/noise" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("noise: init held 60.0 uV rms\n" + "".join(f"noise_{name}_uv = {value}\n" for name, value in terms.items())
                   + f"cds_noise_uv = {total}\n")
    return log


@pytest.mark.parametrize("order", [1, -1])
def test_noise_table_takes_the_largest_term_against_its_budget(tmp_path, order):
    low = dict(datasheet.BUDGET)
    high = dict(datasheet.BUDGET, ota_init=2 * datasheet.BUDGET["ota_init"])
    for corner, terms in [("tt_temp_85", low), ("ff_hot_temp_85", high)][::order]:
        write_noise_log(tmp_path, corner, terms, 100.0)
    table = datasheet.noise_table(tmp_path).splitlines()
    init = next(line for line in table if line.startswith("| OTA, held at INIT"))
    assert init.endswith("| +100 % |")
    ktc = next(line for line in table if line.startswith("| kT/C of Cs"))
    assert ktc.endswith("| +0 % |")


def test_noise_terms_fail_without_a_term_a_total_or_a_log(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.noise_terms(tmp_path)
    terms = dict(datasheet.BUDGET)
    del terms["ota_transfer"]
    write_noise_log(tmp_path, "tt_temp_85", terms, 100.0)
    with pytest.raises(SystemExit):
        datasheet.noise_terms(tmp_path)


def test_noise_terms_fail_on_a_garbled_total(tmp_path):
    write_noise_log(tmp_path, "tt_temp_85", datasheet.BUDGET, "high")
    with pytest.raises(SystemExit):
        datasheet.noise_terms(tmp_path)
