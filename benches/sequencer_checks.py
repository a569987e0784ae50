"""Expected phase schedule and trace checks of the GILFI logic bench."""

import json
import re

# Slot lengths in 2.5 ns steps, by the number of samples
SLOT = {6: 372, 1: 186}

WAKE_STEPS = 200

# The preamplifier stays powered down for 0.4 us after pd falls
PREAMP_STEPS = 160

# Switches that meet on one node
NODES = {
    "csb": ("smp", "rfl", "rfh"),
    "f": ("fin", "fb", "prf"),
    "cst/x": ("cmx", "sx", "az"),
    "vres": ("az", "fb"),
}

# Nodes on which no two switches may be on together; cmx, sx and az are in series
EXCLUSIVE = ("csb", "f", "vres")

PHASE_LINES = ("smp", "cmx", "sx", "az", "fin", "fb", "prf", "rfl", "rfh", "cmp_clk", "xfer")


def _every_cycle(rise, fall, cycles=5, first=68, length=40):
    """Shift one window of a later cycle to each of the later cycles."""
    return [(first + length * cycle + rise, first + length * cycle + fall) for cycle in range(cycles)]


# Phase lines high within a slot, as [rise, fall) in steps. Step 0 is the clock edge at which the
# conversion begins (the edge that takes its start pulse, or for a held start the end of the slot
# or of the wake count), and step n is the output after n more edges. Written from the table
# "Phases" of "GILFI architecture": 15 ns of fb gap and reset, 2.5 ns gap, INIT (100 ns or 135 ns,
# cmx for its first 80 ns, strobe in its last 10 ns), az opening and a gap (5 ns), integration (45 ns),
# then five later cycles of 100 ns at M = 6 (sx opening with the strobe, gap, reset 7.5 ns, gap,
# sample 35 ns, bottom-plate step, gap, integration 45 ns), then the transfer to the slot end.
# The table leaves three things to the design: the later strobe lasts two steps, the reference of
# each integration opens one step after sx, and xfer spans the transfer less two steps at each end.
SCHEDULE = {
    6: {
        "prf": [(2, 7)],
        "cmx": [(2, 40)] + _every_cycle(2, 20),
        "sx": [(2, 68)] + _every_cycle(22, 40),
        "az": [(2, 48)],
        "smp": [(8, 49)] + _every_cycle(6, 21),
        "fin": [(8, 49)],
        "fb": [(50, 373)],
        "cmp_clk": [(44, 48)] + _every_cycle(0, 2),
        "xfer": [(270, 371)],
    },
    1: {
        "prf": [(2, 7)],
        "cmx": [(2, 40)],
        "sx": [(2, 82)],
        "az": [(2, 62)],
        "smp": [(8, 63)],
        "fin": [(8, 63)],
        "fb": [(64, 187)],
        "cmp_clk": [(58, 62)],
        "xfer": [(84, 185)],
    },
}

# Reference resets of Cs on rfl, and the integrations on rfl or rfh by their decision
REFERENCE_RESETS = {6: [(2, 7)] + _every_cycle(2, 5), 1: [(2, 7)]}
INTEGRATIONS = {6: [(50, 69)] + _every_cycle(22, 41), 1: [(64, 83)]}

FIN_RISE = 8


def expected_windows(samples, decisions):
    """Windows of every phase line in one slot, with rfl and rfh from the M decisions."""
    if samples not in SCHEDULE:
        raise ValueError(f"no schedule for M = {samples}")
    if len(decisions) != samples:
        raise ValueError(f"{len(decisions)} decisions for M = {samples}")
    windows = {line: list(spans) for line, spans in SCHEDULE[samples].items()}
    windows["rfl"] = list(REFERENCE_RESETS[samples])
    windows["rfh"] = []
    for span, decision in zip(INTEGRATIONS[samples], decisions):
        windows["rfh" if decision else "rfl"].append(span)
    return windows


def levels(windows, first, last):
    """0 or 1 at each step from first to last, inclusive."""
    return [int(any(rise <= step < fall for rise, fall in windows)) for step in range(first, last + 1)]


def edges(values, first):
    """The level at the first step and every change after it, as (step, level) pairs."""
    if not values:
        return set()
    found = {(first, values[0])}
    for offset in range(1, len(values)):
        if values[offset] != values[offset - 1]:
            found.add((first + offset, values[offset]))
    return found


def edge_faults(expected, actual, first):
    """Edges missing from actual or out of place in it; an unknown level counts as a wrong one."""
    if len(expected) != len(actual):
        raise ValueError(f"{len(expected)} expected steps against {len(actual)} traced")
    return sorted(edges(expected, first) ^ edges(actual, first))


def preamp_levels(pd, steps=PREAMP_STEPS):
    """Expected pd_preamp at each step of a pd trace: high with pd, falling the given steps after pd falls.

    A trace that begins with pd low is taken as long awake.
    """
    if any(value not in (0, 1) for value in pd):
        raise ValueError("pd trace holds a level that is neither 0 nor 1")
    if steps < 1:
        raise ValueError(f"a hold of {steps} steps")
    expected = []
    fell = None
    for step, value in enumerate(pd):
        if value == 1:
            fell = None
        elif step > 0 and pd[step - 1] == 1:
            fell = step
        expected.append(int(value == 1 or (fell is not None and step - fell < steps)))
    return expected


def rises(values):
    """Steps at which a 0/1 sequence goes from 0 to 1."""
    return [step for step in range(1, len(values)) if values[step - 1] == 0 and values[step] == 1]


def falls(values):
    """Steps at which a 0/1 sequence goes from 1 to 0."""
    return [step for step in range(1, len(values)) if values[step - 1] == 1 and values[step] == 0]


def gap_faults(trace, nodes=NODES):
    """(step, node, closing, opening) wherever a switch closes in the step another on its node opens."""
    found = []
    for node, switches in nodes.items():
        for closing in switches:
            closed = set(rises(trace[closing]))
            for opening in switches:
                if opening != closing:
                    found += [(step, node, closing, opening) for step in falls(trace[opening]) if step in closed]
    return sorted(found)


def overlap_faults(trace, nodes=EXCLUSIVE):
    """(step, node, switches) wherever two switches on an exclusive node are on together."""
    found = []
    for node in nodes:
        switches = NODES[node]
        for step in range(len(trace[switches[0]])):
            on = tuple(name for name in switches if trace[name][step] == 1)
            if len(on) > 1:
                found.append((step, node, on))
    return found


def transfer_faults(xfer, fb):
    """Steps where xfer is high without fb, or where it falls without fb still on in that step."""
    if len(xfer) != len(fb):
        raise ValueError("xfer and fb traces differ in length")
    found = [("xfer without fb", step) for step in range(len(xfer)) if xfer[step] == 1 and fb[step] != 1]
    found += [("no lead on fb", step) for step in falls(xfer) if fb[step] != 1]
    return found


def unknown_bits(values):
    """Bits of the given port values (name to bit string) that are neither 0 nor 1."""
    names = []
    for name, bits in values.items():
        if not bits:
            raise ValueError(f"no value for {name}")
        width = len(bits)
        names += [name if width == 1 else f"{name}[{width - 1 - index}]"
                  for index, bit in enumerate(bits) if bit not in "01"]
    return names


def output_ports(text, module):
    """(name, width) of each output port in a module's ANSI header."""
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError(f"no module {module}")
    body = re.sub(r"//[^\n]*", "", header.group(1))
    ports = []
    for declaration in body.split(","):
        declaration = declaration.strip()
        found = re.fullmatch(r"output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", declaration)
        if found:
            high, low, name = found.groups()
            ports.append((name, abs(int(high) - int(low)) + 1 if high else 1))
        elif declaration.startswith("output"):
            raise ValueError(f"cannot read the port '{declaration}' of {module}")
    if not ports:
        raise ValueError(f"no outputs in module {module}")
    return ports


def read_counts(path, names):
    """Whole-number counts from a bench's result file; every name must be there."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"{path} holds no table of counts")
    counts = {}
    for name in names:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{path} has no count {name} (read {value!r})")
        counts[name] = value
    return counts
