#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py  Datasheet plots of INL, DNL and spectrum
# ------------------------------------------------------------------------------
# Writes doc/img/inl_dnl.png from the nominal model runs that make inl-sweep
# leaves in build/inl_sweep, and doc/img/sndr_tt.png from one model bench run
# at tt, with the output noise that the run estimated.
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from redacmeas import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_rows(path):
    rows = []
    for line in path.read_text().splitlines():
        code, frame, word, out, release = line.split()
        rows.append((int(code), int(frame), int(word), float(out), float(release)))
    return rows


def linearity_plot(sweep, target):
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    tables = {}
    for corner in CORNERS:
        rows = read_rows(sweep / corner / "spec" / "model" / corner / "codes.out")
        tables[corner] = model.transfer(rows)
        result = model.linearity(tables[corner])
        inl_axis.plot(result["codes"], result["inl"], lw=0.7, label=corner)
        dnl_axis.plot(result["codes"][1:], result["dnl"], lw=0.7, label=corner)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    inl_axis.set_title("Model fitted from the extracted core, nominal devices, calibrated word", fontsize=9)
    for axis in (inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(target / "inl_dnl.png")
    plt.close(figure)


def noise_of(run):
    """Output noise of one held sample that the model bench printed, in V."""
    found = re.findall(r"^fit_out_noise_uv = (\S+)$", (run / "command.log").read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"model_plots: {run / 'command.log'} holds {len(found)} output noise figures, one expected")
    return float(found[0]) * 1e-6


def spectrum_plot(run, target):
    noise = noise_of(run)
    table = model.transfer(read_rows(run / "codes.out"))
    sndr, spectrum = model.sndr_db(table, noise_rms=noise)
    power = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(np.arange(len(power)), power, lw=0.6)
    axis.set_xlabel("bin (4096 samples, 127 cycles)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Full-scale sine at tt with {noise * 1e6:.0f} uV rms output noise (estimate), "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / "sndr_tt.png")
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots of INL, DNL and spectrum")
    parser.add_argument("--sweep", type=Path, help="folder of a make inl-sweep run")
    parser.add_argument("--spectrum", type=Path, help="run folder of the model bench at tt")
    args = parser.parse_args(argv)
    if not args.sweep and not args.spectrum:
        parser.error("give --sweep, --spectrum or both")
    target = ROOT / "doc" / "img"
    target.mkdir(parents=True, exist_ok=True)
    if args.sweep:
        linearity_plot(args.sweep, target)
    if args.spectrum:
        spectrum_plot(args.spectrum, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
