#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py  Datasheet plots of INL, DNL and spectrum
# ------------------------------------------------------------------------------
# Writes doc/img/inl_dnl.png and doc/img/sndr_tt.png from the nominal model runs
# that make inl-sweep leaves in build/inl_sweep.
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


def main(argv):
    sweep = Path(argv[0]) if argv else ROOT / "build" / "inl_sweep"
    target = ROOT / "doc" / "img"
    target.mkdir(parents=True, exist_ok=True)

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

    sndr, spectrum = model.sndr_db(tables["tt"])
    power = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(np.arange(len(power)), power, lw=0.6)
    axis.set_xlabel("bin (4096 samples, 127 cycles)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Full-scale sine through the static transfer at tt, SNDR {sndr:.1f} dB, no noise", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target / "sndr_tt.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
