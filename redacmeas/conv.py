# ------------------------------------------------------------------------------
# conv.py  Static figures of the conversion bench
# ------------------------------------------------------------------------------
import sys

import numpy as np

from redacmeas.waves import LSB_VOLTS, WaveError, command, load_wrdata, rising_edges, value_at

# Codes of the frames, in order; the second of each pair is read
FRAME_CODES = [16, 16, 1008, 1008, 511, 511, 512, 512, 511, 511, 512, 512]
NODELAY_FROM = 8
SEARCH_GUARD = 250e-6
BIAS_START = 25e-6


def frame_outputs(time, out, mark, threshold):
    """Output at the start of each frame-end marker."""
    edges = rising_edges(time, mark, threshold)
    if len(edges) != len(FRAME_CODES):
        raise WaveError(f"expected {len(FRAME_CODES)} frame markers, found {len(edges)}")
    return edges, np.array([value_at(time, out, at) for at in edges])


def static_figures(outputs):
    """Figures from the output of every frame, in volts."""
    second = {}
    for frame in range(1, NODELAY_FROM, 2):
        second[FRAME_CODES[frame]] = outputs[frame]
    nodelay = {FRAME_CODES[frame]: outputs[frame] for frame in range(NODELAY_FROM + 1, len(FRAME_CODES), 2)}

    step = (second[1008] - second[16]) / (1008 - 16)
    if step <= 0:
        raise WaveError("output does not rise from code 16 to code 1008")

    def line(code):
        return second[16] + (code - 16) * step

    inl = [abs(second[code] - line(code)) / step for code in (16, 511, 512, 1008)]
    return {
        "out_16_mv":           second[16] * 1e3,
        "out_511_mv":          second[511] * 1e3,
        "out_512_mv":          second[512] * 1e3,
        "out_1008_mv":         second[1008] * 1e3,
        "gain":                step / LSB_VOLTS,
        "inl4_lsb":            max(inl),
        "dnl_mid_abs_lsb":     abs((second[512] - second[511]) / step - 1),
        "dnl_mid_nodelay_lsb": abs((nodelay[512] - nodelay[511]) / step - 1),
        "step_rise_lsb":       abs(outputs[2] - outputs[3]) / step,
        "step_fall_lsb":       abs(outputs[4] - outputs[5]) / step,
    }


def figures(path, threshold=0.5):
    waves = load_wrdata(path, ["out", "mark", "done", "wake"])
    if waves["done"].max() < threshold:
        raise WaveError("the sequencer never finished the scenario")
    edges, outputs = frame_outputs(waves["time"], waves["out"], waves["mark"], threshold)
    result = static_figures(outputs)
    wakes = rising_edges(waves["time"], waves["wake"], threshold)
    if len(wakes) != 1:
        raise WaveError(f"expected one wake-up, found {len(wakes)}")
    search = (waves["time"] > wakes[0] + BIAS_START) & (waves["time"] < edges[0] - SEARCH_GUARD)
    result["out_search_max_mv"] = float(np.max(np.abs(waves["out"][search]))) * 1e3
    return result


def main(argv):
    return command("conv", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
