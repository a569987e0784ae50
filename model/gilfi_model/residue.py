"""Ideal residue recursion of the folding integrator.

Equations (1) to (3) of "Noise Suppression Effect of Folding-Integration Applied to a column-parallel
3-stage pipeline ADC in a 2.1 um 33-megapixel CMOS Image sensor", section "Pixel readout architecture
of the image sensor". Voltages are taken above VREFL with VREFH = VREFL + 1 V, so the comparator
threshold is 0.5. Each later decision is taken on the residue left by the integration before it.
"""

import numpy as np

THRESHOLD = 0.5


def fold(vin, samples):
    """Vres1 and DOUT of one conversion, with the residue after every integration."""
    if samples < 1:
        raise ValueError(f"samples must be at least 1, not {samples}")
    decision = int(vin > THRESHOLD)
    residue = 1.5 * vin - decision / 2
    trace, code = [residue], decision
    for _ in range(samples - 1):
        decision = int(residue > THRESHOLD)
        residue += vin / 2 - decision / 2
        trace.append(residue)
        code += decision
    return residue, code, trace


def comparator_inputs(vin, samples):
    """What each of the M decisions compares with the threshold: Vin, then each residue but the last."""
    return [vin] + fold(vin, samples)[2][:-1]


def threshold_distance(vin, samples, step=1e-4):
    """Distance in Vin from vin to the nearest input at which any decision changes."""
    grid = np.arange(0.0, 1.0 + step / 2, step)
    decisions = np.array([[x > THRESHOLD for x in comparator_inputs(v, samples)] for v in grid])
    changes = grid[1:][np.any(decisions[1:] != decisions[:-1], axis=1)] - step / 2
    return float(np.min(np.abs(changes - vin))) if len(changes) else float("inf")
