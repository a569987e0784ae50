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

# Two simulations at a time, the conversions beside the block runs: signoff runs this bench at every
# corner beside the other benches, and a run beyond the machine's cores costs CPU time in every run
# beside it (19 to 28 % more with twelve runs on eight cores)
WORKERS = 2


def conversion_job(folder, header, netlist, columns):
    """The conversion run as a job: every level at M = 6, then every level at M = 1, in one run, so
    that a full-scale conversion comes before the lowest level in both modes."""
    count = len(columns)
    return ("conversions", conversions.convert,
            (Path(folder) / "conversions", header, netlist, list(columns) * 2, [6] * count + [1] * count))


def main():
    folder, header, netlist = conversions.signoff_paths()
    levels.check()
    print(f"transfer: integrator from the {conversions.integrator_source(netlist)}", flush=True)

    # Convert the eight levels at M = 6, then at M = 1, beside the model's block runs
    columns = [VREFL + level for level in levels.TRANSFER]
    count = len(columns)
    print(f"transfer: converting {count} levels at M = 6, then at M = 1, beside the model's block runs", flush=True)
    converting = conversion_job(folder, header, netlist, columns)
    runs = conversions.run_concurrently([converting, *errormodel.block_jobs(folder, header, netlist)], WORKERS)
    table = runs["conversions"]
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

    # Run the error model from the block runs alone, at the settled columns; the held conversions' plates,
    # interpolated between their levels, give each level's sampling
    parameters, plates = errormodel.block_parameters(folder, runs)
    for name, samples in MODES:
        differences = []
        measured, held = plates[name]
        for index, (level, (_, _, code, residue)) in enumerate(zip(levels.TRANSFER, parts[name])):
            sampling = errormodel.sampling_at(held, measured, level)
            model_vres, model_code, _ = errors.convert(level, samples, parameters, sampling)
            difference = model_vres - (residue - VREFL)
            differences.append(difference)
            print(f"{name}_{index + 1}_model_vres = {model_vres:.6f}")
            print(f"{name}_{index + 1}_model_dout = {model_code}")
            print(f"{name}_{index + 1}_model_error_mv = {difference * 1e3:.4f}")
            if model_code != code:
                print(f"transfer: level {index + 1} at M = {samples}: model code {model_code}, transistors {code}")
        print(f"model_{name}_mv = {measure.worst(differences) * 1e3:.4f}")

    # Sweep the model over a ramp in both modes, and take the bench pixel through the CMS transfer
    errormodel.sweep_ramp(parameters, plates)
    errormodel.pixel_cms(runs["pixel"])


if __name__ == "__main__":
    main()
