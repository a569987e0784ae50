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
