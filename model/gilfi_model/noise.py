"""Input-referred noise of a reset and signal conversion after digital CDS.

An estimate: ngspice has no periodic noise analysis, so the sampled noise is built from .noise runs
of the integrator held in each phase, kT/C of the sampling capacitors, and the CMS transfer.
"""

import re

import numpy as np

from . import cms

BOLTZMANN = 1.380649e-23


def _keys(text):
    """{contribution: V rms} of an ngspice noise2 printout, leaf contributions only."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise ValueError("no onoise_total_* contributions in the noise printout")
    return {key: value for key, value in found.items() if not any(other.startswith((key + "_", key + ".")) for other in found)}


def white_contribution(text, owners):
    """RMS of the thermal contributions of the devices under any of the instance paths in owners."""
    leaves = _keys(text)
    chosen = [value for key, value in leaves.items()
              if any(owner in key for owner in owners) and "flicker" not in key and "1/f" not in key]
    if not chosen:
        raise ValueError(f"no noise contribution under {owners}")
    return float(np.sqrt(np.sum(np.square(chosen))))


def sampled_ktc(temperature, sampling, integrating, samples):
    """Input-referred kT/C of one conversion: kT (Cs + Cint) at INIT, kT Cs at each later sample and
    about 2 kT Cs at each integration, against (M + 2) Cs of signal charge per volt."""
    kt = BOLTZMANN * (temperature + 273.15)
    charge = kt * ((sampling + integrating) + (samples - 1) * sampling + 2 * samples * sampling)
    return float(np.sqrt(charge) / ((samples + 2) * sampling))


def spectrum_at(table, frequency):
    """Density at one frequency of a table of (Hz, V/sqrt(Hz)) rows, by log-log interpolation."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(table[:, :2] <= 0):
        raise ValueError("a spectrum needs two or more rows of positive frequency and density")
    if np.any(np.diff(table[:, 0]) <= 0) or not table[0, 0] <= frequency <= table[-1, 0]:
        raise ValueError(f"the spectrum does not rise through {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(table[:, 1]))))


def flicker_psd(frequency, density):
    """A 1/f spectrum through the point (frequency, density) in V^2/Hz."""
    if frequency <= 0 or density < 0:
        raise ValueError("a flicker point needs a positive frequency and a density of at least 0")
    return lambda f: density * frequency / np.asarray(f, dtype=float)


def combine(parts):
    """Root-sum-square of independent parts, each in V rms."""
    values = np.asarray(list(parts.values()), dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"noise parts must be finite and at least 0: {parts}")
    return float(np.sqrt(np.sum(values ** 2)))


def conversion_noise(held_init, held_integrate, held_transfer, flicker, temperature, sampling, integrating,
                     next_stage, samples, period, gap, clock, bandwidth):
    """The parts of the CDS noise in V rms at the input, and their total.

    held_init: OTA noise at the summing node when az opens (weight Cs + Cint, so 3 of M + 2).
    held_integrate: OTA noise at the summing node when sx opens, once for each of M integrations.
    held_transfer: OTA noise at the output while the next stage samples it (gain (M + 2) / 2).
    flicker: (frequency, V^2/Hz) of the OTA's input flicker noise, taken through the CMS transfer.
    Each sampled part is independent in the reset and the signal conversion, so CDS doubles its power.
    """
    cds = np.sqrt(2)
    gain = samples + 2
    kt = BOLTZMANN * (temperature + 273.15)
    parts = {
        "ktc": cds * sampled_ktc(temperature, sampling, integrating, samples),
        "ota_init": cds * held_init * 3 / gain,
        "ota_integrate": cds * held_integrate * np.sqrt(samples) / gain,
        "ota_transfer": cds * held_transfer * 2 / gain,
        "next_stage": cds * np.sqrt(kt / next_stage) * 2 / gain,
        "ota_flicker": cms.input_referred_noise(flicker_psd(*flicker), bandwidth, samples, period, gap, clock),
    }
    return parts, combine(parts)
