"""GILFI transfer bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import conversions  # noqa: E402
import errormodel  # noqa: E402
from gilfi_model import errors, levels, measure  # noqa: E402

VREFL = 1.0
MODES = (("low_noise", 6), ("fast", 1))


def main():
    folder, header, netlist = conversions.signoff_paths()
    levels.check()
    print(f"transfer: integrator from the {conversions.integrator_source(netlist)}", flush=True)

    # Convert the eight levels at M = 6, then at M = 1, in one run
    columns = [VREFL + level for level in levels.TRANSFER]
    count = len(columns)
    print(f"transfer: converting {count} levels at M = 6, then at M = 1", flush=True)
    table = conversions.convert(folder / "conversions", header, netlist, columns * 2, [6] * count + [1] * count)
    parts = {"low_noise": table[:count], "fast": table[count:]}

    # Report each level and the error left after a best-fit line
    for name, part in parts.items():
        vin = [column - VREFL for _, column, _, _ in part]
        codes = [code for _, _, code, _ in part]
        vres = [residue for _, _, _, residue in part]
        for index, (before, level, code, residue) in enumerate(part, 1):
            print(f"{name}_{index}_column_before = {before - VREFL:.6f}")
            print(f"{name}_{index}_vin = {level - VREFL:.6f}")
            print(f"{name}_{index}_dout = {code}")
            print(f"{name}_{index}_vres = {residue - VREFL:.6f}")
        error, gain, offset = measure.fit_error(vin, measure.reconstruction(vres, codes, VREFL))
        print(f"{name}_fit_gain = {gain:.6f}")
        print(f"{name}_fit_offset = {offset:.6f}")
        print(f"recon_{name}_mv = {error * 1e3:.4f}")

    # Run the error model from block runs at this corner, fed only with the settled columns. signoff
    # keeps every core busy with other runs beside this bench, so the block runs go one at a time
    parameters, plates = errormodel.block_parameters(folder, header, netlist, levels.TRANSFER, workers=1)
    for name, samples in MODES:
        differences = []
        for index, (level, (_, _, code, residue)) in enumerate(zip(levels.TRANSFER, parts[name])):
            sampling = errors.sampling_of(plates[name], index)
            model_vres, model_code, _ = errors.convert(level, samples, parameters, sampling)
            difference = model_vres - (residue - VREFL)
            differences.append(difference)
            print(f"{name}_{index + 1}_model_vres = {model_vres:.6f}")
            print(f"{name}_{index + 1}_model_dout = {model_code}")
            print(f"{name}_{index + 1}_model_error_mv = {difference * 1e3:.4f}")
            if model_code != code:
                print(f"transfer: level {index + 1} at M = {samples}: model code {model_code}, transistors {code}")
        print(f"model_{name}_mv = {measure.worst(differences) * 1e3:.4f}")


if __name__ == "__main__":
    main()
