"""GILFI noise bench"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import conversions  # noqa: E402
import ota_devices  # noqa: E402
from gilfi_model import noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SAMPLES, PERIOD, CLOCK = 6, 40, 2.5e-9
GAP = 372 - SAMPLES * PERIOD

# The summing node's spectrum at 10 kHz, where flicker noise dominates and the junction leakage
# noise of the open switches, steeper than 1/f, has fallen away
FLICKER_POINT = 1e4

# switch gates in each held phase: smp rfl cmx sx az fin fb next-stage
PHASES = {
    "init": "on off off on on on off off",
    "integrate": "off on off on off off on off",
    "transfer": "off off off off off off on on",
}
# where the held noise is read: the summing node, or the next stage's capacitor
OUTPUT = {"init": "x", "integrate": "x", "transfer": "xi.vns"}


def noise_deck(header, netlist, phase):
    gates = " ".join("on off" if state == "on" else "off on" for state in PHASES[phase].split())
    return "\n".join([
        f"GILFI noise held in {phase}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/held.spice",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vpd pd 0 0",
        "vpdb pd_b 0 {vdd}",
        "von on 0 {vdd}",
        "voff off 0 0",
        "vclk clk 0 0",
        "vcm vcm_s 0 dc {1.5 + 0} ac 1",
        "rvcm vcm_s vcm 100",
        "vrefl vrefl_s 0 {1.0 + 0}",
        "rrefl vrefl_s vrefl 100",
        "vin vin 0 {1.5 + 0}",
        # The summing node is the OTA's input here. 10 GOhm from the output holds it at DC and is
        # negligible against Cint above 1 kHz; with 1 TOhm the operating point failed at ff, 85 C.
        f"xi x x out f {gates}",
        "+ vin vcm vrefl clk pd pd_b vdda vddd held",
        "rdc out x 1e10",
        ".nodeset v(x)=1.5 v(out)=1.5",
        ".control",
        f"noise v({OUTPUT[phase]}) vcm dec 20 1k 10g 1",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
    ])


def capacitance_deck(header, netlist):
    # Drive each capacitor's driven plate with every switch open and read the current into its
    # floating plate, which is held at AC ground. The sources reach the inner nets cst and csb by name.
    return "\n".join([
        "GILFI capacitors of the integrator at this corner",
        f".include {header}",
        f".include {netlist}",
        "vdda vdda 0 {vdd}",
        "vcm vcm 0 {1.5 + 0}",
        "vcs xint.csb 0 dc 1.5 ac 1",
        "vct xint.cst 0 dc 1.5",
        "vci f 0 dc 1.5 ac 1",
        "vcx x 0 dc 1.5",
        "xint vcm vcm vcm vcm vcm f x x",
        "+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda",
        "+ 0 vdda 0 vdda 0 integrator",
        ".control",
        "ac lin 1 1meg 1meg",
        "let sampling = abs(i(vct)) / (2 * pi * 1e6)",
        "let integrating = abs(i(vcx)) / (2 * pi * 1e6)",
        "print sampling integrating",
        ".endc",
        ".end",
    ])


def value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SystemExit(f"no {name} in the log")
    return float(match[1])


def main():
    folder, header, netlist = conversions.signoff_paths()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if temperature != temperature:
        raise SystemExit("SIGNOFF_TEMP is not set: run this bench through signoff")

    # Pick the OTA's devices by their nets, which holds for the extracted netlist's renumbered names too
    print(f"noise: integrator from the {conversions.integrator_source(netlist)}", flush=True)
    # The OTA's own schematic netlist gives the device count to find
    ota = ota_devices.check_ota(Path(netlist).read_text(), reference_text=(ROOT / "build/netlist/ota.spice").read_text())
    owners = [f".xi.xint.{path}." for path in ota] + [".xi.xbias."]
    print(f"noise: {len(ota)} OTA devices found by their nets", flush=True)

    # Measure the capacitors at this corner
    log = conversions.run_ngspice(capacitance_deck(header, netlist), folder, "capacitance")
    sampling, integrating = value(log, "sampling"), value(log, "integrating")
    print(f"noise: Cs {sampling * 1e15:.1f} fF, Cint {integrating * 1e15:.1f} fF at {temperature:g} C", flush=True)

    # Run .noise in each held phase and keep the OTA's and bias generator's thermal noise
    held = {}
    for phase in PHASES:
        phase_folder = folder / phase
        phase_folder.mkdir(exist_ok=True)
        log = conversions.run_ngspice(noise_deck(header, netlist, phase), phase_folder, "noise")
        held[phase] = noise.white_contribution(log, owners)
        print(f"noise: {phase} held {held[phase] * 1e6:.1f} uV rms", flush=True)
        if phase == "integrate":
            flicker = (FLICKER_POINT, noise.spectrum_at(np.loadtxt(phase_folder / "spectrum.txt"), FLICKER_POINT) ** 2)

    # Take everything to the input through the sampling transfer
    parts, total = noise.conversion_noise(held["init"], held["integrate"], held["transfer"], flicker, temperature,
                                          sampling, integrating, 500e-15, SAMPLES, PERIOD, GAP, CLOCK, 5e7)
    for name, part in parts.items():
        print(f"noise_{name}_uv = {part * 1e6:.3f}")
    print(f"cds_noise_uv = {total * 1e6:.3f}")


if __name__ == "__main__":
    main()
