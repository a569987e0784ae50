"""Correlated multiple sampling transfer of the folding integrator.

Equations (7) and (8) of "Noise Suppression Effect of Folding-Integration Applied to a
column-parallel 3-stage pipeline ADC in a 2.1 um 33-megapixel CMOS Image sensor", section
"Comparison with theoretical calculations". The first sample of each conversion carries three
times the weight of the others, and the reset conversion is subtracted from the signal one.
"""

import numpy as np


def check_timing(samples, period, gap):
    """Reject a timing that equations (7) and (8) do not describe."""
    for name, value, least in (("samples", samples, 1), ("period", period, 1), ("gap", gap, 0)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
            raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")


def cms_transfer_z(z, samples, period, gap):
    """Equation (7): H(z) for M samples spaced N_s clocks, the two conversions N_g clocks apart."""
    check_timing(samples, period, gap)
    z = np.asarray(z, dtype=complex)
    cds = 1 - z ** -(samples * period + gap)
    sampled = (1 - z ** -(period * samples)) / (1 - z ** -period) + 2 * z ** -((samples - 1) * period)
    return cds * sampled


def cms_power_transfer(frequency, samples, period, gap, clock):
    """Equation (8): |H(exp(j w T0))|^2 in closed form."""
    check_timing(samples, period, gap)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    half = omega * clock / 2
    ratio = np.sin(half * samples * period) / np.sin(half * period)
    cds = 4 * np.sin(half * (samples * period + gap)) ** 2
    return cds * (ratio ** 2 + 4 * ratio * np.cos(half * (samples - 1) * period) + 4)


def signal_gain(samples):
    """Weight of a signal step in the difference of the two conversions: M + 2."""
    return samples + 2


def input_referred_noise(psd, corner, samples, period, gap, clock, upper=None, nodes=64):
    """RMS input noise of a spectrum psd(f) in V^2/Hz through a first-order low-pass and the CMS transfer.

    Gauss-Legendre nodes fill each period of the transfer, so its 0/0 points at whole multiples of
    the sample rate are never evaluated.
    """
    upper = upper or 100 * corner
    repeat = 1 / (period * clock)
    edges = np.unique(np.concatenate([np.geomspace(1e-3, repeat, 400), np.arange(repeat, upper + repeat, repeat)]))
    points, weights = np.polynomial.legendre.leggauss(nodes)
    low, high = edges[:-1, None], edges[1:, None]
    frequency = (low + high) / 2 + (high - low) / 2 * points
    transfer = cms_power_transfer(frequency, samples, period, gap, clock)
    integrand = psd(frequency) * transfer / (1 + (frequency / corner) ** 2)
    total = np.sum((high - low) / 2 * weights * integrand)
    return float(np.sqrt(total)) / signal_gain(samples)


def source_follower_psd(thermal, flicker):
    """Equation (6) in compact form: white part in V^2/Hz plus flicker part in V^2 at 1 Hz."""
    return lambda f: thermal + flicker / np.asarray(f, dtype=float)


# The sampling window of every M, divided into whole clocks for M = 1 to 8
WINDOW, SLOT, DIVISIONS = 0.67e-6, 0.93e-6, 840


def noise_against_samples(psd, bandwidth, samples=range(1, 9), window=WINDOW, slot=SLOT):
    """{M: input-referred RMS noise} with the window divided equally by M and the two conversions
    of the CDS one slot apart, as in the measurement of the folding-integration paper."""
    clock = window / DIVISIONS
    gap_total = int(round(slot / clock))
    found = {}
    for count in samples:
        if DIVISIONS % count:
            raise ValueError(f"the window does not divide into {count} equal parts")
        period = DIVISIONS // count
        found[count] = input_referred_noise(psd, bandwidth, count, period, gap_total - count * period, clock)
    return found
