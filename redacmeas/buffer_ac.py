# ------------------------------------------------------------------------------
# buffer_ac.py  Worst phase margin of the buffer loop-gain runs
# ------------------------------------------------------------------------------
import math
import sys

LEVELS = ("lev12m", "lev400m", "lev800m")
STATES = ("track", "hold")
LOADS = ("c4p", "c10p", "c14p", "sh_track", "sh_hold", "sh_out")


class MarginError(Exception):
    pass


def read_margins(path):
    """Phase margin of every level, input state and load, from lines of
    LEVEL STATE LOAD DEGREES. A case that is missing, repeated or not a
    finite number is an error."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error

    margins = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MarginError(f"{path}:{number}: expected LEVEL STATE LOAD DEGREES, found {line!r}")
        level, state, load, text = words
        if level not in LEVELS or state not in STATES or load not in LOADS:
            raise MarginError(f"{path}:{number}: unknown case {level} {state} {load}")
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{path}:{number}: {level} {state} {load} has no margin ({text})") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}:{number}: {level} {state} {load} is {text}")
        if (level, state, load) in margins:
            raise MarginError(f"{path}:{number}: {level} {state} {load} appears twice")
        margins[(level, state, load)] = value

    missing = [" ".join(case) for case in cases() if case not in margins]
    if missing:
        raise MarginError(f"{path}: no margin for {', '.join(missing)}")
    return margins


def cases():
    return [(level, state, load) for level in LEVELS for state in STATES for load in LOADS]


def figures(margins):
    """The least margin overall, for each level and state, and for each load."""
    result = {"pm_deg": min(margins.values())}
    for level in LEVELS:
        for state in STATES:
            result[f"pm_{level[3:]}_{state}"] = min(margins[(level, state, load)] for load in LOADS)
    for load in LOADS:
        result[f"pm_{load}_deg"] = min(margins[(level, state, load)] for level in LEVELS for state in STATES)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m redacmeas.buffer_ac FILE", file=sys.stderr)
        return 2
    try:
        result = figures(read_margins(argv[0]))
    except MarginError as error:
        print(f"buffer_ac: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
