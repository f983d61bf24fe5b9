#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
# Writes doc/img/conv_tt.png and doc/img/wakeup_tt.png from the waveforms that
# the conv and wakeup benches leave in a run folder (default build/signoff/redac).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from redacmeas.waves import load_wrdata, rising_edges  # noqa: E402


def save_trace(time, out, xlabel, title, path, marks=()):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, out * 1e3, lw=0.8, color="tab:blue")
    for mark in marks:
        axis.axvline(mark, color="0.8", lw=0.5, zorder=0)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("OUT (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_conv(run, target):
    waves = load_wrdata(run / "spec/conv/tt/conv.dat", ["out", "mark", "done", "wake"])
    marks = rising_edges(waves["time"], waves["mark"], 0.5) * 1e3
    save_trace(waves["time"] * 1e3, waves["out"], "time (ms)",
               "Cold wake-up, period search and conversions, tt, extracted core",
               target / "conv_tt.png", marks)


def plot_wakeup(run, target):
    waves = load_wrdata(run / "spec/wakeup/tt/wakeup.dat", ["out", "mark", "done", "wake"])
    wakes = rising_edges(waves["time"], waves["wake"], 0.5)
    time = (waves["time"] - wakes[-1]) * 1e6
    shown = time > -20
    save_trace(time[shown], waves["out"][shown], "time after PD falls (us)",
               "Warm wake-up to code 1008, tt, extracted core", target / "wakeup_tt.png")


def main(argv):
    run = Path(argv[0]) if argv else Path("build/signoff/redac")
    target = Path(__file__).resolve().parent.parent / "doc" / "img"
    target.mkdir(parents=True, exist_ok=True)
    plot_conv(run, target)
    plot_wakeup(run, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
