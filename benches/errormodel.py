"""GILFI error model from block runs"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
from gilfi_model import cms, errors, measure  # noqa: E402

VREFL = 1.0
MODES = (("low_noise", 6), ("fast", 1))
RAMP = np.linspace(0.0, 1.0, 32)


def block_jobs(folder, header, netlist):
    """The model's block runs at this corner as independent jobs (name, function, arguments), each
    in a folder of its own: the held conversions, the comparator's offset, the OTA's error table,
    the capacitors and the bench pixel's noise."""
    held = [(f"held {index + 1}", blocks.held_conversions, (folder, header, netlist, runs, f"held_{index + 1}"))
            for index, runs in enumerate(blocks.HELD_PARTS)]
    return [
        *held,
        ("comparator", blocks.comparator_offset, (folder, header, netlist)),
        ("ota", blocks.ota_error, (folder, header, netlist)),
        ("capacitance", blocks.capacitances, (folder, header, netlist)),
        ("pixel", blocks.pixel_noise, (folder, header, netlist)),
    ]


def held_plates(records):
    """{mode: (levels, plates)} of the held conversions' sampled plates, the levels rising, from the
    records of blocks.held_conversions(): init_x, init_csb and init_f in both modes, and later_cst
    and later_csb at M = 6."""
    found = {}
    for name, samples in MODES:
        runs = sorted((record for record in records if len(record["decisions"]) == samples), key=lambda run: run["vin"])
        if len(runs) < 2:
            raise ValueError(f"the held conversions give {len(runs)} levels at M = {samples}, not two or more")
        keys = ("init_x", "init_csb", "init_f") + (("later_cst", "later_csb") if samples > 1 else ())
        found[name] = ([run["vin"] for run in runs], {key: [run[key] for run in runs] for key in keys})
    return found


def block_parameters(folder, runs):
    """Model parameters and the sampled plates of each mode from the results of block_jobs(), each printed."""
    capacitance, ota, offset = (runs[name] for name in ("capacitance", "ota", "comparator"))
    held = [record for index in range(len(blocks.HELD_PARTS)) for record in runs[f"held {index + 1}"]]
    plates = held_plates(held)

    # Keep the block runs' results beside the run's logs for review
    record = {"capacitance": capacitance, "ota": ota, "held": held, "comparator_offset": offset}
    (Path(folder) / "block_parameters.json").write_text(json.dumps(record, indent=1, default=float))

    parameters = errors.from_blocks(capacitance, ota, held, offset, VREFL)
    print(f"param_cs_ff = {parameters.cs * 1e15:.3f}")
    print(f"param_cint_ff = {parameters.cint * 1e15:.3f}")
    print(f"param_cx_ff = {parameters.cx * 1e15:.3f}")
    print(f"param_ratio_error_pct = {100 * (parameters.cint / (2 * parameters.cs) - 1):.4f}")
    print(f"param_ota_gain = {ota['gain']:.1f}")
    print(f"param_ota_offset_mv = {ota['offset'] * 1e3:.4f}")
    print(f"param_ota_error_at_vcm_mv = {parameters.error(errors.VCM) * 1e3:.4f}")
    for name in ("init", "later", "transfer", "fast"):
        shift = getattr(parameters, f"{name}_shift")
        if shift is None:
            raise SystemExit(f"the held runs gave no {name} shift")
        print(f"param_{name}_shift_mv = {shift.a * 1e3:.4f}")
        print(f"param_{name}_shift_slope = {shift.b:.6f}")
        print(f"param_{name}_shift_decision_mv = {shift.c * 1e3:.4f}")
    print(f"param_comparator_offset_mv = {parameters.comparator_offset * 1e3:.4f}")
    for name, _ in MODES:
        measured, table = plates[name]
        for index, level in enumerate(measured):
            print(f"param_{name}_held_{index + 1}_vin = {level:.4f}")
            print(f"param_{name}_held_{index + 1}_init_x_mv = {(table['init_x'][index] - errors.VCM) * 1e3:.4f}")
            print(f"param_{name}_held_{index + 1}_init_csb_deficit_mv = {(level - table['init_csb'][index]) * 1e3:.4f}")
            print(f"param_{name}_held_{index + 1}_init_f_deficit_mv = {(level - table['init_f'][index]) * 1e3:.4f}")
            for k, (cst, csb) in enumerate(zip(table.get("later_cst", [[]] * (index + 1))[index],
                                               table.get("later_csb", [[]] * (index + 1))[index]), 1):
                print(f"param_{name}_held_{index + 1}_later_{k}_cst_mv = {(cst - errors.VCM) * 1e3:.4f}")
                print(f"param_{name}_held_{index + 1}_later_{k}_deficit_mv = {(level - csb) * 1e3:.4f}")
    return parameters, plates


def sampling_at(plates, measured_levels, vin):
    """Sampling at any level: the input plates' deficits and the summing-node plates, each
    interpolated between the measured levels."""
    measured = np.asarray(measured_levels, dtype=float)

    def node(values):
        return float(errors.deficits_at(vin, measured, values))

    def plate(values):
        return vin - float(errors.deficits_at(vin, measured, measured - np.asarray(values, dtype=float)))

    later_cst, later_csb = plates.get("later_cst"), plates.get("later_csb")
    if later_cst:
        cycles = range(len(later_cst[0]))
        later_cst = tuple(node([row[k] for row in later_cst]) for k in cycles)
        later_csb = tuple(plate([row[k] for row in later_csb]) for k in cycles)
    return errors.Sampling(node(plates["init_x"]), plate(plates["init_csb"]), plate(plates["init_f"]),
                           later_cst or (), later_csb or ())


def sweep_ramp(parameters, plates):
    """Convert the ramp in both modes with the model and print each point, the error after a best-fit
    line and the residue's range over every integration."""
    lowest, highest = np.inf, -np.inf
    for name, samples in MODES:
        measured, table = plates[name]
        vres, codes = [], []
        for k, vin in enumerate(RAMP, 1):
            level, code, trace = errors.convert(vin, samples, parameters,
                                                sampling_at(table, measured, vin))
            vres.append(level + VREFL)
            codes.append(code)
            lowest, highest = min(lowest, *trace, level), max(highest, *trace, level)
            print(f"ramp_{name}_{k}_vin = {vin:.6f}")
            print(f"ramp_{name}_{k}_vres = {level:.6f}")
            print(f"ramp_{name}_{k}_dout = {code}")
        error, gain, offset = measure.fit_error(RAMP, measure.reconstruction(vres, codes, VREFL))
        print(f"ramp_{name}_fit_gain = {gain:.6f}")
        print(f"ramp_recon_{name}_mv = {error * 1e3:.4f}")
    print(f"ramp_vres_min_v = {lowest:.6f}")
    print(f"ramp_vres_max_v = {highest:.6f}")


def pixel_cms(pixel):
    """Print the bench pixel's noise and its CMS noise for M = 1 to 8."""
    print(f"pixel_thermal_nv = {np.sqrt(pixel['thermal']) * 1e9:.3f}")
    print(f"pixel_flicker_uv = {np.sqrt(pixel['flicker']) * 1e6:.4f}")
    print(f"pixel_bandwidth_mhz = {pixel['bandwidth'] * 1e-6:.3f}")
    spectrum = cms.source_follower_psd(pixel["thermal"], pixel["flicker"])
    for samples, noise in cms.noise_against_samples(spectrum, pixel["bandwidth"]).items():
        print(f"pixel_noise_m{samples}_uv = {noise * 1e6:.3f}")
