"""GILFI transfer bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversions  # noqa: E402
from gilfi_model import levels, measure  # noqa: E402

VREFL = 1.0


def main():
    folder, header, netlist = conversions.signoff_paths()
    levels.check()
    print(f"transfer: integrator from the {conversions.integrator_source(netlist)}", flush=True)

    # Convert the eight levels at M = 6, then at M = 1, each mode in a run of its own
    # Both runs share one worker: signoff already runs every corner's bench in parallel.
    columns = [VREFL + level for level in levels.TRANSFER]
    tables = {}
    for name, samples in (("low_noise", 6), ("fast", 1)):
        print(f"transfer: converting {len(columns)} levels at M = {samples}", flush=True)
        tables[name] = conversions.convert(folder, header, netlist, columns, [samples] * len(columns), name=name)

    # Report each level and the error left after a best-fit line
    for name, part in tables.items():
        vin = [column - VREFL for column, _, _ in part]
        codes = [code for _, code, _ in part]
        vres = [residue for _, _, residue in part]
        for index, (level, code, residue) in enumerate(zip(vin, codes, vres), 1):
            print(f"{name}_{index}_vin = {level:.6f}")
            print(f"{name}_{index}_dout = {code}")
            print(f"{name}_{index}_vres = {residue - VREFL:.6f}")
        error, gain, offset = measure.fit_error(vin, measure.reconstruction(vres, codes, VREFL))
        print(f"{name}_fit_gain = {gain:.6f}")
        print(f"{name}_fit_offset = {offset:.6f}")
        print(f"recon_{name}_mv = {error * 1e3:.4f}")


if __name__ == "__main__":
    main()
