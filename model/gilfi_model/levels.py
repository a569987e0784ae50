"""Input levels of the transfer bench."""

from . import residue

# Vin above VREFL. A full-scale level comes directly before the lowest one, high and low levels
# alternate, and every level lies at least 20 mV from an ideal decision threshold at M = 6 and M = 1.
TRANSFER = (0.96, 0.04, 0.775, 0.225, 0.633, 0.31, 0.536, 0.465)

MARGIN = 0.02


def check(levels=TRANSFER, modes=(6, 1), margin=MARGIN):
    """Raise ValueError where a level breaks one of the rules above."""
    if len(levels) != 8:
        raise ValueError(f"the transfer bench takes 8 levels, not {len(levels)}")
    if levels[1] != min(levels) or levels[0] < 0.95:
        raise ValueError("a full-scale level of 0.95 V or more must come directly before the lowest level")
    for first, second, third in zip(levels, levels[1:], levels[2:]):
        if (second - first) * (third - second) >= 0:
            raise ValueError(f"levels {first}, {second}, {third} do not alternate high and low")
    for level in levels:
        for samples in modes:
            if residue.threshold_distance(level, samples) < margin:
                raise ValueError(f"level {level} lies within {margin * 1e3:.0f} mV of a threshold at M = {samples}")
