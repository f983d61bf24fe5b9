#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# any_network.py  Model INL and DNL of any RC network
# ------------------------------------------------------------------------------
"""Map an N-segment RC network with its driver onto the macro model, run the
model with the sequencer over codes 16 to 1008 with and without Tdel, and
print INL and DNL. The same figures of the ladder itself follow as a check of
the mapping."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench                                       # noqa: E402
from redacmeas import model                               # noqa: E402
from redacmeas import network                             # noqa: E402

CASES = ROOT / "tests" / "cases" / "networks.toml"
NETWORK_FIELDS = ["resistance", "capacitance", "parasitic", "r_high", "r_low", "segments", "delay",
                  "xdrv_capacitance"]
DEFAULT_DELAY = 9
VREF = 0.8

TRIAL_SOURCE = "trials H and L on the ladder"

# Printed figures with and without Tdel. The mid-scale DNL keeps its sign.
FIGURE_NAMES = {
    "delay":   ["dnl_max_lsb",     "inl_max_lsb",     "dnl_mid_lsb",         "gain"],
    "nodelay": ["dnl_nodelay_lsb", "inl_nodelay_lsb", "dnl_mid_nodelay_lsb", "gain_nodelay"],
}

# Words that the period search of the sequencer can reach
SEARCH_FIRST = 2048
SEARCH_LAST = 6143


class CommandError(Exception):
    pass


# ---- Arguments ----------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help=f"network from {CASES.relative_to(ROOT)}, overridden by the values below")
    parser.add_argument("--resistance", type=float, help="R of the whole resistor, Ohm")
    parser.add_argument("--capacitance", type=float, help="C on NRC, F")
    parser.add_argument("--parasitic", type=float, help="Cpar of the resistor body, F")
    parser.add_argument("--r-high", dest="r_high", type=float, help="driver on-resistance to VREF, Ohm")
    parser.add_argument("--r-low", dest="r_low", type=float, help="driver on-resistance to VSSA, Ohm")
    parser.add_argument("--segments", type=int, help="resistor segments N")
    parser.add_argument("--xdrv-capacitance", dest="xdrv_capacitance", type=float,
                        help="driver output capacitance on XDRV, F (default 0)")
    parser.add_argument("--delay", type=int, help=f"Tdel in clocks, 0 to 31 (default {DEFAULT_DELAY})")
    parser.add_argument("--word", type=int, help="period word in half clocks (default: trial search)")
    parser.add_argument("--exact-word", dest="exact_word", type=int,
                        help="scale time so that T = tau0_h ln2 is this many half clocks, and use it")
    parser.add_argument("--time-scale", dest="time_scale", type=float, default=1.0,
                        help="factor on every resistance, so on every time of the run (default 1)")
    parser.add_argument("--vref", type=float, default=VREF, help=f"reference, V (default {VREF})")
    parser.add_argument("--dir", default=str(ROOT / "build" / "any_network"),
                        help="run folder for the parameter file, the model build and its runs")
    return parser.parse_args(argv)


def network_values(args):
    values = {}
    if args.case:
        if not CASES.exists():
            raise CommandError(f"{CASES} is missing")
        with open(CASES, "rb") as handle:
            cases = tomllib.load(handle)
        if args.case not in cases:
            raise CommandError(f"no case {args.case} in {CASES.name}, known: {' '.join(cases)}")
        unknown = set(cases[args.case]) - set(NETWORK_FIELDS)
        if unknown:
            raise CommandError(f"case {args.case} has unknown fields: {' '.join(sorted(unknown))}")
        values.update(cases[args.case])
    for name in NETWORK_FIELDS:
        if getattr(args, name) is not None:
            values[name] = getattr(args, name)
    if not math.isfinite(args.vref) or args.vref <= 0:
        raise CommandError(f"VREF out of range: {args.vref}")
    values.setdefault("delay", DEFAULT_DELAY)
    values.setdefault("xdrv_capacitance", 0.0)
    missing = [name for name in NETWORK_FIELDS if name not in values]
    if missing:
        options = " ".join("--" + name.replace("_", "-") for name in missing)
        raise CommandError(f"network not complete, give {options}")
    if isinstance(values["delay"], bool) or not isinstance(values["delay"], int) or \
            not 0 <= values["delay"] <= network.DELAY_LIMIT:
        raise CommandError(f"Tdel must be 0 to {network.DELAY_LIMIT} clocks: {values['delay']!r}")
    return values


# ---- Network ------------------------------------------------------------------

def build_network(values, scale):
    ladder = network.Ladder(values["resistance"] * scale, values["capacitance"], values["parasitic"],
                            values["segments"], values["xdrv_capacitance"])
    high = ladder.driven(values["r_high"] * scale)
    low = ladder.driven(values["r_low"] * scale)
    return ladder, high, low


def choose_word(args, values):
    """Time scale, word and where the word came from."""
    if args.exact_word is not None and (args.word is not None or args.time_scale != 1.0):
        raise CommandError("--exact-word sets both the word and the time scale")
    if not math.isfinite(args.time_scale) or args.time_scale <= 0:
        raise CommandError(f"time scale out of range: {args.time_scale}")

    if args.exact_word is not None:
        if not 1 <= args.exact_word <= network.WORD_LIMIT:
            raise CommandError(f"word must fit 13 bits: {args.exact_word}")
        _ladder, high, _low = build_network(values, 1.0)
        scale = args.exact_word * network.HALF_CLOCK / (high.tau0 * math.log(2))
        return scale, args.exact_word, "T = tau0_h ln2 exactly, time scaled"

    scale = args.time_scale
    if args.word is not None:
        if not 1 <= args.word <= network.WORD_LIMIT:
            raise CommandError(f"word must fit 13 bits: {args.word}")
        return scale, args.word, "given"
    ladder, high, low = build_network(values, scale)
    word = network.trial_word(ladder, high, low, values["delay"] * network.CLOCK, args.vref)
    return scale, word, TRIAL_SOURCE


# ---- Model --------------------------------------------------------------------

def print_figures(prefix, tables, vref):
    for label, names in FIGURE_NAMES.items():
        figures = model.linearity(tables[label])
        values = [f"{figures['dnl_max']:.4f}", f"{figures['inl_max']:.4f}",
                  f"{figures['dnl'][511 - model.FIRST_CODE]:.4f}", f"{figures['step'] * 1024 / vref:.5f}"]
        for name, value in zip(names, values):
            print(f"{prefix}{name} = {value}")


# ---- Command ------------------------------------------------------------------

def main(argv):
    args = arguments(argv)
    values = network_values(args)
    scale, word, word_source = choose_word(args, values)
    ladder, high, low = build_network(values, scale)
    delay = values["delay"]
    parameters, sources = network.model_parameters(ladder, high, low, args.vref)

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "network.params"
    model.write_parameters(params_file, parameters, sources)

    # Network figures in its own time, before the scale
    residues = low.residues()
    print(f"time_scale = {scale:.9g}")
    print(f"tau0_h_s = {high.tau0 / scale:.6g}")
    print(f"tau0_l_s = {low.tau0 / scale:.6g}")
    print(f"tau1_s = {low.tau1 / scale:.6g}")
    print(f"tau1_h_s = {high.tau1 / scale:.6g}")
    print(f"t_lag_s = {low.lag() / scale:.6g}")
    print(f"a1_over_a0 = {residues[1] / residues[0]:.6g}")
    print(f"par_ratio = {parameters['par_ratio']:.6g}")
    print(f"tdel_s = {delay * network.CLOCK / scale:.6g}")
    print(f"tdel_over_tau1 = {delay * network.CLOCK / low.tau1:.4g}")
    print(f"word = {word}")
    print(f"word_source = {word_source}")
    print(f"word_over_tau0_h_ln2 = {word * network.HALF_CLOCK / (high.tau0 * math.log(2)):.6f}")

    binary = model_bench.build_model(folder)
    codes = list(range(model.FIRST_CODE, model.LAST_CODE + 1))

    # The model's own search, where the sequencer's range reaches the word
    if word_source == TRIAL_SOURCE and SEARCH_FIRST <= word <= SEARCH_LAST:
        _rows, found = model_bench.run_model(binary, folder, "search", params_file, [512], delay=delay, frames=1)
        if found is None:
            raise CommandError("the model's search printed no word")
        print(f"model_word_found = {found}")

    tables = {}
    for label, clocks in (("delay", delay), ("nodelay", 0)):
        rows, _ = model_bench.run_model(binary, folder, label, params_file, codes, word=word, delay=clocks, frames=2)
        tables[label] = model.transfer(rows)
    print_figures("", tables, args.vref)

    # The ladder itself at the same word
    bit = word * network.HALF_CLOCK
    tables = {label: network.transfer(ladder, high, low, codes, bit, clocks * network.CLOCK, args.vref)
              for label, clocks in (("delay", delay), ("nodelay", 0))}
    print_figures("ladder_", tables, args.vref)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CommandError, network.NetworkError, model.FitError, model_bench.BenchError) as error:
        print(f"any_network failed: {error}")
        sys.exit(1)
