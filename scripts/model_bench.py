#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  Model fitted from block runs, INL, DNL and SNDR
# ------------------------------------------------------------------------------
"""Fit the macro model from transistor runs of the blocks at signoff's corner
and sample, run it with the sequencer over every code, and compare it with a
transistor run of the extracted core at the word that the model found.

Runs from the project root as a signoff command bench ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST), or by hand with --dir, --header and --netlist."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import core_bench                                        # noqa: E402
import model_noise                                       # noqa: E402
from redacmeas import model                               # noqa: E402
from redacmeas.waves import LSB_VOLTS                     # noqa: E402

CLOCK = 10e-9
DELAY_CLOCKS = 9
DRIFT_KELVIN = 5.0
PULSE_AMPS = 10e-9
PULSE_SECONDS = 2e-6
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)")
SOURCES = ["model/redac_model.sv", "model/model_tb.sv", "rtl/redac_seq.sv", "rtl/redac_word.sv"]


class BenchError(Exception):
    pass


# ---- Decks --------------------------------------------------------------------

SUPPLIES = """
vdda  vdda 0 {vdd}
vrefs vsrc 0 {vref}
rref  vsrc vref 50
"""

# The core with the load that NRC sees in the macro, as in the core testbench
CORE = """
xdrv vdda 0 vref xdrv nrc drvh drvl preg prer pd redac_driver
xnet xdrv nrc 0 redac_rcnet
cw_nrc  nrc  0 10f
cw_xdrv xdrv 0 5f
xcomp vdda 0 nrc csmp cmpclk cmpq pd redac_comp
rcsmp low_s csmp 1k
rclk  low_s cmpclk 1k
ccmpq cmpq 0 2f
xsan nrc tc  mt 0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap nrc tcb mt vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rtc  low_s tc  1k
rtcb vdda  tcb 1k
vheld held 0 0.4
rmt  held mt 1k
vlow  low_s 0 0
rpd   low_s pd 1k
"""


def pulse_pwl(name, node, windows):
    """A control driven high in each (start, stop) window, 200 ps edges, through 1 kOhm."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.9g} 0", f"{start + 200e-12:.9g} {{vdd}}",
                   f"{stop:.9g} {{vdd}}", f"{stop + 200e-12:.9g} 0"]
    return f"v{name} {name}_s 0 pwl({' '.join(points)})\nr{name} {name}_s {node} 1k\n"


def core_deck(title, header, netlist, controls, temp=None):
    """Head of a deck of the extracted core, through the start of .control."""
    temperature = f".temp {temp}\n" if temp is not None else ""
    return f"""* {title}
.include {header}
.include {netlist}
{temperature}{SUPPLIES}{controls}{CORE}.options reltol=1e-5 method=gear
.control
set num_threads=1
"""


def characterisation_deck(header, netlist, temp=None):
    """Drive high from ground, release, preset to VREF, drive low, release,
    charge pulse and leakage."""
    u = 1e-6
    controls = (pulse_pwl("drvh", "drvh", [(3 * u, 33 * u)]) +
                pulse_pwl("drvl", "drvl", [(1 * u, 3 * u), (55 * u, 85 * u)]) +
                pulse_pwl("preg", "preg", [(1 * u, 3 * u)]) +
                pulse_pwl("prer", "prer", [(44 * u, 54 * u)]) +
                f"ipulse 0 nrc pulse(0 {PULSE_AMPS} 87u 1n 1n {PULSE_SECONDS} 1)\n")
    return core_deck("model characterisation of the extracted core", header, netlist, controls, temp) + f"""save v(nrc) v(xdrv) v(vsrc) v(xnet.n8)
tran 1n 97u 0 20n
let nrc_h1 = -1
let nrc_h2 = -1
let nrc_h_end = -1
let nrc_h_rel = -1
let nrc_h_leak1 = -1
let nrc_h_leak2 = -1
let nrc_r_end = -1
let nrc_r_rel = -1
let nrc_l1 = -1
let nrc_l2 = -1
let nrc_l_end = -1
let nrc_l_rel = -1
let nrc_p1 = -1
let nrc_p2 = -1
let nrc_l_leak1 = -1
let nrc_l_leak2 = -1
let vref_read = -1
meas tran vref_read find v(vsrc) at=30u
meas tran nrc_h1 find v(nrc) at=8u
meas tran nrc_h2 find v(nrc) at=18u
meas tran nrc_h_end find v(nrc) at=32.99u
meas tran nrc_h_rel find v(nrc) at=34u
meas tran nrc_h_leak1 find v(nrc) at=35u
meas tran nrc_h_leak2 find v(nrc) at=43u
meas tran nrc_r_end find v(nrc) at=53.99u
meas tran nrc_r_rel find v(nrc) at=54.9u
meas tran nrc_l1 find v(nrc) at=60u
meas tran nrc_l2 find v(nrc) at=70u
meas tran nrc_l_end find v(nrc) at=84.99u
meas tran nrc_l_rel find v(nrc) at=86u
meas tran nrc_p1 find v(nrc) at=86.9u
meas tran nrc_p2 find v(nrc) at=89.5u
meas tran nrc_l_leak1 find v(nrc) at=90u
meas tran nrc_l_leak2 find v(nrc) at=96u
echo "vref_read = $&vref_read"
echo "nrc_h1 = $&nrc_h1"
echo "nrc_h2 = $&nrc_h2"
echo "nrc_h_end = $&nrc_h_end"
echo "nrc_h_rel = $&nrc_h_rel"
echo "nrc_h_leak1 = $&nrc_h_leak1"
echo "nrc_h_leak2 = $&nrc_h_leak2"
echo "nrc_r_end = $&nrc_r_end"
echo "nrc_r_rel = $&nrc_r_rel"
echo "nrc_l1 = $&nrc_l1"
echo "nrc_l2 = $&nrc_l2"
echo "nrc_l_end = $&nrc_l_end"
echo "nrc_l_rel = $&nrc_l_rel"
echo "nrc_p1 = $&nrc_p1"
echo "nrc_p2 = $&nrc_p2"
echo "nrc_l_leak1 = $&nrc_l_leak1"
echo "nrc_l_leak2 = $&nrc_l_leak2"
* One bit period at this corner's tau0 on the half-clock grid, and NRC one such
* period after each drive starts, where the bits read it. A drive too weak for
* its bit to end inside the 30 us of the drive is read 29.99 us in, so that
* the run still gives its resistances.
let tau_h = 10e-6 / ln((vref_read - nrc_h1) / (vref_read - nrc_h2))
let bit_s = floor(tau_h * ln(2) / 5e-9 + 0.5) * 5e-9
if bit_s > 29.99e-6
  let bit_s = 29.99e-6
end
let t_hbit = 3e-6 + bit_s
let t_lbit = 55e-6 + bit_s
let nrc_h_bit = -1
let nrc_l_bit = -1
let nrc_l_start = -1
let nrc_h_start = -1
meas tran nrc_h_start find v(nrc) at=2.99u
meas tran nrc_h_bit find v(nrc) at=$&t_hbit
meas tran nrc_l_bit find v(nrc) at=$&t_lbit
meas tran nrc_l_start find v(nrc) at=54.99u
echo "bit_s = $&bit_s"
echo "nrc_h_bit = $&nrc_h_bit"
echo "nrc_l_bit = $&nrc_l_bit"
echo "nrc_l_start = $&nrc_l_start"
echo "nrc_h_start = $&nrc_h_start"
.endc
.end
"""


def tau1_deck(header, netlist):
    """tau1 of the line from the step of the low drive after a preset to VREF,
    in a short run with a fine step. The low side is the one read: the high
    side's edge follows its bootstrap, so a weak high side would hide the mode
    that the model needs for every driver."""
    u = 1e-6
    controls = (pulse_pwl("prer", "prer", [(0.2 * u, 2.7 * u)]) +
                pulse_pwl("drvl", "drvl", [(3 * u, 4 * u)]) +
                "vdrvh drvh 0 0\nvpreg preg 0 0\n")
    return core_deck("model tau1 of the extracted core", header, netlist, controls) + f"""save v(nrc) v(xdrv) v(xnet.n8)
* tau1 from the bend at the middle of the line after the low step, less its
* quasi-static part, as in the core testbench
tran 0.5n 3.5u 0 0.5n
let y_step = -1
meas tran y_step find v(nrc) at=2.99u
let bend = v(xnet.n8) - (v(xdrv) + v(nrc)) / 2
let bend_static = 0
meas tran bend_static avg bend from=3.3u to=3.4u
let mode = bend - bend_static
let mode_start = y_step / 8
let mode_end = mode_start * exp(-2)
let t_start = -1
let t_end = -1
meas tran t_start when mode=$&mode_start fall=1 from=3u to=3.3u
meas tran t_end when mode=$&mode_end fall=1 from=3u to=3.3u
let tau1_s = (t_end - t_start) / 2
if y_step <= 0 | t_start < 0 | t_end < t_start
  let tau1_s = -1
end
echo "y_step = $&y_step"
echo "tau1_s = $&tau1_s"
.endc
.end
"""


def drift_deck(header, netlist, temp):
    """tau0 with the driver high at another temperature."""
    u = 1e-6
    controls = (pulse_pwl("drvh", "drvh", [(3 * u, 33 * u)]) +
                pulse_pwl("drvl", "drvl", [(1 * u, 3 * u)]) +
                pulse_pwl("preg", "preg", [(1 * u, 3 * u)]) +
                "vprer prer 0 0\n")
    return core_deck(f"model drift of tau0 at {temp} C", header, netlist, controls, temp) + f"""save v(nrc) v(vsrc)
tran 1n 19u 0 20n
let vref_read = -1
let nrc_h1 = -1
let nrc_h2 = -1
meas tran vref_read find v(vsrc) at=18.5u
meas tran nrc_h1 find v(nrc) at=8u
meas tran nrc_h2 find v(nrc) at=18u
echo "vref_read = $&vref_read"
echo "nrc_h1 = $&nrc_h1"
echo "nrc_h2 = $&nrc_h2"
.endc
.end
"""


def floor_deck(header, netlist):
    """Lowest output of the buffer in track, as a follower with its input below
    VSSA and the 10 pF of the regulator."""
    return f"""* model buffer floor
.include {header}
.include {netlist}
vdda  vdda 0 {{vdd}}
vpd   pd   0 0
vxch  xch  0 0
vin   bin  0 -0.02
xbias vdda 0 ibp pd redac_bias
xbuf  vdda 0 bin bout bout ibp pd xch redac_buffer
cload bout 0 10p
.control
set num_threads=1
op
let out_floor_v = v(bout)
echo "out_floor_v = $&out_floor_v"
.endc
.end
"""


def comparator_deck(header, netlist):
    """Trip point of the comparator at the trial level, by bisection of the
    step on NRC after Ccal has sampled it. The trip holds the comparator's
    offset and the charge that CSMP leaves on Ccal, as the search sees both."""
    return f"""* model comparator trip
.include {header}
.include {netlist}
.param dvin = 0
vdda   vdda  0     {{vdd}}
{model_noise.comparator_fixture("", "dvin", "0 0 7u 0 7.0002u {vdd} 11u {vdd} 11.0002u 0")}.options reltol=1e-5
.control
set num_threads=1
save v(q) v(vdda)
set low = -0.04
set high = 0.04
set decided = 0
repeat 14
  let middle = ($low + $high) / 2
  set middle_v = "$&middle"
  alterparam dvin = $middle_v
  reset
  tran 5n 11.6u
  let q_end = -1
  let v_high = -1
  meas tran q_end find v(q) at=11.5u
  meas tran v_high find v(vdda) at=1u
  if q_end > -0.5 & v_high > 0
    let count = $decided + 1
    set decided = "$&count"
  end
  if q_end > v_high / 2
    set high = $middle_v
  else
    set low = $middle_v
  end
  destroy all
end
let trip_v = ($low + $high) / 2
let comp_decisions = $decided
echo "comp_trip_v = $&trip_v"
echo "comp_decisions = $&comp_decisions"
.endc
.end
"""


def sample_hold_deck(header, netlist):
    """The sample-hold testbench on this corner's netlists."""
    body = (ROOT / "benches" / "sh.sp").read_text()
    return f"* model sample-hold run\n.include {header}\n.include {netlist}\n" + body.split("\n", 1)[1]


def conversion_deck(header, netlist, word):
    """Codes 511 and 512 on the extracted core at the model's word, with Tdel."""
    tdel = DELAY_CLOCKS * CLOCK
    runs, start = [], (core_bench.START, 0)
    for code in (511, 512):
        release = (start[0] + core_bench.PRESET + tdel, start[1] + 10)
        runs.append(("", code, tdel, start, release))
        start = (release[0] + core_bench.GAP, release[1])
    waves = core_bench.levels(runs)
    bit = word / 2 * CLOCK
    stop = start[0] + start[1] * bit
    reads = []
    for _suffix, code, _delay, _start, release in runs:
        at = release[0] + core_bench.READ + release[1] * bit
        reads.append(f"let v_{code} = -1\nmeas tran v_{code} find v(nrc) at={at:.12g}\necho \"v_{code} = $&v_{code}\"")
    return f"""* model check on transistors, codes 511 and 512 at word {word}
.include {header}
.include {netlist}
{SUPPLIES}
.param tbit = {bit:.12g}
vdrvh drvh_s 0 pwl(
{core_bench.pwl(waves["drvh"])})
vdrvl drvl_s 0 pwl(
{core_bench.pwl(waves["drvl"])})
vpreg preg_s 0 pwl(
{core_bench.pwl(waves["preg"])})
rdrvh drvh_s drvh 1k
rdrvl drvl_s drvl 1k
rpreg preg_s preg 1k
rprer low_s  prer 1k
{CORE}
.options reltol=1e-5 method=gear
.control
set num_threads=1
save v(nrc)
tran 1n {stop:.12g} 0 20n
{chr(10).join(reads)}
.endc
.end
"""


# ---- Runs ---------------------------------------------------------------------

def spice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return figures


def need(figures, names, deck):
    values = []
    for name in names:
        if name not in figures:
            raise BenchError(f"{deck}: {name} was not printed")
        values.append(figures[name])
    return values


def build_model(folder):
    build = folder / "model_build"
    command = ["verilator", "--binary", "--timing", "-O3", "--x-assign", "fast", "--x-initial", "fast",
               "-MAKEFLAGS", "OPT_GLOBAL=-O2 OPT_FAST=-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "model_tb", "--Mdir", str(build), "-o", "model_tb",
               *[str(ROOT / source) for source in SOURCES]]
    try:
        with open(folder / "model_build.log", "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("verilator is not on the path") from None
    binary = build / "model_tb"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"the model did not build, see {folder / 'model_build.log'}")
    return binary


def run_model(binary, folder, name, parameters, codes, word=None, delay=None, frames=2):
    code_file = folder / f"{name}.codes"
    code_file.write_text("".join(f"{code}\n" for code in codes))
    out_file = folder / f"{name}.out"
    arguments = [str(binary), f"+model_params={parameters}", f"+codes={code_file}",
                 f"+out={out_file}", f"+frames={frames}"]
    if word is not None:
        arguments.append(f"+word={word}")
    if delay is not None:
        arguments.append(f"+delay={delay}")
    with open(folder / f"{name}.log", "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or not out_file.exists():
        raise BenchError(f"the model run {name} failed, see {folder / (name + '.log')}")
    found = re.search(r"word_found = (\d+)", text)
    rows = []
    for line in out_file.read_text().splitlines():
        fields = line.split()
        if len(fields) != 5:
            raise BenchError(f"{out_file}: unparsed line {line!r}")
        rows.append((int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3]), float(fields[4])))
    expected = len(codes) * frames
    if len(rows) != expected:
        raise BenchError(f"{out_file}: {len(rows)} frames written, {expected} expected")
    return rows, int(found.group(1)) if found else None


# ---- Fit ----------------------------------------------------------------------

def fit(folder, header, netlist, temp):
    figures = spice(folder, "core", characterisation_deck(header, netlist))
    (vref, h1, h2, h_end, h_rel, h_leak1, h_leak2, r_end, r_rel, l1, l2, l_end, l_rel,
     p1, p2, l_leak1, l_leak2) = need(figures, [
        "vref_read", "nrc_h1", "nrc_h2", "nrc_h_end", "nrc_h_rel", "nrc_h_leak1", "nrc_h_leak2",
        "nrc_r_end", "nrc_r_rel", "nrc_l1", "nrc_l2", "nrc_l_end", "nrc_l_rel", "nrc_p1", "nrc_p2",
        "nrc_l_leak1", "nrc_l_leak2"], "core")
    tau1, = need(spice(folder, "tau1", tau1_deck(header, netlist)), ["tau1_s"], "tau1")
    if tau1 <= 0:
        raise BenchError("tau1: the first mode was not seen after the low step")
    bit, h_start, h_bit, l_start, l_bit = need(
        figures, ["bit_s", "nrc_h_start", "nrc_h_bit", "nrc_l_start", "nrc_l_bit"], "core")

    # tau0 of each state from two reads well after the edge, where only the
    # first mode is left, and the lag of NRC behind the drive from where the
    # exponential of the low drive starts
    tau0_h = model.tau_from_reads(vref, h1, h2, 10e-6)
    tau0_l = model.tau_from_reads(0.0, l1, l2, 10e-6)
    t_lag = model.lag_from_read(0.0, l_start, l1, 5e-6, tau0_l)
    if t_lag < 0:
        raise BenchError(f"core: NRC leads the low drive by {-t_lag * 1e9:.1f} ns")
    par_h = model.par_ratio_from_release(vref, h_end, h_rel)
    par_l = model.par_ratio_from_release(0.0, l_end, l_rel)
    slope_low = (l_leak2 - l_leak1) / 6e-6
    slope_high = (h_leak2 - h_leak1) / 8e-6
    c_net = PULSE_AMPS * PULSE_SECONDS / (p2 - p1 - slope_low * 2.6e-6)
    leak_0, leak_1 = model.line_fit([(l_leak1 + l_leak2) / 2, (h_leak1 + h_leak2) / 2],
                                    [slope_low * c_net, slope_high * c_net])

    sample = spice(folder, "sh", sample_hold_deck(header, netlist))
    vt2, vh2, vt3, vh3, d1a, d1b, d3a, d3b, cin_bin = need(
        sample, ["vt2", "vh2", "vt3", "vh3", "d1a", "d1b", "d3a", "d3b", "cin_bin_ff"], "sh")

    floor = spice(folder, "floor", floor_deck(header, netlist))
    out_floor, = need(floor, ["out_floor_v"], "floor")

    # Output and decision noise from .noise, estimates
    spice(folder, "noise_out", model_noise.output_noise_deck(header, netlist))
    spice(folder, "noise_comp", model_noise.comparator_noise_deck(header, netlist))
    output = model_noise.parse_output_noise((folder / "noise_out.log").read_text(errors="replace"))
    decision = model_noise.parse_comparator_noise((folder / "noise_comp.log").read_text(errors="replace"))

    # The comparator decides for NRC above Ccal plus its offset, so the model's
    # offset is the trip with its sign turned
    trip, decisions = need(spice(folder, "comp", comparator_deck(header, netlist)),
                           ["comp_trip_v", "comp_decisions"], "comp")
    if decisions != 14:
        raise BenchError(f"comp: {decisions:.0f} of 14 trials were decided")
    if abs(trip) > 0.039:
        raise BenchError(f"comp: the trip {trip * 1e3:.1f} mV is at the end of the bisection range")

    # Held output of the sample-hold testbench, read 410 and 649.9 us (high code)
    # and 1160 and 1399.9 us (low code) into its run
    hold_seconds = 239.9e-6
    droop_0, droop_1 = model.line_fit([(d3a + d3b) / 2, (d1a + d1b) / 2],
                                      [(d3b - d3a) / hold_seconds, (d1b - d1a) / hold_seconds])

    parameters = {
        "vref": vref, "tau0_h": tau0_h, "tau0_l": tau0_l, "tau1": tau1,
        "par_ratio": (par_h + par_l) / 2, "t_lag": t_lag, "t_gap": 0.0, "leak_0": leak_0, "leak_1": leak_1,
        "c_net": c_net, "tau_preg": 50e-9, "tau_prer": 500e-9, "prer_residue": r_rel - r_end,
        "bin_ratio": cin_bin * 1e-15 / c_net, "vos_track": (vt2 + vt3) / 2, "vos_hold": (vh2 + vh3) / 2,
        "out_floor": out_floor, "droop_0": droop_0, "droop_1": droop_1, "cal_gain": 1.0,
        "comp_offset": -trip, "comp_noise_rms": model_noise.comparator_noise_volts(decision), "comp_kick": 0.0,
    }
    sources = {name: "core run" for name in parameters}
    sources.update({name: "sample-hold run" for name in
                    ("bin_ratio", "vos_track", "vos_hold", "droop_0", "droop_1")})
    sources["out_floor"] = "buffer run, follower with its input 20 mV below VSSA"
    sources.update({
        "t_gap": "not fitted, the break-before-make gap is under 1 ns of a 17 us bit",
        "tau_preg": "not fitted, presets run to completion in 2 and 10 us",
        "tau_prer": "not fitted, presets run to completion in 2 and 10 us",
        "cal_gain": "not fitted, Ccal is taken as settled while CSMP is closed",
        "comp_offset": "comparator trip at 0.4 V, with the charge that CSMP leaves on Ccal",
        "comp_noise_rms": "comparator .noise on its preamplifier phase, an estimate",
        "comp_kick": "not fitted, every trial presets the network after its decision",
    })
    notes = {"par_ratio_h": par_h, "par_ratio_l": par_l,
             "tau0_h_bit": model.tau_from_reads(vref, h_start, h_bit, bit),
             "tau0_l_bit": model.tau_from_reads(0.0, l_start, l_bit, bit),
             "out_noise_uv": model_noise.output_noise_uv(output, c_net),
             "comp_noise_uv": decision["comp_noise_uv"]}

    # tau0 at two more temperatures, for the drift of a fixed word
    for offset in (-DRIFT_KELVIN, DRIFT_KELVIN):
        label = f"{'plus' if offset > 0 else 'minus'}{abs(offset):.0f}k"
        drift = spice(folder, f"core_{label}", drift_deck(header, netlist, temp + offset))
        dv, d1, d2 = need(drift, ["vref_read", "nrc_h1", "nrc_h2"], "drift")
        notes[f"tau0_h_{label}"] = model.tau_from_reads(dv, d1, d2, 10e-6)
    return parameters, sources, notes


# ---- Bench --------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        raise BenchError("no SPICE header or netlist given")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters, sources, notes = fit(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), args.temp)
    params_file = folder / "fitted.params"
    model.write_parameters(params_file, parameters, sources)
    for name in ("tau0_h", "tau0_l", "tau1", "par_ratio", "c_net", "prer_residue", "vos_track", "vos_hold",
                 "comp_offset"):
        print(f"fit_{name} = {parameters[name]:.6g}")
    for name, value in notes.items():
        print(f"fit_{name} = {value:.6g}")

    # Drive resistance difference, reference impedance included, as the bits see it
    r_diff = abs(parameters["tau0_h"] - parameters["tau0_l"]) / parameters["c_net"]
    print(f"r_diff_kohm = {r_diff / 1e3:.4f}")

    binary = build_model(folder)
    codes = list(range(model.FIRST_CODE, model.LAST_CODE + 1))

    # Every code at the word of the model's own search
    rows, word = run_model(binary, folder, "codes", params_file, codes)
    if word is None:
        raise BenchError("the model printed no word")
    static = model.linearity(model.transfer(rows))
    print(f"word_found = {word}")
    print(f"inl_max_lsb = {static['inl_max']:.4f}")
    print(f"dnl_max_lsb = {static['dnl_max']:.4f}")
    print(f"dnl_mid_lsb = {static['dnl_mid']:.4f}")

    # Tdel = 0 at the same word
    rows_nodelay, _ = run_model(binary, folder, "nodelay", params_file, codes, word=word, delay=0, frames=2)
    nodelay = model.linearity(model.transfer(rows_nodelay))
    print(f"inl_nodelay_lsb = {nodelay['inl_max']:.4f}")
    print(f"dnl_nodelay_lsb = {nodelay['dnl_max']:.4f}")

    # Mid-scale DNL of the fixed word with tau0 at the temperature offsets
    mids = {}
    for offset in (-DRIFT_KELVIN, DRIFT_KELVIN):
        label = f"{'plus' if offset > 0 else 'minus'}{abs(offset):.0f}k"
        scale = notes[f"tau0_h_{label}"] / parameters["tau0_h"]
        shifted = dict(parameters, tau0_h=parameters["tau0_h"] * scale, tau0_l=parameters["tau0_l"] * scale)
        shifted_file = folder / f"drift_{label}.params"
        model.write_parameters(shifted_file, shifted, sources)
        rows_drift, _ = run_model(binary, folder, f"drift_{label}", shifted_file, [511, 512], word=word)
        table = model.transfer(rows_drift)
        mids[offset] = (table[512] - table[511]) / static["step"] - 1
    print(f"dnl_mid_drift_lsb_per_k = {abs(mids[DRIFT_KELVIN] - mids[-DRIFT_KELVIN]) / (2 * DRIFT_KELVIN):.4f}")

    # First conversion after a code step of every size, up and down from
    # mid-scale, against the second conversion of the same code
    sizes = [1, 2, 4, 8, 16, 32, 64, 128, 256, 496]
    sequence = []
    for size in sizes:
        sequence += [512, 512 + size if 512 + size <= model.LAST_CODE else model.LAST_CODE, 512, 512 - size]
    rows_steps, _ = run_model(binary, folder, "steps", params_file, sequence, word=word)
    errors = [abs(rows_steps[2 * index][3] - rows_steps[2 * index + 1][3]) / static["step"]
              for index in range(len(sequence))]
    print(f"step_error_max_lsb = {max(errors):.4f}")

    # SNDR with the output noise of one held sample added, and without it
    sndr, _ = model.sndr_db(model.transfer(rows), noise_rms=notes["out_noise_uv"] * 1e-6)
    static_sndr, _ = model.sndr_db(model.transfer(rows))
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_static_db = {static_sndr:.2f}")

    # The model against transistors at the same word
    transistor = spice(folder, "check", conversion_deck(Path(args.header).resolve(),
                                                         Path(args.netlist).resolve(), word))
    v511, v512 = need(transistor, ["v_511", "v_512"], "check")
    release = {int(code): nrc for code, index, _w, _out, nrc in rows if index == 1 and code in (511, 512)}
    match = model.match_lsb(release, {511: v511, 512: v512})
    print(f"transistor_dnl_mid_lsb = {abs((v512 - v511) / LSB_VOLTS - 1):.4f}")
    print(f"match_mid_lsb = {match:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.FitError, model_noise.NoiseError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
