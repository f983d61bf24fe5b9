# ------------------------------------------------------------------------------
# wakeup.py  Warm wake-up settling time
# ------------------------------------------------------------------------------
import sys

import numpy as np

from redacmeas.waves import LSB_VOLTS, WaveError, command, load_wrdata, rising_edges, value_at

BAND_LSB = 0.5
START_LSB = 4
START_WINDOW = 10e-6


def settle_time(time, out, start, final, band):
    """Time after start from which out stays within band of final."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(out - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveError("output never settles within the record")
    return float(time[last + 1] - start)


def figures(path, threshold=0.5):
    waves = load_wrdata(path, ["out", "mark", "done", "wake"])
    time, out = waves["time"], waves["out"]
    if waves["done"].max() < threshold:
        raise WaveError("the sequencer never finished the scenario")
    wakes = rising_edges(time, waves["wake"], threshold)
    marks = rising_edges(time, waves["mark"], threshold)
    if len(wakes) != 2:
        raise WaveError(f"expected a cold and a warm wake-up, found {len(wakes)} wake-ups")
    after = marks[marks > wakes[1]]
    if len(after) < 2:
        raise WaveError("fewer than two frames after the warm wake-up")
    final = value_at(time, out, after[-1])
    window = (time >= wakes[1] - START_WINDOW) & (time <= wakes[1])
    if not np.any(window):
        raise WaveError("no samples of OUT just before the warm wake-up")
    before = float(np.max(np.abs(out[window])))
    if before > START_LSB * LSB_VOLTS:
        raise WaveError(f"OUT reached {before * 1e3:.3f} mV just before the warm wake-up, not within "
                        f"{START_LSB} LSB of VSSA, so the power-down did not discharge it")
    if abs(final - before) <= BAND_LSB * LSB_VOLTS:
        raise WaveError("OUT never left the band of its final value after the wake-up")
    return {
        "t_settle_us": settle_time(time, out, wakes[1], final, BAND_LSB * LSB_VOLTS) * 1e6,
        "out_final_mv": final * 1e3,
        "out_before_wake_mv": before * 1e3,
    }


def main(argv):
    return command("wakeup", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
