"""Figures taken from simulated conversions."""

import numpy as np


def _as_vector(name, values, size=None):
    vector = np.asarray(values, dtype=float)
    if vector.ndim != 1 or not np.all(np.isfinite(vector)):
        raise ValueError(f"{name} must be a list of finite numbers, not {values!r}")
    if size is not None and len(vector) != size:
        raise ValueError(f"{name} has {len(vector)} values where {size} are needed")
    return vector


def reconstruction(vres, dout, vrefl):
    """Vres1 - VREFL + DOUT/2, in volts of Vres1."""
    dout = _as_vector("dout", dout)
    if np.any(dout != np.round(dout)) or np.any(dout < 0):
        raise ValueError(f"dout must hold whole codes, not {list(dout)}")
    return _as_vector("vres", vres, len(dout)) - vrefl + dout / 2


def fit_error(vin, recon):
    """Largest deviation of recon from its best-fit straight line in vin, and the fit's gain and offset."""
    vin = _as_vector("vin", vin)
    recon = _as_vector("recon", recon, len(vin))
    if len(vin) < 3 or np.ptp(vin) <= 0:
        raise ValueError("a fit needs at least three distinct input levels")
    gain, offset = np.polyfit(vin, recon, 1)
    return float(np.max(np.abs(recon - (gain * vin + offset)))), float(gain), float(offset)


def worst(values):
    """Largest magnitude among the figures of several runs."""
    vector = _as_vector("values", values)
    if len(vector) == 0:
        raise ValueError("no values to take the worst of")
    return float(np.max(np.abs(vector)))


def crossings(time, wave, level, rising):
    """Times at which a sampled waveform crosses level upward (rising) or downward, interpolated."""
    time = _as_vector("time", time)
    wave = _as_vector("wave", wave, len(time))
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("a waveform needs two or more samples in rising time")
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def switch_gaps(time, gates, groups, level, window):
    """Least time from one switch opening to another closing on the same node, over every event.

    gates maps each switch to its gate waveform (high closes the switch); groups lists the sets of
    switches that share a node. A switch that closes within window before or after another on its
    node opens counts, so an overlap gives a negative gap. Returns (gap, opening switch, closing switch).
    """
    if not groups:
        raise ValueError("no switch groups to measure")
    falls = {name: crossings(time, wave, level, False) for name, wave in gates.items()}
    rises = {name: crossings(time, wave, level, True) for name, wave in gates.items()}
    least = None
    for group in groups:
        missing = [name for name in group if name not in gates]
        if missing:
            raise ValueError(f"no gate waveform for {missing}")
        for opening in group:
            for closing in group:
                if opening == closing:
                    continue
                for fall in falls[opening]:
                    near = rises[closing][np.abs(rises[closing] - fall) <= window]
                    for rise in near:
                        if least is None or rise - fall < least[0]:
                            least = (float(rise - fall), opening, closing)
    if least is None:
        raise ValueError("no switch opened next to another closing on its node")
    return least


def gate_skew(time, nmos, pmos, level, window):
    """Largest time between a switch's NMOS and PMOS gates crossing level in opposite directions.

    nmos and pmos map each switch to its two gate waveforms. Every NMOS edge is paired with the
    PMOS edge of the other direction nearest to it within window; an NMOS edge without one fails,
    because a switch whose PMOS never follows is not a transmission gate. Returns (skew, switch),
    the skew positive where the NMOS gate crosses later.
    """
    if not nmos:
        raise ValueError("no switches to measure")
    largest = None
    for name, wave in nmos.items():
        if name not in pmos:
            raise ValueError(f"no PMOS gate waveform for {name}")
        for rising in (True, False):
            edges = crossings(time, wave, level, rising)
            opposite = crossings(time, pmos[name], level, not rising)
            for edge in edges:
                if len(opposite) == 0 or np.min(np.abs(opposite - edge)) > window:
                    raise ValueError(f"{name}'s NMOS gate at {edge:.4g} s has no PMOS edge within {window:g} s")
                skew = float(edge - opposite[np.argmin(np.abs(opposite - edge))])
                if largest is None or abs(skew) > abs(largest[0]):
                    largest = (skew, name)
    if largest is None:
        raise ValueError("no switch gate crossed the level")
    return largest
