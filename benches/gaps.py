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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "gates.txt", ndmin=2)
    if table.shape[1] != 2 * (len(SWITCHES) + 1):
        raise SystemExit(f"gates.txt has {table.shape[1]} columns, not {2 * (len(SWITCHES) + 1)}")
    time = table[:, 0]
    supply = table[:, -1]
    gates = {name: table[:, 2 * k + 1] for k, name in enumerate(SWITCHES)}
    gap, opening, closing = measure.switch_gaps(time, gates, GROUPS, float(np.median(supply)) / 2, WINDOW)
    print(f"gaps: least gap from {opening} opening to {closing} closing", flush=True)
    print(f"gap_min_ns = {gap * 1e9:.4f}")


if __name__ == "__main__":
    main()
