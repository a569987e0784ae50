"""GILFI block runs for the error model"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import conversions  # noqa: E402
from gilfi_model import levels  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VREFL, VCM = 1.0, 1.5

# The rig's logic: a 400 MHz clock rising first at 0.9375 ns, d_cosim outputs 1 ns after the edge
# and 100 ps bridge edges, so a phase line changes at 1.9375 ns + k x 2.5 ns
STEP = 2.5e-9
CLOCK_PHASE = 0.9375e-9
OUTPUT_DELAY = 1e-9
EDGE = 0.1e-9

# Segment lengths of the timing generator, in steps
PRECHARGE, FIRST, CYCLE, LATER = 7, 20, 40, 5
INIT = {6: 40, 1: 54}
SLOT = {6: 372, 1: 186}
CMX_INIT, STROBE_INIT = 32, 4

LINES = ("smp", "rfl", "rfh", "cmx", "sx", "az", "fin", "fb", "prf", "cmp_clk", "xfer")

SHUNT = ".option rshunt=1e11"

# The comparator's ramps stopped with "timestep too small" in the bias generator at ss, cold with
# reltol = 1e-3, and run at 1e-4
COMPARATOR_OPTIONS = [SHUNT, ".option reltol=1e-4"]

# The held conversions, whose phase lines are PWL sources, run at reltol = 3e-4 with trtol = 1.
# reltol = 1e-3 alone took steps between the edges that only the truncation error limited (Vres1
# 5 mV low at ss, hot), and with trtol = 1 still left the outputs up to 1.2 mV from 1e-4 at 0.5 ns
# steps (ff, hot), which moved the model's Vres1 by about 1.3 mV; 3e-4 came within 0.11 mV, 2e-4
# within 0.07 mV, and 1e-4 at 2.5 ns steps within 0.38 mV (trtol left at 7)
HELD_OPTIONS = [SHUNT, ".option reltol=3e-4 trtol=1"]
TRAN_STEP = 2.5e-9

# Starts as the conversion runs place them: a lead, and each slot followed by 20 ns
LEAD, SPACING, SETTLE = 0.5e-6, 20e-9, 200e-9

# A gate after level shifting must reach mid-swing within one step of its logic edge
GATE_WINDOW = STEP

# Held conversions: vin above VREFL and the forced decisions. Every decision agrees with the
# comparator's own, whose reset kickback at the end of INIT follows the first. Two output levels with
# each first decision separate the level and the decision in INIT's shift, and the runs at 0.04 and
# 0.96 take the outputs to both ends of the transfer levels' range (0.06 to 0.94 V), so that the
# shifts, linear in the output level, are fitted over the range where they are used. The runs go
# as two decks side by side, each with a low and a high first decision.
HELD_PARTS = (
    ((0.25, (0, 0, 0, 1, 0, 0)), (0.96, (1, 1, 1, 1, 1, 1)), (0.25, (0,))),
    ((0.75, (1, 1, 0, 1, 1, 1)), (0.04, (0, 0, 0, 0, 0, 0)), (0.75, (1,))),
)

# Output levels of the OTA error table and the sweeps that find them
OTA_LEVELS = np.round(np.arange(0.8, 2.2001, 0.1), 3)
COARSE_SPAN, COARSE_STEP, FINE_MARGIN, FINE_STEP = 0.05, 1e-4, 2e-4, 1e-6

# Comparator: strobes every 100 ns on a ramp up and down, then a finer ramp about the first estimate
STROBE_PERIOD, STROBE_WIDTH, RAMP_TIME, RAMP_SPAN = 100e-9, 5e-9, 3e-6, (15e-3, 1.5e-3)

# Pixel noise: the 1/f part reaches past 1 MHz at tt, so the white level is solved from two points
PIXEL_COLUMN, WHITE_POINT, FLICKER_POINT = 1.5, 1e6, 100.0


def transfer_length(samples):
    return SLOT[samples] - (PRECHARGE + INIT[samples] + FIRST + (LATER * CYCLE if samples == 6 else 0))


def schedule(samples, decisions):
    """Phase lines of one slot, one set for each step from the clock edge that takes the start.

    Entry s holds what the registers put out one step after state s, as the timing generator and the
    column logic decode it. decisions[k] picks rfh (1) or rfl (0) in integration k + 1.
    """
    if samples not in INIT:
        raise ValueError(f"the timing generator runs M = 6 or M = 1, not {samples}")
    if len(decisions) != samples or any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"{samples} decisions of 0 or 1 are needed, not {decisions!r}")
    init, transfer = INIT[samples], transfer_length(samples)
    steps = []

    def put(integration=None, ref_reset=False, **high):
        integrate = integration is not None
        decision = decisions[integration - 1] if integrate else 0
        line = dict.fromkeys(LINES, 0)
        line.update({name: int(bool(value)) for name, value in high.items()})
        line["rfl"] = int(ref_reset or (integrate and not decision))
        line["rfh"] = int(integrate and decision)
        steps.append(line)

    # Reset both capacitors after the fb gap
    for position in range(PRECHARGE):
        held = position != 0
        put(ref_reset=1 <= position <= 5, cmx=held, sx=held, az=held, prf=1 <= position <= 5)

    # Sample on both capacitors, the X side on VCM for the first 80 ns
    for position in range(init):
        put(smp=1, fin=1, sx=1, az=1, cmx=position < CMX_INIT, cmp_clk=position >= init - STROBE_INIT)

    # Open az, then integrate the first sample
    for position in range(FIRST):
        put(integration=1 if position >= 2 else None, smp=position == 0, fin=position == 0, sx=1, fb=position >= 2)

    # Strobe, reset Cs, sample, integrate
    for cycle in range(LATER if samples == 6 else 0):
        for position in range(CYCLE):
            integration = cycle + 1 if position == 0 else cycle + 2 if position >= 22 else None
            put(integration=integration, ref_reset=2 <= position <= 4, fb=1, cmp_clk=position <= 1,
                cmx=2 <= position <= 19, smp=6 <= position <= 20, sx=position >= 22)

    # Hold the residue for the next stage
    for position in range(transfer):
        put(integration=samples if position == 0 else None, fb=1, xfer=2 <= position <= transfer - 3)
    return steps


def step_index(samples, segment, position=0, cycle=0):
    """Index into schedule() of a position in a segment (precharge, init, first, later, transfer)."""
    offsets = {"precharge": 0, "init": PRECHARGE, "first": PRECHARGE + INIT[samples],
               "later": PRECHARGE + INIT[samples] + FIRST + CYCLE * cycle,
               "transfer": PRECHARGE + INIT[samples] + FIRST + (LATER * CYCLE if samples == 6 else 0)}
    return offsets[segment] + position


def idle(fb_before):
    """Lines while no conversion runs: the X side on VCM, and az one step after fb opens."""
    line = dict.fromkeys(LINES, 0)
    line.update(cmx=1, sx=1, az=int(not fb_before))
    return line


def clock_edge(start):
    """The clock edge that takes a start pulse rising at start (mid-swing 50 ps later, bridge 10 ps)."""
    seen = start + 0.06e-9
    return CLOCK_PHASE + STEP * math.ceil((seen - CLOCK_PHASE) / STEP)


def slot_starts(modes, lead=LEAD):
    """Start times of conversions placed one after another, as the conversion runs place them."""
    starts, time = [], lead
    for samples in modes:
        starts.append(time)
        time += (conversions.LOW_NOISE_SLOT if samples == 6 else conversions.FAST_SLOT) + SPACING
    return starts, time + SPACING


def phase_lines(starts, plan, stop):
    """PWL points (time, 0 or 1) of every phase line for conversions taken at the given starts.

    plan holds (samples, decisions) for each start. Also returns, for each conversion, the time at
    which each step appears on the logic lines.
    """
    changes = {name: [] for name in LINES}
    current = idle(0)
    times = []
    for index, (start, (samples, decisions)) in enumerate(zip(starts, plan)):
        edge = clock_edge(start)
        if times and edge < times[-1][-1] + 3 * STEP:
            raise ValueError(f"start {index + 1} at {start:.4e} s comes before the slot before it has ended")
        steps = schedule(samples, decisions)
        out = edge + OUTPUT_DELAY + STEP * np.arange(1, len(steps) + 1)
        times.append(out)
        tail = out[-1] + STEP * np.arange(1, 3)
        for when, line in zip(np.concatenate([out, tail]), steps + [idle(1), idle(0)]):
            for name in LINES:
                if line[name] != current[name]:
                    changes[name].append((float(when), line[name]))
            current = line
    if not times or times[-1][-1] + 3 * STEP > stop:
        raise ValueError("the run must hold every slot to its end")
    points = {}
    for name in LINES:
        level = idle(0)[name]
        points[name] = [(0.0, level)]
        for when, new in changes[name]:
            points[name] += [(when, level), (when + EDGE, new)]
            level = new
    return points, times


def gate_path(points, static=("pd", "pd_preamp")):
    """Phase lines from PWL sources through kit buffers, as the rig drives them from its logic."""
    text = []
    for name in [name for name in points if name not in static] + list(static):
        pairs = points[name] if name not in static else [(0.0, 0)]
        pwl = " ".join(f"{when:.9e} {'{vddd}' if level else 0}" for when, level in pairs)
        text.append(f"v_{name} {name}_l 0 pwl({pwl})")
        text.append(f"xb_{name} {name} {name}_l vddd 0 sg13g2_buf_2")
    return text


def instant(tag, gate, edge, rising, reads, before=0.0, level="$&half_vdd"):
    """Control lines that find where gate crosses level after edge, and read nodes there or before.

    A measure keeps 7 digits, so a time it finds past 10 us is good to 10 ps only, and a node read at
    that time moved by 0.35 mV at the end of INIT. Nodes at the crossing itself are therefore read by
    find ... when, which takes them at the exact crossing; reads before it take still nodes.
    """
    crossing = f"when v({gate})={level} {'rise' if rising else 'fall'}=1 td={edge:.9e}"
    lines = [f"meas tran t_{tag} {crossing}"]
    if before:
        lines.append(f"let r_{tag} = t_{tag} - {before:.4e}")
    for key, node in reads.items():
        where = f"at=$&r_{tag}" if before else crossing
        lines.append(f"meas tran {key}_{tag} find v({node}) {where}")
    lines.append("print " + " ".join([f"t_{tag}"] + [f"{key}_{tag}" for key in reads]))
    return lines


def read_values(log, names):
    """The values ngspice printed as 'name = number' for each of names; missing or garbled ones end the bench.

    A measure prints its result to 7 digits and print repeats it to 11, so a name may come twice: both
    must agree, and the longer one is taken.
    """
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        found.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        printed = found.get(name.lower(), [])
        if not 1 <= len(printed) <= 2:
            raise SystemExit(f"the log printed {name} {len(printed)} times, not once or twice")
        try:
            numbers = [float(text) for text in printed]
        except ValueError:
            raise SystemExit(f"the log printed {name} as {' and '.join(printed)}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise SystemExit(f"the log printed {name} as {' and '.join(printed)}")
        if len(numbers) == 2 and not math.isclose(numbers[0], numbers[1], rel_tol=1e-5, abs_tol=1e-15):
            raise SystemExit(f"the log printed {name} as {printed[0]} and as {printed[1]}")
        values[name] = max(zip(printed, numbers), key=lambda pair: len(pair[0]))[1]
    return values


def read_instants(log, instants):
    """{tag: {key: value}} for instants of (tag, logic edge, keys); each gate must switch within GATE_WINDOW."""
    table = {}
    for tag, edge, keys in instants:
        values = read_values(log, [f"t_{tag}"] + [f"{key}_{tag}" for key in keys])
        found = values[f"t_{tag}"]
        if not edge <= found <= edge + GATE_WINDOW:
            raise SystemExit(f"{tag}: the gate crossed mid-swing at {found:.4e} s, not within a step of {edge:.4e} s")
        table[tag] = {"time": found, **{key: values[f"{key}_{tag}"] for key in keys}}
    return table


def stage_deck(title, header, netlist, points, stimulus, saves, control, stop, next_stage=False, step=TRAN_STEP,
               options=HELD_OPTIONS):
    """A deck of the stage with its phase lines, the strobe among them, from PWL sources.

    The strobe runs as in a conversion: the comparator's kickback at the end of INIT reaches the
    column through fin, and moved the conversions' Vres1 by about 2 mV with the decision.
    """
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/gilfi.spice",
        *options,
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vrefl_src vrefl_s 0 {1.0 + 0}",
        "vrefh_src vrefh_s 0 {2.0 + 0}",
        "vvcm_src vcm_s 0 {1.5 + 0}",
        "rrefl vrefl_s vrefl 100",
        "rrefh vrefh_s vrefh 100",
        "rvcm vcm_s vcm 100",
        *stimulus,
        "xdut col vrefl vrefh vcm vres smp rfl rfh cmx sx az fin fb prf pd pd_preamp cmp_clk dcmp vdda 0 vddd 0 gilfi",
    ]
    if next_stage:
        lines += [
            "xls_ns xfer xfer_h xfer_hb vdda 0 vddd 0 lshift",
            "xns_n vres xfer_h vns 0 sg13_hv_nmos w=5u l=0.45u ng=2 m=1",
            "xns_p vns xfer_hb vres vdda sg13_hv_pmos w=14u l=0.45u ng=2 m=1",
            "xcns vns 0 cap_cmim w=18.26e-6 l=18.26e-6 m=1",
        ]
    else:
        points = {name: pairs for name, pairs in points.items() if name != "xfer"}
    lines += gate_path(points)
    lines += [
        ".csparam half_vdd={vdd / 2}",
        ".csparam half_vddd={vddd / 2}",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".control",
        "set numdgt=10",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def pixel_steps(gates, starts, before=None):
    """PWL of the pixel's gate: each level 200 ns before its start, over 20 ns, as the conversion runs
    move it. The first level holds from the start of the run, or is reached from before."""
    levels_before = [gates[0] if before is None else before] + list(gates[:-1])
    fd = [f"0 {levels_before[0]:.6f}"]
    for index, (start, gate, previous) in enumerate(zip(starts, gates, levels_before)):
        if index or before is not None:
            fd.append(f"{start - SETTLE:.9e} {previous:.6f} {start - SETTLE + 20e-9:.9e} {gate:.6f}")
    return " ".join(fd)


# Each sample is read where its X-side switch opens (mid-swing of its gate after level shifting), by
# extrapolating the plates from 2 ns and 1 ns before that instant. At the crossing itself the
# opening's charge injection has already kicked the plates, and the kick decays with the source's
# impedance, which differs between the pixel and a stiff source; the injection is left to the shifts
# of the held conversions. Over the last nanosecond the plates still settle with the column's time
# constant of 10 ns or more, which a straight line follows to better than 1 % of the deficit.
INIT_READS = {"x": "xdut.x", "csb": "xdut.xint.csb", "f": "xdut.f"}
LATER_READS = {"cst": "xdut.xint.cst", "csb": "xdut.xint.csb"}
EARLY, LATE = 2e-9, 1e-9


def sample_instants(samples, steps, conversion, extra=None):
    """Instants before each of one conversion's X-side openings, as (tag, gate, logic edge, reads, before)."""
    extra = extra or {}
    openings = [(f"c{conversion}_init", "xdut.az_h", steps[step_index(samples, "first")], {**INIT_READS, **extra})]
    for cycle in range(LATER if samples == 6 else 0):
        openings.append((f"c{conversion}_later{cycle + 1}", "xdut.cmx_h", steps[step_index(samples, "later", 20, cycle)],
                         {**LATER_READS, **extra}))
    return [(f"{tag}_{name}", gate, edge, reads, before)
            for tag, gate, edge, reads in openings for name, before in (("early", EARLY), ("late", LATE))]


def extrapolate(table, tag, keys):
    """{key: value} at the opening from the readings 2 ns and 1 ns before it."""
    early, late = table[f"{tag}_early"], table[f"{tag}_late"]
    return {key: late[key] + (late[key] - early[key]) * LATE / (EARLY - LATE) for key in keys}


def held_instants(times, modes):
    """Instants of each held conversion: the samples' ends, each residue before the next step uses it, Vres1."""
    control, instants = [], []

    def add(tag, gate, edge, rising, reads, **options):
        control.extend(instant(tag, gate, edge, rising, reads, **options))
        instants.append((tag, edge, tuple(reads)))

    for index, (steps, samples) in enumerate(zip(times, modes)):
        conversion = index + 1
        for tag, gate, edge, reads, before in sample_instants(samples, steps, conversion):
            add(tag, gate, edge, False, reads, before=before)
        # Read each residue 1 ns before the gate that ends its hold reaches mid-swing
        for cycle in range(samples - 1):
            add(f"c{conversion}_vout{cycle + 1}", "xdut.sx_h", steps[step_index(samples, "later", 22, cycle)], True,
                {"vres": "vres"}, before=1e-9)
        add(f"c{conversion}_vout{samples}", "xfer_h", steps[step_index(samples, "transfer", 2)], True,
            {"vres": "vres"}, before=1e-9)
        # Read Vres1 where the logic's xfer line falls, as the conversion runs do
        add(f"c{conversion}_vres1", "xfer", steps[step_index(samples, "transfer", transfer_length(samples) - 2)],
            False, {"vns": "vns"}, level="0.6")
    return control, instants


def held_records(runs, table):
    """One record of each held conversion, in volts above VREFL, from the instants read."""
    records = []
    for index, (level, decisions) in enumerate(runs):
        conversion = index + 1
        init = extrapolate(table, f"c{conversion}_init", ("x", "csb", "f"))
        later = [extrapolate(table, f"c{conversion}_later{cycle + 1}", ("cst", "csb"))
                 for cycle in range(len(decisions) - 1)]
        records.append({
            "vin": level,
            "decisions": list(decisions),
            "init_x": init["x"] - VREFL,
            "init_csb": init["csb"] - VREFL,
            "init_f": init["f"] - VREFL,
            "later_cst": [point["cst"] - VREFL for point in later],
            "later_csb": [point["csb"] - VREFL for point in later],
            "vout": [table[f"c{conversion}_vout{step + 1}"]["vres"] - VREFL for step in range(len(decisions))],
            "vres1": table[f"c{conversion}_vres1"]["vns"] - VREFL,
        })
    return records


def held_conversions(folder, header, netlist, runs, name="held"):
    """Conversions of the held integrator through the bench pixel with forced decisions, M given by
    the count of decisions. The run goes in folder/name.

    The pixel drives the column as in the conversion runs, so the charge that each opening kicks
    onto the column decays through the same source impedance; a stiff source left the model 0.6 mV
    higher at ss, hot.
    """
    runs = [(float(vin), tuple(int(decision) for decision in decisions)) for vin, decisions in runs]
    modes = [len(decisions) for _, decisions in runs]
    if any(samples not in (1, 6) for samples in modes):
        raise ValueError(f"held conversions take 6 or 1 decisions, not {modes}")
    starts, stop = slot_starts(modes)
    points, times = phase_lines(starts, [(samples, list(decisions)) for samples, (_, decisions) in zip(modes, runs)],
                                stop)
    control, instants = held_instants(times, modes)

    # The pixel moves to each level 200 ns before its start, as in the conversion runs
    folder = Path(folder) / name
    gates = conversions.floating_diffusion(folder, header, [VREFL + level for level, _ in runs], f"{name}_calibration")
    stimulus = [f".include {ROOT}/benches/pixel.spice", f"vfd fd 0 pwl({pixel_steps(list(gates), starts)})"]
    saves = ["xdut.x", "xdut.xint.cst", "xdut.xint.csb", "xdut.f", "xdut.az_h", "xdut.cmx_h", "xdut.sx_h", "vres",
             "vns", "xfer", "xfer_h"]
    deck = stage_deck(f"GILFI held conversions: {len(runs)}", header, netlist, points, stimulus, saves, control,
                      stop, next_stage=True, options=HELD_OPTIONS)
    table = read_instants(conversions.run_ngspice(deck, folder, name), instants)
    return held_records(runs, table)


# Switch gates of the held integrator in each state: smp rfl cmx sx az fin fb next-stage
HELD_STATES = {
    "init": "on off off on on on off off",
    "integrate": "off on off on off off on off",
}


def held_lines(state, xt="xt"):
    """Supplies, references and the held integrator's instance line, its OTA input on node xt."""
    gates = " ".join("on off" if switch == "on" else "off on" for switch in HELD_STATES[state].split())
    return [
        f".include {ROOT}/benches/held.spice",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vpd pd 0 0",
        "vpdb pd_b 0 {vdd}",
        "von on 0 {vdd}",
        "voff off 0 0",
        "vclk clk 0 0",
        "vcm vcm_s 0 {1.5 + 0}",
        "rvcm vcm_s vcm 100",
        "vrefl vrefl_s 0 {1.0 + 0}",
        "rrefl vrefl_s vrefl 100",
        "vin vin 0 {1.5 + 0}",
        f"xi {xt} x out f {gates} vin vcm vrefl clk pd pd_b vdda vddd held",
    ]


def ota_sweep(folder, header, netlist, low, high, step, name):
    """Output of the held integrator in integration against xt - vcm, the loop broken between x and xt."""
    deck = "\n".join([
        f"GILFI OTA error in integration: {name}",
        f".include {header}",
        f".include {netlist}",
        *held_lines("integrate"),
        f"vxt xt 0 {VCM}",
        # Only 10 GOhm holds the floating summing node, as in the loop bench
        "rdc x vcm 1e10",
        ".control",
        "set numdgt=10",
        f"dc vxt {VCM + low:.7f} {VCM + high:.7f} {step:.3e}",
        f"wrdata {name}.txt v(out) v(vcm)",
        ".endc",
        ".end",
    ])
    conversions.run_ngspice(deck, folder, name)
    table = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if table.shape[1] != 4 or len(table) < 3:
        raise SystemExit(f"{name}.txt holds no sweep of the OTA's output")
    return table[:, 0] - table[:, 3], table[:, 1]


def invert_sweep(error, vout, targets):
    """xt - vcm at each output level, by interpolation; the output must fall steadily through them all."""
    targets = np.asarray(targets, dtype=float)
    inside = (vout >= targets.min()) & (vout <= targets.max())
    if not inside.any() or vout.max() < targets.max() or vout.min() > targets.min():
        raise SystemExit(f"the OTA's output does not cover {targets.min():.2f} to {targets.max():.2f} V in the sweep")
    first, last = np.flatnonzero(vout <= targets.max())[0], np.flatnonzero(vout >= targets.min())[-1]
    part = slice(max(first - 1, 0), min(last + 2, len(vout)))
    if np.any(np.diff(vout[part]) >= 0):
        raise SystemExit("the OTA's output does not fall steadily with xt over the table's range")
    return np.interp(targets, vout[part][::-1], error[part][::-1])


def ota_table(error, vout):
    """xt - vcm at each of OTA_LEVELS, and dVout/dVxt at VCM from the points 50 mV either side."""
    table = invert_sweep(error, vout, OTA_LEVELS)
    around = invert_sweep(error, vout, [VCM - 0.05, VCM + 0.05])
    return table, 0.1 / (around[1] - around[0])


def ota_error(folder, header, netlist):
    """The OTA's input error (xt - vcm) holding each output level in integration, its gain at 1.5 V, its offset.
    Its runs go in folder/ota."""
    folder = Path(folder) / "ota"
    error, vout = ota_sweep(folder, header, netlist, -COARSE_SPAN, COARSE_SPAN, COARSE_STEP, "ota_coarse")
    bracket = invert_sweep(error, vout, [OTA_LEVELS.max(), OTA_LEVELS.min()])
    error, vout = ota_sweep(folder, header, netlist, bracket[0] - FINE_MARGIN, bracket[1] + FINE_MARGIN, FINE_STEP,
                            "ota_fine")
    table, gain = ota_table(error, vout)

    deck = "\n".join([
        "GILFI OTA offset in unity gain",
        f".include {header}",
        f".include {netlist}",
        *held_lines("init", xt="x"),
        ".control",
        "set numdgt=10",
        "op",
        "let offset = v(x) - v(vcm)",
        "print offset",
        ".endc",
        ".end",
    ])
    offset = read_values(conversions.run_ngspice(deck, folder, "ota_offset"), ["offset"])["offset"]
    return {"vout": [float(level) for level in OTA_LEVELS], "error": [float(value) for value in table],
            "gain": float(gain), "offset": offset}


def capacitances(folder, header, netlist):
    """Cs, Cint and the rest of the summing node's capacitance (Cx) in farads, the node as in an integration.

    The summing node (x, xt and cst through sx) is driven through 1 uF, csb and f are held by sources,
    and the OTA runs as a follower through 1 MH with its output held at AC ground. Every current is
    read against the summing node's own voltage. The run goes in folder/capacitances.
    """
    folder = Path(folder) / "capacitances"
    deck = "\n".join([
        "GILFI summing node capacitances",
        f".include {header}",
        f".include {netlist}",
        "vdda vdda 0 {vdd}",
        "vvcm vcm 0 {1.5 + 0}",
        "vrefl vrefl 0 {1.0 + 0}",
        "vrefh vrefh 0 {2.0 + 0}",
        "vin vin 0 {1.5 + 0}",
        "xbias 0 vdda iota icmp vdda 0 bias",
        "rcmp icmp 0 100k",
        "vcsb xint.csb 0 dc 1.0",
        "vf f 0 dc 1.5",
        "vdrive drive 0 dc 0 ac 1",
        "cdrive drive node 1u",
        "vnode node x 0",
        "lfollow out x 1e6",
        "cout out 0 1u",
        # switches: smp rfl rfh cmx sx az fin fb prf, only sx closed
        "xint vin vrefl vrefh vcm out f x x",
        "+ 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda",
        "+ iota 0 vdda vdda 0 integrator",
        ".control",
        "set numdgt=10",
        "ac lin 1 1meg 1meg",
        "let omega = 2 * pi * 1e6",
        "let cs = imag(i(vcsb) / v(x)) / omega",
        "let cint = imag(i(vf) / v(x)) / omega",
        "let total = imag(i(vnode) / v(x)) / omega",
        "let cx = total - cs - cint",
        "print cs cint total cx",
        ".endc",
        ".end",
    ])
    values = read_values(conversions.run_ngspice(deck, folder, "capacitances"), ["cs", "cint", "total", "cx"])
    if min(values.values()) <= 0:
        raise SystemExit(f"the summing node's capacitances came out {values}, not all positive")
    return {name: values[name] for name in ("cs", "cint", "cx")}


def comparator_ramp(folder, header, netlist, center, span, name):
    """Input level at each strobe and the decision it gave, on a ramp from center - span to center + span and back."""
    strobes = int(round(2 * RAMP_TIME / STROBE_PERIOD))
    first = STROBE_PERIOD / 2
    stop = 2 * RAMP_TIME + STROBE_PERIOD
    ramp = (f"0 {center - span:.7f} {first:.4e} {center - span:.7f} {first + RAMP_TIME:.6e} {center + span:.7f} "
            f"{first + 2 * RAMP_TIME:.6e} {center - span:.7f}")
    control = []
    for strobe in range(1, strobes + 1):
        control += [f"meas tran t_s{strobe} when v(clk)=$&half_vddd rise={strobe}",
                    f"meas tran f_s{strobe} when v(clk)=$&half_vddd fall={strobe}",
                    f"meas tran inp_s{strobe} find v(inp) at=$&t_s{strobe}",
                    f"meas tran out_s{strobe} find v(out) at=$&f_s{strobe}",
                    f"print inp_s{strobe} out_s{strobe}"]
    deck = "\n".join([
        f"GILFI comparator offset: {name}",
        f".include {header}",
        f".include {netlist}",
        *COMPARATOR_OPTIONS,
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vpd pd 0 0",
        "vpdb pd_b 0 {vdd}",
        # bias generator with the OTA's diode on its other output, as in the comparator bench
        "xbias pd pd_b iota icmp vdda 0 bias",
        "xmload iota iota 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1",
        "vvcm vcm_s 0 {1.5 + 0}",
        "rvcm vcm_s vcm 100",
        f"vinp inp 0 pwl({ramp})",
        f"vclk clk_l 0 pulse(0 {{vddd}} {first - STROBE_WIDTH:.4e} 0.1n 0.1n {STROBE_WIDTH:.4e} {STROBE_PERIOD:.4e})",
        "xb_clk clk clk_l vddd 0 sg13g2_buf_2",
        "xcmp inp vcm vcm icmp clk out pd pd_b 0 vdda vdda 0 vddd 0 comparator",
        ".csparam half_vddd={vddd / 2}",
        ".save v(inp) v(out) v(clk) v(vddd)",
        ".control",
        "set numdgt=10",
        f"tran 1n {stop:.4e} 0 1n",
        *control,
        "let supply = vecmax(v(vddd))",
        "print supply",
        ".endc",
        ".end",
    ])
    log = conversions.run_ngspice(deck, folder, name)
    names = [f"{kind}_s{strobe}" for strobe in range(1, strobes + 1) for kind in ("inp", "out")]
    values = read_values(log, names + ["supply"])
    level = np.array([values[f"inp_s{strobe}"] for strobe in range(1, strobes + 1)])
    decision = np.array([values[f"out_s{strobe}"] for strobe in range(1, strobes + 1)])
    return level, decision, values["supply"]


def flip_levels(level, decision, high):
    """Input levels (midway between strobes) where the decision flips on the way up and on the way down.

    decision holds the comparator's output at each strobe, and above high / 2 counts as a one.
    Exactly one flip each way is allowed.
    """
    level, decision = np.asarray(level, dtype=float), np.asarray(decision, dtype=float)
    if len(level) != len(decision) or len(level) < 4:
        raise ValueError("a ramp needs matching levels and decisions at four or more strobes")
    bits = decision > high / 2
    if np.any(np.abs(decision - high / 2) < 0.25 * high):
        raise ValueError("a decision stood between the logic levels")
    flips = np.flatnonzero(bits[1:] != bits[:-1])
    if len(flips) != 2 or bits[flips[0]] == bits[flips[1]]:
        raise ValueError(f"the decision flipped {len(flips)} times on the ramp, not once up and once down")
    up, down = flips
    if not (level[up + 1] > level[up] and level[down + 1] < level[down]):
        raise ValueError("the flips do not fall on the rising and the falling part of the ramp")
    return (level[up] + level[up + 1]) / 2, (level[down] + level[down + 1]) / 2


def comparator_offset(folder, header, netlist):
    """The input level about VCM at which the comparator's decision flips, mean of up and down, in volts.
    Its runs go in folder/comparator."""
    folder = Path(folder) / "comparator"
    center = VCM
    for index, span in enumerate(RAMP_SPAN):
        level, decision, supply = comparator_ramp(folder, header, netlist, center, span, f"comparator_ramp{index + 1}")
        try:
            up, down = flip_levels(level, decision, supply)
        except ValueError as problem:
            raise SystemExit(f"comparator ramp {index + 1}: {problem}") from None
        center = (up + down) / 2
        print(f"blocks: comparator ramp {index + 1} flips at {(up - VCM) * 1e3:+.3f} mV up and "
              f"{(down - VCM) * 1e3:+.3f} mV down", flush=True)
    return center - VCM


def pixel_noise(folder, header, netlist):
    """The bench pixel's noise at the column (white V^2/Hz, flicker V^2 at 1 Hz) and the column's bandwidth in Hz.

    The bandwidth is the -3 dB point of the column loaded, as in INIT, by Cs and Cint of the extracted
    integrator through its smp and fin switches, with the X side held on the VCM line. Its runs go in
    folder/pixel.
    """
    folder = Path(folder) / "pixel"
    gate = conversions.floating_diffusion(folder, header, [PIXEL_COLUMN], "pixel_calibration")[0]
    # .noise runs on the default solver: KLU breaks it
    deck = "\n".join([
        "GILFI bench pixel noise",
        f".include {header}",
        "vdda vdda 0 {vdd}",
        f"vfd fd 0 dc {gate:.6f} ac 1",
        f".include {ROOT}/benches/pixel.spice",
        ".control",
        "set numdgt=10",
        "noise v(col) vfd dec 20 10 1g 1",
        "setplot noise1",
        "wrdata pixel_spectrum.txt onoise_spectrum",
        ".endc",
        ".end",
    ])
    conversions.run_ngspice(deck, folder, "pixel_noise")
    table = np.loadtxt(folder / "pixel_spectrum.txt", ndmin=2)
    white, flicker = spectrum_parts(table[:, 0], table[:, 1] ** 2)

    deck = "\n".join([
        "GILFI column bandwidth with the sampling capacitors",
        f".include {header}",
        f".include {netlist}",
        SHUNT,
        "vdda vdda 0 {vdd}",
        f"vfd fd 0 dc {gate:.6f} ac 1",
        f".include {ROOT}/benches/pixel.spice",
        "vvcm vcm_s 0 {1.5 + 0}",
        "rvcm vcm_s vcm 100",
        "vrefl vrefl 0 {1.0 + 0}",
        "vrefh vrefh 0 {2.0 + 0}",
        # switches: smp rfl rfh cmx sx az fin fb prf, with smp, cmx, sx and fin closed and the OTA off
        "xint col vrefl vrefh vcm vres f x x",
        "+ vdda 0 0 vdda 0 vdda vdda 0 vdda 0 0 vdda vdda 0 0 vdda 0 vdda",
        "+ 0 vdda 0 vdda 0 integrator",
        "rres vres vcm 1e9",
        ".control",
        "set numdgt=10",
        "ac dec 50 1k 1g",
        "let gain = vdb(col)",
        "let target = gain[0] - 3",
        "meas ac bandwidth when gain=$&target fall=1",
        "print bandwidth",
        ".endc",
        ".end",
    ])
    bandwidth = read_values(conversions.run_ngspice(deck, folder, "pixel_bandwidth"), ["bandwidth"])["bandwidth"]
    return {"thermal": white, "flicker": flicker, "bandwidth": bandwidth}


def spectrum_parts(frequency, density):
    """White density (V^2/Hz) and 1/f part (V^2 at 1 Hz) of a noise spectrum, from its values at two points.

    Solves S = W + K/f at FLICKER_POINT and WHITE_POINT, where the column's pole is still far.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or len(frequency) != len(density) or len(frequency) < 2
            or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0)):
        raise ValueError("a noise spectrum needs positive densities at rising frequencies")
    if frequency[0] > FLICKER_POINT or frequency[-1] < WHITE_POINT:
        raise ValueError(f"the spectrum must span {FLICKER_POINT:g} Hz to {WHITE_POINT:g} Hz")
    low, high = (float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))
                 for point in (FLICKER_POINT, WHITE_POINT))
    flicker = (low - high) / (1 / FLICKER_POINT - 1 / WHITE_POINT)
    white = high - flicker / WHITE_POINT
    if flicker <= 0 or white <= 0:
        raise ValueError("the spectrum does not part into a white level and a 1/f part")
    return white, flicker
