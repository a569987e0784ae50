"""Block runs of the error model: schedule, instants, log reading and reductions."""

import subprocess

import numpy as np
import pytest

import blocks
import conversions

ROOT = blocks.ROOT


def on_steps(steps, name):
    return [index for index, line in enumerate(steps) if line[name]]


# Schedule of one slot

def test_slot_lengths():
    assert len(blocks.schedule(6, [0] * 6)) == 372
    assert len(blocks.schedule(1, [0])) == 186


@pytest.mark.parametrize("samples, window", [(6, 40), (1, 54)])
def test_init_window_ends_where_az_opens(samples, window):
    steps = blocks.schedule(samples, [0] * samples)
    first = blocks.step_index(samples, "first")
    smp = on_steps(steps[:first + 2], "smp")
    assert smp[0] == blocks.step_index(samples, "init")
    # az opens one step before smp and fin, and the window from smp closing to az opening is INIT
    assert steps[first - 1]["az"] == 1 and steps[first]["az"] == 0
    assert steps[first]["smp"] == steps[first]["fin"] == 1
    assert steps[first + 1]["smp"] == steps[first + 1]["fin"] == 0
    assert first - smp[0] == window
    # cmx opens after 80 ns of INIT
    assert on_steps(steps[smp[0]:first], "cmx") == list(range(32))


def test_later_sample_window_ends_where_cmx_opens():
    steps = blocks.schedule(6, [0] * 6)
    for cycle in range(5):
        base = blocks.step_index(6, "later", 0, cycle)
        part = steps[base:base + 40]
        assert on_steps(part, "smp") == list(range(6, 21))
        assert on_steps(part, "cmx") == list(range(2, 20))
        assert on_steps(part, "sx") == list(range(22, 40))


@pytest.mark.parametrize("decisions", [(1, 0, 1, 0, 1, 0), (0, 1, 0, 1, 0, 1), (1, 1, 0, 0, 0, 1)])
def test_decisions_pick_the_reference_of_each_integration(decisions):
    steps = blocks.schedule(6, list(decisions))
    windows = [blocks.step_index(6, "first", 10)] + [blocks.step_index(6, "later", 30, cycle) for cycle in range(5)]
    for decision, step in zip(decisions, windows):
        assert steps[step]["rfh"] == decision
        assert steps[step]["rfl"] == 1 - decision
    # rfl alone resets Cs before every later sample, whatever the decision
    for cycle in range(5):
        step = blocks.step_index(6, "later", 3, cycle)
        assert steps[step]["rfl"] == 1 and steps[step]["rfh"] == 0


def test_schedule_refuses_bad_plans():
    with pytest.raises(ValueError):
        blocks.schedule(2, [0, 0])
    with pytest.raises(ValueError):
        blocks.schedule(6, [0] * 5)
    with pytest.raises(ValueError):
        blocks.schedule(6, [2] * 6)


def test_clock_edge_of_a_start():
    # The rig's clock rises at 0.9375 ns + k x 2.5 ns; a start at 1 us is taken at 1000.9375 ns
    assert blocks.clock_edge(1e-6) == pytest.approx(1000.9375e-9, abs=1e-15)
    assert blocks.clock_edge(1.95e-6) == pytest.approx(1950.9375e-9, abs=1e-15)
    assert blocks.clock_edge(1000.9e-9) == pytest.approx(1003.4375e-9, abs=1e-15)


def test_slot_starts_follow_the_conversion_runs():
    starts, stop = blocks.slot_starts([6, 1], lead=1e-6)
    assert starts == pytest.approx([1e-6, 1.95e-6])
    assert stop == pytest.approx(1.95e-6 + 0.465e-6 + 40e-9)


def test_phase_lines_refuse_overlapping_slots_and_short_runs():
    with pytest.raises(ValueError):
        blocks.phase_lines([1e-6, 1.5e-6], [(6, [0] * 6), (6, [0] * 6)], 3e-6)
    with pytest.raises(ValueError):
        blocks.phase_lines([1e-6], [(6, [0] * 6)], 1.5e-6)


def test_phase_line_times_of_the_first_conversion():
    _, times = blocks.phase_lines([1e-6], [(6, [0] * 6)], 2e-6)
    # az opens at 1121.9375 ns in the rig (INIT of 40 steps after a 7-step precharge)
    assert times[0][blocks.step_index(6, "first")] == pytest.approx(1121.9375e-9, abs=1e-15)


def rig_logic(starts, modes, dcmp, stop, folder):
    """The rig's own clock, logic and bridges, driven as the conversion runs drive them."""
    rig = (ROOT / "benches/rig.spice").read_text().replace("$ROOT", str(ROOT))
    logic = rig[rig.index("vclock_control"):rig.index("* kit buffers")]
    mode = ["0 {vddd}" if modes[0] == 6 else "0 0"]
    for start, samples, previous in zip(starts[1:], modes[1:], modes[:-1]):
        if samples != previous:
            low, high = ("{vddd}", "0") if previous == 6 else ("0", "{vddd}")
            mode.append(f"{start - 50e-9:.9e} {low} {start - 49.9e-9:.9e} {high}")
    names = " ".join(f"v({name}_l)" for name in blocks.LINES)
    deck = "\n".join([
        "GILFI logic alone",
        ".param vddd=1.2",
        logic,
        f"vdcmp dcmp 0 {1.2 * dcmp}",
        "vsleep sleep_a 0 0",
        "vmode mode_a 0 pwl(" + " ".join(mode) + ")",
        "vstart start_a 0 pwl(" + conversions.pulses(starts) + ")",
        "rload dcmp 0 1k",
        ".control",
        f"tran 10p {stop:.4e} 0 10p",
        f"wrdata lines.txt {names}",
        ".endc",
        ".end",
    ])
    (folder / "logic.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(folder / "lines.txt")
    return table[:, 0], {name: table[:, 2 * k + 1] / 1.2 for k, name in enumerate(blocks.LINES)}


@pytest.mark.parametrize("dcmp", [0, 1])
def test_phase_lines_match_the_timing_generator(tmp_path, dcmp):
    print(f"running the Verilated logic with dcmp = {dcmp}")
    assert (ROOT / "build/cosim/gilfi_cosim.so").exists(), "run make all first"
    modes = [6, 6, 1, 1]
    starts, stop = blocks.slot_starts(modes, lead=1e-6)
    points, _ = blocks.phase_lines(starts, [(samples, [dcmp] * samples) for samples in modes], stop)
    time, lines = rig_logic(starts, modes, dcmp, stop, tmp_path)
    after_reset = time > 10e-9
    for name in blocks.LINES:
        when, level = zip(*points[name])
        mine = np.interp(time, when, level)
        assert np.max(np.abs(mine - lines[name])[after_reset]) < 0.02, name


# Control lines and logs

def test_gate_path_drives_the_strobe_and_holds_both_power_downs_low():
    points = {"smp": [(0.0, 0), (1e-9, 0), (1.1e-9, 1)], "cmp_clk": [(0.0, 0), (2e-9, 0), (2.1e-9, 1)]}
    text = blocks.gate_path(points)
    assert text[0] == "v_smp smp_l 0 pwl(0.000000000e+00 0 1.000000000e-09 0 1.100000000e-09 {vddd})"
    assert text[1] == "xb_smp smp smp_l vddd 0 sg13g2_buf_2"
    assert "v_cmp_clk cmp_clk_l 0 pwl(0.000000000e+00 0 2.000000000e-09 0 2.100000000e-09 {vddd})" in text
    assert "v_pd pd_l 0 pwl(0.000000000e+00 0)" in text
    assert "v_pd_preamp pd_preamp_l 0 pwl(0.000000000e+00 0)" in text
    assert "xb_pd_preamp pd_preamp pd_preamp_l vddd 0 sg13g2_buf_2" in text
    assert len(text) == 8


def test_instant_lines():
    lines = blocks.instant("c1_init", "xdut.az_h", 1.2e-6, False, {"csb": "xdut.xint.csb"})
    assert lines[0] == "meas tran t_c1_init when v(xdut.az_h)=$&half_vdd fall=1 td=1.200000000e-06"
    # read at the crossing itself, not at the 7-digit time the first measure kept
    assert lines[1] == ("meas tran csb_c1_init find v(xdut.xint.csb) "
                        "when v(xdut.az_h)=$&half_vdd fall=1 td=1.200000000e-06")
    assert lines[-1] == "print t_c1_init csb_c1_init"
    lines = blocks.instant("c1_vout1", "xdut.sx_h", 1e-6, True, {"vres": "vres"}, before=1e-9)
    assert "rise=1" in lines[0]
    assert lines[1] == "let r_c1_vout1 = t_c1_vout1 - 1.0000e-09"
    assert lines[2].endswith("at=$&r_c1_vout1")


LOG = """
No. of Data Rows : 6673
t_c1_init           =  6.224825e-07
csb_c1_init         =  1.499026e+00
t_c1_init = 6.2248250000e-07
csb_c1_init = 1.4990260000e+00
t_c1_later1 = 7.2250620000e-07
csb_c1_later1 = 1.4681020000e+00
"""


def test_read_values_known_answer():
    values = blocks.read_values(LOG, ["t_c1_init", "csb_c1_init", "csb_c1_later1"])
    assert values["csb_c1_init"] == 1.499026
    assert values["t_c1_init"] == pytest.approx(6.224825e-07, rel=1e-12)
    assert values["csb_c1_later1"] == 1.468102


@pytest.mark.parametrize("log", [
    LOG.replace("csb_c1_later1 = 1.4681020000e+00", ""),
    LOG.replace("csb_c1_later1 = 1.4681020000e+00", "csb_c1_later1 = nan"),
    LOG.replace("csb_c1_later1 = 1.4681020000e+00", "csb_c1_later1 = 1.46810.2"),
    LOG.replace("csb_c1_init = 1.4990260000e+00", "csb_c1_init = 1.4890260000e+00"),
    LOG + "csb_c1_later1 = 1.4681020000e+00\n" * 2,
])
def test_read_values_fails_on_garbled_logs(log):
    with pytest.raises(SystemExit):
        blocks.read_values(log, ["t_c1_init", "csb_c1_init", "csb_c1_later1"])


def test_read_instants_checks_the_gate_time():
    instants = [("c1_init", 6.22e-7, ("csb",))]
    table = blocks.read_instants(LOG, instants)
    assert table["c1_init"]["csb"] == 1.499026
    assert table["c1_init"]["time"] == pytest.approx(6.224825e-07)
    # the gate switched before its logic edge, or more than a step after it
    with pytest.raises(SystemExit):
        blocks.read_instants(LOG, [("c1_init", 6.23e-7, ("csb",))])
    with pytest.raises(SystemExit):
        blocks.read_instants(LOG, [("c1_init", 6.19e-7, ("csb",))])
    with pytest.raises(SystemExit):
        blocks.read_instants(LOG, [("c1_init", 6.22e-7, ("csb", "f"))])


def test_held_instants_cover_every_sample():
    modes = [6, 6, 1, 1]
    starts, stop = blocks.slot_starts(modes)
    _, times = blocks.phase_lines(starts, [(samples, [0] * samples) for samples in modes], stop)
    control, instants = blocks.held_instants(times, modes)
    tags = [tag for tag, _, _ in instants if "_init_" in tag or "_later" in tag]
    assert tags[:4] == ["c1_init_early", "c1_init_late", "c1_later1_early", "c1_later1_late"]
    assert tags[-4:] == ["c3_init_early", "c3_init_late", "c4_init_early", "c4_init_late"]
    assert len(tags) == 2 * (2 * 6 + 2)
    crossings = [line for line in control if line.startswith("meas tran t_")]
    assert sum("v(xdut.cmx_h)=$&half_vdd fall=1" in line for line in crossings) == 20
    assert sum("v(xdut.az_h)=$&half_vdd fall=1" in line for line in crossings) == 8
    # each pair reads 2 ns and 1 ns before the same crossing
    assert "let r_c1_init_early = t_c1_init_early - 2.0000e-09" in control
    assert "let r_c1_init_late = t_c1_init_late - 1.0000e-09" in control
    assert instants[0][1] == pytest.approx(times[0][blocks.step_index(6, "first")])


def test_pixel_steps_from_a_level_before():
    starts = [1e-6, 2e-6]
    assert blocks.pixel_steps([2.5, 3.0], starts) == (
        "0 2.500000 1.800000000e-06 2.500000 1.820000000e-06 3.000000")
    assert blocks.pixel_steps([2.5, 3.0], starts, before=2.0) == (
        "0 2.000000 8.000000000e-07 2.000000 8.200000000e-07 2.500000 "
        "1.800000000e-06 2.500000 1.820000000e-06 3.000000")


def test_extrapolate_follows_a_straight_line_to_the_opening():
    table = {"c1_init_early": {"csb": 1.010, "f": 1.002}, "c1_init_late": {"csb": 1.012, "f": 1.001}}
    found = blocks.extrapolate(table, "c1_init", ("csb", "f"))
    assert found["csb"] == pytest.approx(1.014)
    assert found["f"] == pytest.approx(1.000)
    with pytest.raises(KeyError):
        blocks.extrapolate(table, "c1_init", ("x",))
    with pytest.raises(KeyError):
        blocks.extrapolate({"c1_init_late": table["c1_init_late"]}, "c1_init", ("csb",))


def pair(tag, values, slope):
    """Readings 2 ns and 1 ns before an opening of nodes that move by slope (V) each nanosecond."""
    return {f"{tag}_early": {key: value - 2 * slope for key, value in values.items()},
            f"{tag}_late": {key: value - slope for key, value in values.items()}}


def test_held_runs_take_the_comparators_own_decisions_over_the_whole_range():
    from gilfi_model import residue
    runs = [run for part in blocks.HELD_PARTS for run in part]
    for vin, decisions in runs:
        assert list(decisions) == [int(x > 0.5) for x in residue.comparator_inputs(vin, len(decisions))], vin
    # each deck has both first decisions at M = 6 and one M = 1 run
    for part in blocks.HELD_PARTS:
        assert sorted(decisions[0] for _, decisions in part if len(decisions) == 6) == [0, 1]
        assert [len(decisions) for _, decisions in part].count(1) == 1
    # the M = 6 outputs reach both ends of the transfer levels' range
    outputs = [level for vin, decisions in runs if len(decisions) == 6 for level in residue.fold(vin, 6)[2]]
    assert min(outputs) < 0.1 and max(outputs) > 0.9


def test_held_records_known_answer():
    table = {"c1_vres1": {"vns": 1.521}}
    table.update(pair("c1_init", {"x": 1.5012, "csb": 1.499, "f": 1.4975}, 5e-5))
    for cycle in range(1, 6):
        table.update(pair(f"c1_later{cycle}", {"cst": 1.49, "csb": 1.468 + cycle * 1e-4}, 0.0))
    for step in range(1, 7):
        table[f"c1_vout{step}"] = {"vres": 1.25 + 0.25 * (step % 2 == 0)}
    record = blocks.held_records([(0.5, (1, 0, 1, 0, 1, 0))], table)[0]
    assert record["init_x"] == pytest.approx(0.5012)
    assert record["init_csb"] == pytest.approx(0.499)
    assert record["init_f"] == pytest.approx(0.4975)
    assert record["later_csb"] == pytest.approx([0.4681, 0.4682, 0.4683, 0.4684, 0.4685])
    assert record["later_cst"] == pytest.approx([0.49] * 5)
    assert record["vout"] == pytest.approx([0.25, 0.5, 0.25, 0.5, 0.25, 0.5])
    assert record["vres1"] == pytest.approx(0.521)
    assert record["decisions"] == [1, 0, 1, 0, 1, 0]
    del table["c1_vout6"]
    with pytest.raises(KeyError):
        blocks.held_records([(0.5, (1, 0, 1, 0, 1, 0))], table)


# OTA error table

def sweep(gain=-1e4, offset=2e-5, bend=0.0):
    error = np.arange(-4e-4, 4e-4, 1e-6)
    vout = 1.5 + gain * (error - offset) + bend * (gain * (error - offset)) ** 3
    return error, vout


def test_ota_table_known_answer():
    table, gain = blocks.ota_table(*sweep())
    assert gain == pytest.approx(-1e4, rel=1e-6)
    assert table == pytest.approx(2e-5 - (blocks.OTA_LEVELS - 1.5) / 1e4, abs=1e-9)
    assert blocks.ota_table(*sweep(gain=-2e4))[1] == pytest.approx(-2e4, rel=1e-6)


def test_ota_table_with_a_bent_output():
    # The gain falls toward the rails; the table follows the bend and the gain is read at 1.5 V
    table, gain = blocks.ota_table(*sweep(bend=0.2))
    assert gain == pytest.approx(-1e4 * (1 + 3 * 0.2 * 0.05 ** 2 / 3), rel=1e-3)
    assert abs(table[0] - 2e-5) < abs(2e-5 - (0.8 - 1.5) / 1e4)


def test_ota_table_fails_on_bad_sweeps():
    error, vout = sweep()
    with pytest.raises(SystemExit):
        blocks.ota_table(error, np.clip(vout, 0.9, 2.5))
    bumped = vout.copy()
    bumped[400] = bumped[398]
    with pytest.raises(SystemExit):
        blocks.ota_table(error, bumped)


# Comparator flips

def ramp(offset, inverted=False, span=15e-3, count=30):
    up = np.linspace(-span, span, count, endpoint=False) + 1.5
    levels = np.concatenate([up, up[::-1] + span / count])
    high = (levels > 1.5 + offset) != inverted
    return levels, np.where(high, 1.2, 0.0)


@pytest.mark.parametrize("inverted", [False, True])
@pytest.mark.parametrize("offset", [2.3e-3, -4.6e-3])
def test_flip_levels_find_the_offset(offset, inverted):
    up, down = blocks.flip_levels(*ramp(offset, inverted), 1.2)
    assert up > 1.5 + offset > up - 1e-3
    assert down - 1e-3 < 1.5 + offset < down + 1e-3
    assert (up + down) / 2 - 1.5 == pytest.approx(offset, abs=5e-4)


def test_flip_levels_fail_on_bad_ramps():
    levels, decision = ramp(2e-3)
    noisy = decision.copy()
    noisy[5] = 1.2
    with pytest.raises(ValueError):
        blocks.flip_levels(levels, noisy, 1.2)
    halfway = decision.copy()
    halfway[10] = 0.6
    with pytest.raises(ValueError):
        blocks.flip_levels(levels, halfway, 1.2)
    with pytest.raises(ValueError):
        blocks.flip_levels(levels, np.zeros_like(decision), 1.2)
    # a ramp that falls first
    with pytest.raises(ValueError):
        blocks.flip_levels(np.roll(levels, 30), np.roll(decision, 30), 1.2)


# Pixel noise spectrum

def spectrum(white, flicker, pole=2e7):
    frequency = np.logspace(1, 9, 161)
    return frequency, white / (1 + (frequency / pole) ** 2) + flicker / frequency


def test_spectrum_parts_known_answer():
    white, flicker = blocks.spectrum_parts(*spectrum(1.15e-16, 1.8e-10))
    assert white == pytest.approx(1.15e-16, rel=5e-3)
    assert flicker == pytest.approx(1.8e-10, rel=1e-4)
    assert blocks.spectrum_parts(*spectrum(1.15e-16, 3.6e-10))[1] == pytest.approx(3.6e-10, rel=1e-4)
    assert blocks.spectrum_parts(*spectrum(2.3e-16, 1.8e-10))[0] == pytest.approx(2.3e-16, rel=5e-3)


def test_spectrum_parts_fail_on_garbled_spectra():
    frequency, density = spectrum(1.15e-16, 1.8e-10)
    with pytest.raises(ValueError):
        blocks.spectrum_parts(frequency[::-1], density[::-1])
    with pytest.raises(ValueError):
        blocks.spectrum_parts(frequency[80:], density[80:])
    with pytest.raises(ValueError):
        blocks.spectrum_parts(frequency, -density)
    with pytest.raises(ValueError):
        blocks.spectrum_parts(frequency, np.full_like(density, 1e-16))
