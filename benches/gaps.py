"""GILFI non-overlap gaps at the switch gates"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import numpy as np  # noqa: E402

from gilfi_model import measure  # noqa: E402

# switches that share a node: csb, f, cst, and the output through Cint
SWITCHES = ["smp", "rfl", "rfh", "cmx", "sx", "az", "fin", "fb", "prf"]
GROUPS = [["smp", "rfl", "rfh"], ["fin", "prf", "fb"], ["cmx", "sx"], ["az", "fb"]]

# Events more than four grid steps apart are separate phases, not one switch handing over to another
WINDOW = 10e-9

# A switch's PMOS gate must cross within 2 ns of its NMOS gate, or the pair is not a transmission gate
SKEW_WINDOW = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "gates.txt", ndmin=2)
    if table.shape[1] != 2 * (2 * len(SWITCHES) + 1):
        raise SystemExit(f"gates.txt has {table.shape[1]} columns, not {2 * (2 * len(SWITCHES) + 1)}")
    time = table[:, 0]
    supply = table[:, -1]
    gates = {name: table[:, 2 * k + 1] for k, name in enumerate(SWITCHES)}
    inverse = {name: table[:, 2 * (k + len(SWITCHES)) + 1] for k, name in enumerate(SWITCHES)}
    level = float(np.median(supply)) / 2
    gap, opening, closing = measure.switch_gaps(time, gates, GROUPS, level, WINDOW)
    print(f"gaps: least gap from {opening} opening to {closing} closing", flush=True)
    skew, switch = measure.gate_skew(time, gates, inverse, level, SKEW_WINDOW)
    print(f"gaps: largest gate skew on {switch}", flush=True)
    print(f"gap_min_ns = {gap * 1e9:.4f}")
    print(f"gate_skew_ns = {abs(skew) * 1e9:.4f}")


if __name__ == "__main__":
    main()
