from pathlib import Path

import pytest

import sequencer_checks as checks

ROOT = Path(__file__).resolve().parents[2]
STEP_NS = 2.5


# Schedule table against the Phases table's durations
def test_slots_and_windows_match_the_phases_table():
    for samples, used_ns in ((6, 667.5), (1, 202.5)):
        slot = checks.SLOT[samples]
        windows = checks.SCHEDULE[samples]
        last_integration = checks.INTEGRATIONS[samples][-1]
        assert (last_integration[1] - 2) * STEP_NS == used_ns
        assert (slot - (last_integration[1] - 2)) * STEP_NS == 262.5
        assert windows["fb"][-1][1] == slot + 1
        init = windows["fin"][0]
        assert (init[1] - 1 - init[0]) * STEP_NS == (100 if samples == 6 else 135)
        assert (windows["cmp_clk"][0][1] - windows["cmp_clk"][0][0]) * STEP_NS == 10
        assert (windows["cmx"][0][1] - init[0]) * STEP_NS == 80
    assert checks.SLOT[6] * STEP_NS == 930 and checks.SLOT[1] * STEP_NS == 465


def test_later_cycles_repeat_every_100_ns():
    starts = [rise for rise, _ in checks.SCHEDULE[6]["smp"][1:]]
    assert [later - earlier for earlier, later in zip(starts, starts[1:])] == [40] * 4
    assert len(checks.INTEGRATIONS[6]) == 6 and len(checks.INTEGRATIONS[1]) == 1


def test_references_follow_the_decisions():
    windows = checks.expected_windows(6, [1, 0, 0, 1, 0, 1])
    integrations = checks.INTEGRATIONS[6]
    assert windows["rfh"] == [integrations[0], integrations[3], integrations[5]]
    assert set(integrations[1:3] + [integrations[4]]) <= set(windows["rfl"])
    assert set(checks.REFERENCE_RESETS[6]) <= set(windows["rfl"])
    fast = checks.expected_windows(1, [0])
    assert fast["rfh"] == [] and (64, 83) in fast["rfl"]


def test_expected_windows_refuse_a_wrong_mode_or_count():
    with pytest.raises(ValueError):
        checks.expected_windows(2, [0, 0])
    with pytest.raises(ValueError):
        checks.expected_windows(6, [0])


# Levels and edges
def test_levels_of_windows():
    assert checks.levels([(2, 4), (6, 7)], 1, 7) == [0, 1, 1, 0, 0, 1, 0]


def test_a_shifted_edge_counts_twice():
    expected = [0, 0, 1, 1, 1, 0]
    assert checks.edge_faults(expected, expected, 10) == []
    assert checks.edge_faults(expected, [0, 0, 0, 1, 1, 0], 10) == [(12, 1), (13, 1)]
    assert checks.edge_faults([0, 0, 0, 1, 1, 0], expected, 10) == [(12, 1), (13, 1)]


def test_swapped_and_unknown_levels_fail():
    assert checks.edge_faults([0, 1, 0], [1, 0, 1], 0) != []
    assert len(checks.edge_faults([0, 1, 1], [0, 1, -1], 0)) == 1


def test_edge_faults_refuse_unequal_lengths():
    with pytest.raises(ValueError):
        checks.edge_faults([0, 1], [0, 1, 1], 0)


def test_rises_and_falls():
    assert checks.rises([0, 1, 1, 0, 1]) == [1, 4]
    assert checks.falls([0, 1, 1, 0, 1]) == [3]
    assert checks.rises([-1, 1, 0]) == []


# Preamplifier power-down
def test_preamp_falls_160_steps_after_pd():
    pd = [1] * 5 + [0] * 300
    expected = checks.preamp_levels(pd)
    assert checks.PREAMP_STEPS == 160 and checks.PREAMP_STEPS * STEP_NS == 400
    assert checks.edges(expected, 0) == {(0, 1), (165, 0)}
    assert checks.edge_faults(expected, [1] * 165 + [0] * 140, 0) == []
    assert checks.edge_faults(expected, [1] * 164 + [0] * 141, 0) == [(164, 0), (165, 0)]
    assert checks.edge_faults(expected, [1] * 166 + [0] * 139, 0) == [(165, 0), (166, 0)]


def test_preamp_follows_pd_up_and_holds_over_a_short_wake():
    assert checks.preamp_levels([0, 0, 1, 1, 0, 0, 0, 0], steps=3) == [0, 0, 1, 1, 1, 1, 1, 0]
    assert checks.preamp_levels([1, 0, 0, 1, 0, 0, 0, 0], steps=3) == [1, 1, 1, 1, 1, 1, 1, 0]
    assert checks.preamp_levels([0, 1, 0, 0, 0, 0], steps=3) == [0, 1, 1, 1, 1, 0]


def test_swapped_preamp_polarity_fails():
    pd = [1] * 3 + [0] * 200
    expected = checks.preamp_levels(pd)
    assert checks.edge_faults(expected, [1 - value for value in expected], 0) != []
    assert checks.edge_faults(expected, pd, 0) == [(3, 0), (163, 0)]


def test_preamp_levels_refuse_a_garbled_pd():
    with pytest.raises(ValueError):
        checks.preamp_levels([1, 0, -1, 0])
    with pytest.raises(ValueError):
        checks.preamp_levels([1, 0, 2])
    with pytest.raises(ValueError):
        checks.preamp_levels([1, 0, 0], steps=0)


# Node checks
def quiet(steps):
    return {name: [0] * steps for switches in checks.NODES.values() for name in switches}


def test_gap_fault_in_either_order():
    trace = quiet(6)
    trace["smp"] = [1, 1, 1, 0, 0, 0]
    trace["rfl"] = [0, 0, 0, 1, 1, 1]
    assert checks.gap_faults(trace) == [(3, "csb", "rfl", "smp")]
    trace["smp"], trace["rfl"] = trace["rfl"], trace["smp"]
    assert checks.gap_faults(trace) == [(3, "csb", "smp", "rfl")]


def test_one_step_gap_passes():
    trace = quiet(6)
    trace["fin"] = [1, 1, 0, 0, 0, 0]
    trace["fb"] = [0, 0, 0, 1, 1, 1]
    assert checks.gap_faults(trace) == []
    assert checks.overlap_faults(trace) == []


def test_switches_on_other_nodes_may_swap_in_one_step():
    trace = quiet(4)
    trace["smp"] = [1, 1, 0, 0]
    trace["cmx"] = [0, 0, 1, 1]
    assert checks.gap_faults(trace) == []


def test_overlap_on_an_exclusive_node():
    trace = quiet(4)
    trace["fin"] = [0, 1, 1, 0]
    trace["prf"] = [0, 0, 1, 1]
    assert checks.overlap_faults(trace) == [(2, "f", ("fin", "prf"))]
    trace = quiet(4)
    trace["cmx"] = trace["sx"] = trace["az"] = [1, 1, 1, 1]
    assert checks.overlap_faults(trace) == []


def test_transfer_lead():
    assert checks.transfer_faults([0, 1, 1, 0, 0], [1, 1, 1, 1, 0]) == []
    assert checks.transfer_faults([0, 1, 1, 0, 0], [1, 1, 1, 0, 0]) == [("no lead on fb", 3)]
    assert checks.transfer_faults([0, 1, 1, 0], [0, 0, 1, 1]) == [("xfer without fb", 1)]
    with pytest.raises(ValueError):
        checks.transfer_faults([0, 1], [1])


# Unknown bits
def test_unknown_bits_names_each_bit():
    values = {"timing.pd": "1", "column.dout": "0x1", "timing.busy": "z", "timing.fb": "0"}
    assert checks.unknown_bits(values) == ["column.dout[1]", "timing.busy"]
    assert checks.unknown_bits({"column.dout": "010"}) == []


def test_unknown_bits_refuse_an_empty_value():
    with pytest.raises(ValueError):
        checks.unknown_bits({"timing.pd": ""})


# Ports
def test_output_ports_of_the_rtl():
    timing = checks.output_ports((ROOT / "rtl/gilfi_timing.sv").read_text(), "gilfi_timing")
    column = checks.output_ports((ROOT / "rtl/gilfi_column.sv").read_text(), "gilfi_column")
    assert [name for name, _ in timing] == ["smp", "cmx", "sx", "az", "fin", "fb", "prf", "ref_reset",
                                            "integrate", "cmp_clk", "xfer", "pd", "pd_preamp", "busy"]
    assert column == [("rfl", 1), ("rfh", 1), ("dout", 3)]


def test_output_ports_refuse_garbled_headers():
    with pytest.raises(ValueError):
        checks.output_ports("module other (output logic a);", "gilfi_timing")
    with pytest.raises(ValueError):
        checks.output_ports("module gilfi_timing (input logic a);", "gilfi_timing")
    with pytest.raises(ValueError):
        checks.output_ports("module gilfi_timing (output reg [2:0] a);", "gilfi_timing")


# Result files
def test_read_counts(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"failures": 3, "checks": 120}')
    assert checks.read_counts(path, ["failures"]) == {"failures": 3}


@pytest.mark.parametrize("text", ['{"checks": 4}', '{"failures": "3"}', '{"failures": -1}',
                                  '{"failures": true}', '{"failures": 2.5}', "[3]", "failures = 3", ""])
def test_read_counts_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        checks.read_counts(path, ["failures"])


def test_read_counts_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        checks.read_counts(tmp_path / "none.json", ["failures"])
