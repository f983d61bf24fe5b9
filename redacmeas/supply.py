# ------------------------------------------------------------------------------
# supply.py  Analog supply current over whole frames
# ------------------------------------------------------------------------------
import sys

from redacmeas.waves import WaveError, average, command, load_wrdata, rising_edges

FIRST_MARK = 1
FRAMES = 3


def figures(path, threshold=0.5):
    waves = load_wrdata(path, ["idda", "iref", "mark"])
    time = waves["time"]
    marks = rising_edges(time, waves["mark"], threshold)
    if len(marks) < FIRST_MARK + FRAMES + 1:
        raise WaveError(f"expected at least {FIRST_MARK + FRAMES + 1} frame markers, found {len(marks)}")
    start, stop = marks[FIRST_MARK], marks[FIRST_MARK + FRAMES]
    analog = average(time, waves["idda"], start, stop)
    reference = average(time, waves["iref"], start, stop)
    return {
        "i_analog_ua":    (analog + reference) * 1e6,
        "i_reference_ua": reference * 1e6,
        "frame_us":       (stop - start) / FRAMES * 1e6,
    }


def main(argv):
    return command("supply", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
