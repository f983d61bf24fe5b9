# ------------------------------------------------------------------------------
# stress.py  Largest device terminal voltages from a raw file
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from redacmeas.waves import WaveError, command

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"xdriver": "spice/redac_driver.sp", "xsh": "spice/redac_sh.sp"}
TOP = "spice/redac_top.sp"
DECK = "benches/stress.sp"
THICK = ("g5v0d10v5",)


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


def read_subckt(path):
    """Ports and MOS devices (name, model, d, g, s, b) of the one subcircuit in path."""
    ports, devices = None, []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0].lower(), words[5], *[word.lower() for word in words[1:5]]))
    if ports is None or not devices:
        raise WaveError(f"{path}: no subcircuit with MOS devices")
    return ports, devices


def instance_nets(path, instance):
    """Nets of one instance line in path, in port order."""
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == instance:
            return [word.lower() for word in words[1:-1]]
    raise WaveError(f"{path}: no instance {instance}")


def net_names(block):
    """Map from a block's net names to raw-file vector names."""
    ports, _ = read_subckt(ROOT / BLOCKS[block])
    top_ports = read_subckt_ports(ROOT / TOP)
    deck_nets = instance_nets(ROOT / DECK, "xtop")
    top_to_deck = dict(zip(top_ports, deck_nets))
    block_nets = instance_nets(ROOT / TOP, block)

    def name(net):
        if net in ports:
            top_net = block_nets[ports.index(net)]
            if top_net in top_to_deck:
                return top_to_deck[top_net]
            return f"xtop.{top_net}"
        return f"xtop.{block}.{net}"

    return name


def read_subckt_ports(path):
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            return [word.lower() for word in words[2:]]
    raise WaveError(f"{path}: no subcircuit")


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


# ---- Figures ------------------------------------------------------------------

def device_stress(vectors, vector_name, device):
    """Largest |Vgs|, |Vgd|, |Vds| and body forward bias of one device."""
    instance, model, drain, gate, source, body = device

    def wave(net):
        vector = vector_name(net)
        if vector == "0":
            return 0.0
        if vector not in vectors:
            raise WaveError(f"no vector {vector} for net {net} of {instance}")
        return vectors[vector]

    d, g, s, b = (wave(net) for net in (drain, gate, source, body))
    stress = {
        "vgs": np.max(np.abs(g - s)),
        "vgd": np.max(np.abs(g - d)),
        "vds": np.max(np.abs(d - s)),
    }

    # p body above an n diffusion, or a p diffusion above an n body
    if model.startswith("sky130_fd_pr__nfet"):
        stress["forward"] = max(np.max(b - s), np.max(b - d))
    else:
        stress["forward"] = max(np.max(s - b), np.max(d - b))
    return {key: float(value) for key, value in stress.items()}


def worst_of(items):
    """Largest value of each kind, and where it was, from (kind, value, where)."""
    worst = {}
    for kind, value, where in items:
        if kind not in worst or value > worst[kind][0]:
            worst[kind] = (value, where)
    return worst


def figures(path):
    vectors = load_raw(path)
    items = []
    for block, netlist in BLOCKS.items():
        _, devices = read_subckt(ROOT / netlist)
        vector_name = net_names(block)
        for device in devices:
            stress = device_stress(vectors, vector_name, device)
            kind = "thick" if any(tag in device[1] for tag in THICK) else "thin"
            where = f"{block}.{device[0]}"
            items.append((kind, max(stress["vgs"], stress["vgd"], stress["vds"]), where))
            items.append(("forward", stress["forward"], where))
    worst = worst_of(items)
    if "thin" not in worst:
        raise WaveError("no thin-oxide device found")
    for kind, (_, where) in worst.items():
        print(f"worst {kind}: {where}", file=sys.stderr)

    # A thick-oxide figure only where such a device is drawn
    result = {"thin_max_v": worst["thin"][0], "well_forward_max_mv": worst["forward"][0] * 1e3}
    if "thick" in worst:
        result["thick_max_v"] = worst["thick"][0]
    return result


def main(argv):
    return command("stress", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
