"""Error model of one conversion.

The residue recursion of `residue.fold`, written as charge conservation on the summing node (x, with
cst while sx is closed) so that each non-ideality enters where it acts. Voltages are taken above
VREFL, so VCM is 0.5 and the references are 0 and 1.

INIT leaves Cs (X0 - vcsb) + Cint (X0 - vf) + Cx X0 on the node. Integration k leaves
Cs (Xk - Dk) + Cint (Xk - Vk) + Cx Xk, and each later sample adds Cs (vcst - vcsb), where the OTA holds
Xk = VCM + e(Vk), its input error at the output level Vk (offset and finite gain together). The
sampled plates are those at the instant the X-side switch opens, so they carry the sampling deficit.
The charge injected at each X-side opening, and what each integration adds, are taken as a shift of
the output, linear in its level.
"""

from dataclasses import dataclass, field

import numpy as np

from . import residue

VCM = 0.5


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _vector(name, values, size=None):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers, not {values!r}") from None
    if vector.ndim != 1 or len(vector) == 0 or not np.all(np.isfinite(vector)):
        raise ValueError(f"{name} must be a list of finite numbers, not {values!r}")
    if size is not None and len(vector) != size:
        raise ValueError(f"{name} has {len(vector)} values where {size} are needed")
    return vector


@dataclass(frozen=True)
class Shift:
    """Output shift a + b (V - VCM) + c D at one kind of X-side opening, D the step's decision."""

    a: float = 0.0
    b: float = 0.0
    c: float = 0.0

    def __call__(self, level, decision=0):
        return self.a + self.b * (level - VCM) + self.c * decision

    @classmethod
    def fit(cls, levels, shifts, decisions=None):
        """Least-squares shift; the decision term only where decisions are given and both occur."""
        levels = _vector("levels", levels)
        shifts = _vector("shifts", shifts, len(levels))
        columns = [np.ones(len(levels))]
        if np.ptp(levels) >= 0.05:
            columns.append(levels - VCM)
        if decisions is not None:
            decisions = _vector("decisions", decisions, len(levels))
            if np.ptp(decisions) > 0:
                columns.append(decisions)
        if len(levels) < len(columns):
            raise ValueError(f"{len(levels)} steps cannot fix {len(columns)} shift terms")
        solution = np.linalg.lstsq(np.column_stack(columns), shifts, rcond=None)[0]
        terms = dict(zip(("a", "b", "c") if np.ptp(levels) >= 0.05 else ("a", "c"), solution))
        return cls(float(terms.get("a", 0.0)), float(terms.get("b", 0.0)), float(terms.get("c", 0.0)))


@dataclass(frozen=True)
class Parameters:
    """Everything the recursion takes at one corner; the defaults are the ideal stage."""

    cs: float = 1.0
    cint: float = 2.0
    cx: float = 0.0
    # OTA input error x - vcm against the output level, both above VREFL
    ota_level: tuple = (0.0, 1.0)
    ota_error: tuple = (0.0, 0.0)
    init_shift: Shift = field(default_factory=Shift)
    later_shift: Shift = field(default_factory=Shift)
    transfer_shift: Shift = field(default_factory=Shift)
    comparator_offset: float = 0.0
    # M = 1 takes one shift for INIT, its integration and the transfer, where held runs at M = 1 give it
    fast_shift: Shift = None

    def __post_init__(self):
        for name in ("cs", "cint"):
            if _finite(name, getattr(self, name)) <= 0:
                raise ValueError(f"{name} must be positive")
        if _finite("cx", self.cx) < 0:
            raise ValueError("cx must be at least 0")
        _finite("comparator_offset", self.comparator_offset)
        level = _vector("ota_level", self.ota_level)
        _vector("ota_error", self.ota_error, len(level))
        if len(level) < 2 or np.any(np.diff(level) <= 0):
            raise ValueError("ota_level must rise through two or more points")
        for name in ("init_shift", "later_shift", "transfer_shift") + (("fast_shift",) if self.fast_shift else ()):
            shift = getattr(self, name)
            if not isinstance(shift, Shift):
                raise ValueError(f"{name} must be a Shift, not {shift!r}")
            for term in ("a", "b", "c"):
                _finite(f"{name}.{term}", getattr(shift, term))

    def error(self, level):
        """OTA input error at an output level, held flat beyond the table."""
        return float(np.interp(level, self.ota_level, self.ota_error))


@dataclass(frozen=True)
class Sampling:
    """The plates of one conversion's samples where each X-side switch opens, above VREFL.

    INIT leaves x, csb and f; each later sample leaves cst and csb. Without values the samples are
    ideal: the column on the input plates and VCM plus the OTA's error on the summing node.
    """

    init_x: float = None
    init_csb: float = None
    init_f: float = None
    later_cst: tuple = ()
    later_csb: tuple = ()

    def __post_init__(self):
        for name in ("init_x", "init_csb", "init_f"):
            if getattr(self, name) is not None:
                _finite(name, getattr(self, name))
        if len(self.later_cst) or len(self.later_csb):
            cst = _vector("later_cst", self.later_cst)
            _vector("later_csb", self.later_csb, len(cst))

    def plates(self, vin, samples, parameters):
        """(x, csb, f) of INIT and [(cst, csb)] of the later samples, ideal where not given."""
        x = VCM + parameters.error(VCM + parameters.error(VCM))
        init = (x if self.init_x is None else self.init_x,
                vin if self.init_csb is None else self.init_csb,
                vin if self.init_f is None else self.init_f)
        if not len(self.later_cst):
            return init, [(VCM, vin)] * (samples - 1)
        if len(self.later_cst) < samples - 1:
            raise ValueError(f"{samples - 1} later samples need their plates, {len(self.later_cst)} given")
        return init, list(zip(self.later_cst, self.later_csb))


def _integrate(parameters, held, csb):
    """Output level after an integration that leaves charge held on the node, with csb on Cs."""
    total = parameters.cs + parameters.cint + parameters.cx
    level = VCM
    for _ in range(20):
        x = VCM + parameters.error(level)
        updated = (total * x - parameters.cs * csb - held) / parameters.cint
        if abs(updated - level) < 1e-12:
            break
        level = updated
    return updated


def convert(vin, samples, parameters=Parameters(), sampling=Sampling()):
    """Vres1 and DOUT of one conversion of a settled column vin, with the output after each integration."""
    vin = _finite("vin", vin)
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ValueError(f"samples must be a whole number of at least 1, not {samples!r}")
    p = parameters
    threshold = residue.THRESHOLD + p.comparator_offset
    (x, csb, f), later = sampling.plates(vin, samples, p)

    # INIT, then the first integration
    held = p.cs * (x - csb) + p.cint * (x - f) + p.cx * x
    decision = int(f > threshold)
    level = _integrate(p, held, decision)
    if samples == 1 and p.fast_shift is not None:
        level += p.fast_shift(level, decision)
        return level, decision, [level]
    level += p.init_shift(level, decision)
    trace, code = [level], decision

    # later cycles: decide on the output, sample Cs against VCM, integrate
    for k in range(samples - 1):
        decision = int(level > threshold)
        x = VCM + p.error(level)
        cst, csb = later[k]
        held = p.cint * (x - level) + p.cx * x + p.cs * (cst - csb)
        level = _integrate(p, held, decision)
        level += p.later_shift(level)
        trace.append(level)
        code += decision

    return level + p.transfer_shift(level), code, trace


def shifts_from_held(runs, parameters):
    """Init, later and transfer shifts that make the recursion meet the held-integrator conversions.

    Each run gives the sampled plates (init_x, init_csb, init_f, later_cst, later_csb), the forced
    decisions, the output read after every integration (vout) and at the end of the transfer (vres1).
    The recursion without shifts, restarted from each measured output, leaves the shift of that step.
    """
    p = Parameters(parameters.cs, parameters.cint, parameters.cx, parameters.ota_level, parameters.ota_error)
    found = {"init": ([], [], []), "later": ([], [], []), "transfer": ([], [], []), "fast": ([], [], [])}
    if not runs:
        raise ValueError("no held conversions to take the shifts from")
    for run in runs:
        try:
            decisions = [int(d) for d in run["decisions"]]
            vout = _vector("vout", run["vout"], len(decisions))
            if len(decisions) > 1:
                later_csb = _vector("later_csb", run["later_csb"], len(decisions) - 1)
                later_cst = _vector("later_cst", run["later_cst"], len(decisions) - 1)
            init_x, init_csb = _finite("init_x", run["init_x"]), _finite("init_csb", run["init_csb"])
            init_f = _finite("init_f", run["init_f"])
            vres1 = _finite("vres1", run["vres1"])
        except KeyError as missing:
            raise ValueError(f"a held conversion has no {missing}") from None
        if any(d not in (0, 1) for d in decisions):
            raise ValueError(f"decisions must be 0 or 1, not {decisions}")

        held = p.cs * (init_x - init_csb) + p.cint * (init_x - init_f) + p.cx * init_x
        predicted = _integrate(p, held, decisions[0])
        if len(decisions) == 1:
            found["fast"][0].append(predicted)
            found["fast"][1].append(vres1 - predicted)
            found["fast"][2].append(decisions[0])
            continue
        found["init"][0].append(predicted)
        found["init"][1].append(vout[0] - predicted)
        found["init"][2].append(decisions[0])

        for k in range(1, len(decisions)):
            x = VCM + p.error(vout[k - 1])
            held = p.cint * (x - vout[k - 1]) + p.cx * x + p.cs * (later_cst[k - 1] - later_csb[k - 1])
            predicted = _integrate(p, held, decisions[k])
            found["later"][0].append(predicted)
            found["later"][1].append(vout[k] - predicted)
            found["later"][2].append(decisions[k])

        found["transfer"][0].append(vout[-1])
        found["transfer"][1].append(vres1 - vout[-1])
        found["transfer"][2].append(0)
    # Only INIT's shift takes the decision: the strobe's reset kicks the column through fin just
    # before az opens, and that kick follows the decision. Later strobes act on F while the loop holds X.
    shifts = {"init": Shift.fit(*found["init"]), "later": Shift.fit(*found["later"][:2]),
              "transfer": Shift.fit(*found["transfer"][:2])}
    # M = 1 runs give their whole shift against the first decision alone: two runs fix no slope
    if found["fast"][0]:
        shifts["fast"] = Shift.fit([VCM] * len(found["fast"][0]), *found["fast"][1:])
    return shifts


def deficits_at(vin, levels, table):
    """A deficit at vin from its values at the measured levels: linear between them, and along the
    end segments beyond them."""
    levels = _vector("levels", levels)
    table = _vector("deficits", table, len(levels))
    order = np.argsort(levels)
    levels, table = levels[order], table[order]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("deficits need two or more distinct levels")
    vin = np.asarray(vin, dtype=float)
    inside = np.interp(vin, levels, table)
    below = table[0] + (vin - levels[0]) * (table[1] - table[0]) / (levels[1] - levels[0])
    above = table[-1] + (vin - levels[-1]) * (table[-1] - table[-2]) / (levels[-1] - levels[-2])
    return np.where(vin < levels[0], below, np.where(vin > levels[-1], above, inside))


def from_blocks(capacitance, ota, held_runs, comparator_offset, vrefl=1.0):
    """Parameters from the block runs: capacitors in F, the OTA's error table against its absolute
    output level, the held-integrator conversions (above VREFL) and the comparator's offset."""
    try:
        level = _vector("ota vout", ota["vout"]) - vrefl
        error = _vector("ota error", ota["error"], len(level))
        base = Parameters(capacitance["cs"], capacitance["cint"], capacitance["cx"], tuple(level), tuple(error),
                          comparator_offset=comparator_offset)
    except KeyError as missing:
        raise ValueError(f"the block runs gave no {missing}") from None
    shifts = shifts_from_held(held_runs, base)
    return Parameters(base.cs, base.cint, base.cx, base.ota_level, base.ota_error, shifts["init"], shifts["later"],
                      shifts["transfer"], base.comparator_offset, shifts.get("fast"))

