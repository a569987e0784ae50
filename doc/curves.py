"""GILFI datasheet curves

Draws the transfer, reconstruction error and noise curves of the datasheet from the tt run of the
`transfer` bench in a sign-off run folder.
Run with: python3 doc/curves.py RUN_FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from gilfi_model import cms, levels, measure  # noqa: E402

MODES = (("low_noise", 6, "M = 6"), ("fast", 1, "M = 1"))

# A source whose 1/f noise dominates, for comparison with the bench pixel: the pixel's white level
# and a 1/f part 10^4 times the pixel's, which puts the 1/f corner near 10 MHz
FLICKER_SCALE = 1e4


def figures(log_path):
    """{name: value} of every 'name = number' line of a run log; a missing log fails."""
    path = Path(log_path)
    if not path.is_file():
        raise SystemExit(f"curves: no {path}")
    found = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", match[2])}
    if not found:
        raise SystemExit(f"curves: {path} holds no figures")
    return found


def series(found, prefix, count, field):
    try:
        return np.array([found[f"{prefix}_{k}_{field}"] for k in range(1, count + 1)])
    except KeyError as missing:
        raise SystemExit(f"curves: no {missing} in the run") from None


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/curves.py RUN_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    transfer = figures(spec / "transfer/tt/command.log")
    model = transfer
    ramp = len([key for key in model if re.fullmatch(r"ramp_low_noise_\d+_vin", key)])
    count = len(levels.TRANSFER)

    # Draw Vres1 and DOUT against Vin
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for (name, samples, label), colour in zip(MODES, ("tab:blue", "tab:orange")):
        vin = series(model, f"ramp_{name}", ramp, "vin")
        axes[0].plot(vin, series(model, f"ramp_{name}", ramp, "vres"), "-", color=colour, label=f"model, {label}")
        axes[1].step(vin, series(model, f"ramp_{name}", ramp, "dout"), where="mid", color=colour, label=label)
        axes[0].plot(levels.TRANSFER, series(transfer, name, count, "vres"), "o", color=colour,
                     label=f"extracted, {label}")
        axes[1].plot(levels.TRANSFER, series(transfer, name, count, "dout"), "o", color=colour)
    axes[0].set_ylabel("Vres1 - VREFL (V)")
    axes[1].set_ylabel("DOUT")
    axes[1].set_xlabel("Vin - VREFL (V)")
    axes[0].legend(fontsize=7)
    axes[0].grid(True, alpha=0.3)
    axes[1].grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/transfer_curve.png", dpi=90)
    print("curves: wrote doc/transfer_curve.png")

    # Draw the reconstruction error after the best-fit line
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for (name, samples, label), colour in zip(MODES, ("tab:blue", "tab:orange")):
        vin = series(model, f"ramp_{name}", ramp, "vin")
        recon = measure.reconstruction(series(model, f"ramp_{name}", ramp, "vres") + 1.0,
                                       series(model, f"ramp_{name}", ramp, "dout"), 1.0)
        gain, offset = np.polyfit(vin, recon, 1)
        axis.plot(vin, 1e3 * (recon - gain * vin - offset), "-", color=colour, label=f"model, {label}")
        vin = series(transfer, name, count, "vin")
        recon = measure.reconstruction(series(transfer, name, count, "vres") + 1.0,
                                       series(transfer, name, count, "dout"), 1.0)
        gain, offset = np.polyfit(vin, recon, 1)
        axis.plot(vin, 1e3 * (recon - gain * vin - offset), "o", color=colour, label=f"extracted, {label}")
    axis.axhline(4, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-4, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Vin - VREFL (V)")
    axis.set_ylabel("error (mV of Vres1)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/reconstruction_error.png", dpi=90)
    print("curves: wrote doc/reconstruction_error.png")

    # Draw the noise after CMS against M, the bench pixel's and a 1/f-dominated source's
    samples = np.arange(1, 9)
    noise = np.array([model[f"pixel_noise_m{m}_uv"] for m in samples])
    thermal = (model["pixel_thermal_nv"] * 1e-9) ** 2
    flicker = (model["pixel_flicker_uv"] * 1e-6) ** 2
    bandwidth = model["pixel_bandwidth_mhz"] * 1e6
    dominated = cms.noise_against_samples(cms.source_follower_psd(thermal, FLICKER_SCALE * flicker), bandwidth)
    dominated = np.array([1e6 * dominated[m] for m in samples])
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(samples, noise / noise[0], "o-", label=f"bench pixel, {noise[0]:.1f} uV rms at M = 1")
    axis.plot(samples, dominated / dominated[0], "s-",
              label=f"1/f-dominated source (pixel's 1/f noise x {FLICKER_SCALE:g}), {dominated[0] / 1e3:.2f} mV rms at M = 1")
    axis.set_title("noise after CMS and CDS", fontsize=9)
    axis.set_xlabel("M")
    axis.set_ylabel("noise relative to M = 1")
    axis.set_ylim(0, 1.05)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise_against_m.png", dpi=90)
    print("curves: wrote doc/noise_against_m.png")


if __name__ == "__main__":
    main()
