# ------------------------------------------------------------------------------
# stress.py  Largest device terminal voltages from a raw file
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from redacmeas.waves import WaveError, command, rising_edges

BLOCKS = {"xdriver": "driver", "xsh": "sh"}
TOP_CELL = "redac_top"
TOP_INSTANCE = "xtop"
KINDS = ("vgs", "vgd", "vds", "forward")
MOS = re.compile(r"sky130_fd_pr__(nfet|pfet)_")
DONE_VOLTS = 0.5

# Controls that must each rise in the record, by the event they carry
EVENTS = {"drvh": "high bit", "drvl": "low bit", "preg": "ground preset",
          "prer": "reference preset", "trk": "track", "hld": "hold",
          "csmp": "search sample", "cmpclk": "comparator clock"}


# ---- Netlists -----------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_netlist(text):
    """Subcircuits as name -> (ports, instance lines), and the top-level lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
        else:
            top.append(words)
    return subckts, top


def mos_devices(lines):
    """MOS devices (name, model, d, g, s, b) among the instance lines of a subcircuit."""
    return [(words[0], words[5], *words[1:5]) for words in lines
            if words[0].startswith("x") and len(words) > 5 and MOS.match(words[5])]


def instance_nets(lines, instance):
    for words in lines:
        if words[0] == instance:
            return words[1:-1]
    raise WaveError(f"no instance {instance}")


def block_devices(run_dir):
    """Per block, its MOS devices and a map from its nets to raw-file vector names."""
    # The netlists are the ones simulated in run_dir, so that the extracted driver
    # is read with its own device and net names
    subckts, _ = read_netlist(read_text(run_dir / "cells.spice"))
    deck, top = read_netlist(read_text(run_dir / "run.sp"))
    subckts.update(deck)
    if TOP_CELL not in subckts:
        raise WaveError(f"{run_dir}: no subcircuit {TOP_CELL}")
    top_ports, top_lines = subckts[TOP_CELL]
    top_to_deck = dict(zip(top_ports, instance_nets(top, TOP_INSTANCE)))

    blocks = {}
    for instance in BLOCKS:
        block_nets = instance_nets(top_lines, instance)
        cell = next(words[-1] for words in top_lines if words[0] == instance)
        if cell not in subckts:
            raise WaveError(f"{run_dir}: no subcircuit {cell}")
        ports, lines = subckts[cell]
        devices = mos_devices(lines)
        if not devices:
            raise WaveError(f"{cell}: no MOS devices")
        if len(ports) != len(block_nets):
            raise WaveError(f"{instance}: {len(block_nets)} nets for {len(ports)} ports of {cell}")
        blocks[instance] = (devices, net_namer(instance, ports, block_nets, top_to_deck))
    return blocks


def net_namer(instance, ports, block_nets, top_to_deck):
    def name(net):
        if net in ports:
            top_net = block_nets[ports.index(net)]
            return top_to_deck.get(top_net, f"{TOP_INSTANCE}.{top_net}")
        return f"{TOP_INSTANCE}.{instance}.{net}"
    return name


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error


# ---- Raw file -----------------------------------------------------------------

def load_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise WaveError(f"{path}: unreadable header")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8)
    if data.size < count * points:
        raise WaveError(f"{path}: {data.size} values for {count} vectors of {points} points")
    data = data[:count * points].reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    vectors = {}
    for index, name in enumerate(names):
        vectors[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, index]
    return vectors


# ---- Record -------------------------------------------------------------------

def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def check_record(vectors):
    """Fail unless every event that stresses the devices is in the record."""
    for name in ("time", "vdda", "pda", "done", *EVENTS):
        if name not in vectors:
            raise WaveError(f"no vector {name}")
    time = vectors["time"]
    half = 0.5 * float(np.max(vectors["vdda"]))
    for name, event in EVENTS.items():
        if rising_edges(time, vectors[name], half).size == 0:
            raise WaveError(f"no {event} ({name} never rises)")
    for name in ("drvl", "prer"):
        if falling_edges(time, vectors[name], half).size == 0:
            raise WaveError(f"no release ({name} never falls)")

    # Cold wake-up, power-down entry and warm wake-up, then a track and a hold
    wakes = falling_edges(time, vectors["pda"], half)
    downs = rising_edges(time, vectors["pda"], half)
    if wakes.size < 2 or downs.size < 1 or not wakes[0] < downs[-1] < wakes[-1]:
        raise WaveError(f"no power-down between two wake-ups (wake-ups {wakes}, entries {downs})")
    warm = wakes[-1]
    tracks = rising_edges(time, vectors["trk"], half)
    holds = rising_edges(time, vectors["hld"], half)
    if not np.any(tracks > warm) or not np.any(holds > tracks[tracks > warm][0]):
        raise WaveError("no track and hold after the warm wake-up")
    # The deck stops as DONE crosses 0.5 V on its 0.2 ns edge
    if vectors["done"][-1] < DONE_VOLTS:
        raise WaveError("the record ends before the scenario is done")
    return {"t_down_us": downs[-1] * 1e6, "t_warm_us": warm * 1e6}


# ---- Figures ------------------------------------------------------------------

def device_stress(vectors, vector_name, device):
    """Largest |Vgs|, |Vgd|, |Vds| and body forward bias of one device, with their times."""
    instance, model, drain, gate, source, body = device
    time = vectors["time"]

    def wave(net):
        vector = vector_name(net)
        if vector == "0":
            return np.zeros_like(time)
        if vector not in vectors:
            raise WaveError(f"no vector {vector} for net {net} of {instance}")
        return vectors[vector]

    d, g, s, b = (wave(net) for net in (drain, gate, source, body))

    # p body above an n diffusion, or a p diffusion above an n body
    if model.startswith("sky130_fd_pr__nfet"):
        forward = np.maximum(b - s, b - d)
    else:
        forward = np.maximum(s - b, d - b)
    waves = {"vgs": np.abs(g - s), "vgd": np.abs(g - d), "vds": np.abs(d - s), "forward": forward}
    stress = {}
    for kind, value in waves.items():
        index = int(np.argmax(value))
        stress[kind] = (float(value[index]), float(time[index]))
    return stress


def worst_of(items):
    """Largest value of each kind, and where it was, from (kind, value, where)."""
    worst = {}
    for kind, value, where in items:
        if kind not in worst or value > worst[kind][0]:
            worst[kind] = (value, where)
    return worst


def figures(path):
    path = Path(path)
    vectors = load_raw(path)
    record = check_record(vectors)
    line = float(np.max(vectors["vdda"]))
    print(f"power-down at {record['t_down_us']:.2f} us, warm wake-up at {record['t_warm_us']:.2f} us",
          file=sys.stderr)

    result = {}
    for instance, (devices, vector_name) in block_devices(path.parent).items():
        block = BLOCKS[instance]
        items = []
        over = 0
        for device in devices:
            stress = device_stress(vectors, vector_name, device)
            for kind in KINDS:
                value, at = stress[kind]
                items.append((kind, value, (device, at)))
            if max(stress[kind][0] for kind in ("vgs", "vgd", "vds")) > line:
                over += 1
        worst = worst_of(items)
        result[f"{block}_devices"] = len(devices)
        result[f"{block}_over_supply"] = over
        for kind in KINDS:
            value, (device, at) = worst[kind]
            scale, unit = (1e3, "mv") if kind == "forward" else (1.0, "v")
            result[f"{block}_{kind}_max_{unit}"] = value * scale
            name, _, drain, gate, source, body = device
            print(f"{block} {kind}: {value:.4f} V at {at * 1e6:.4f} us, {instance}.{name}"
                  f" (d {drain}, g {gate}, s {source}, b {body})", file=sys.stderr)
    return result


def main(argv):
    return command("stress", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
