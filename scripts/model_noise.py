#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_noise.py  Output and comparator noise estimates from .noise
# ------------------------------------------------------------------------------
"""Output noise of one held sample and comparator decision noise, estimated
from .noise at signoff's corner. ngspice has no periodic noise analysis, so
both figures are estimates.

Runs from the project root with --dir, --header and --netlist, or as a signoff
command bench ($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# ---- Output path in hold ------------------------------------------------------
HOLD_LEVEL = 0.4
LOAD_FARADS = 10e-12
NETWORK_FARADS = 32e-12
# Below the split frequency a read late in the 245 us hold still shares the
# exchanged devices' noise with its track. The record band starts at 1 Hz, the
# length of a 4096-sample record at 4 kS/s.
HOLD_SECONDS = 245e-6
SPLIT_HZ = 1 / (2 * math.pi * HOLD_SECONDS)
RECORD_HZ = 1.0
TOP_HZ = 1e9

# Buffer devices that the exchange swaps between track and hold, with their models
EXCHANGED = [
    ("xina",   "pfet_01v8_lvt"),
    ("xinb",   "pfet_01v8_lvt"),
    ("xsinka", "nfet_01v8"),
    ("xsinkb", "nfet_01v8"),
    ("xswa",   "nfet_01v8"),
    ("xswb",   "nfet_01v8"),
    ("xcasna", "nfet_01v8"),
    ("xcasnb", "nfet_01v8"),
    ("xtopa",  "pfet_01v8"),
    ("xtopb",  "pfet_01v8"),
]

# ---- Comparator preamplifier --------------------------------------------------
TRIAL_LEVEL = 0.4
WINDOW_START = 0.02
WINDOW_END = 0.5
# Noise slower than the 1.2 ms of both search orders is common to them and
# cancels with the offset
SEARCH_HZ = 1e3
COMP_TOP_HZ = 1e10

OUTPUT_FIGURES = ["out_level_v", "out_temp_c", "hold_farads", "out_hf_uv", "track_uv",
                  "out_lf_uv", "out_lf_exchanged_uv", "ro_noise_uv"]
COMP_FIGURES = ["t_integrate_ns", "comp_band_mhz", "comp_noise_uv"]
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


# ---- Decks --------------------------------------------------------------------

def output_noise_deck(header, netlist):
    """Sample-hold, buffer and bias in hold at mid-scale, OEN closed onto the
    50 kOhm resistor and 10 pF."""
    exchanged = []
    for name, model in EXCHANGED:
        exchanged.append(f"let part = -1\n"
                         f"let part = onoise_total.m.xbuf.{name}.msky130_fd_pr__{model}\n"
                         f"if part < 0\n  let missing = 1\nend\n"
                         f"let exchanged_sq = exchanged_sq + part * part")
    return f"""* model noise of the output path in hold
.include {header}
.include {netlist}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdda   vdda  0     {{vdd}}
vpd    pds   0     0
vtrk   trks  0     0
vhld   hlds  0     {{vdd}}
voen   oens  0     {{vdd}}
vxch   xchs  0     {{vdd}}
rpd    pds   pd    1k
rtrk   trks  trk   1k
rhld   hlds  hld   1k
roen   oens  oen   1k
rxch   xchs  xch   1k

* ------------------------------------------------------------------------------
* Network stand-in
* ------------------------------------------------------------------------------
* The source resistor is noiseless because the network's own noise is counted
* as kT/Crc.
vnrc   nrcs  0     dc {HOLD_LEVEL} ac 1
rnrc   nrcs  nrc   1k noisy=0
cnet   nrc   0     32p

* ------------------------------------------------------------------------------
* Sample and hold, buffer, bias and load
* ------------------------------------------------------------------------------
xsh    vdda  0     nrc bin bout out trk hld oen pd redac_sh
xbuf   vdda  0     bin bout bout ibp pd xch redac_buffer
xbias  vdda  0     ibp pd redac_bias
cload  out   0     {LOAD_FARADS:g}

* The held charge on Ch has no DC path, so the operating point is set through
* 1e12 H, which is open at every frequency of the analysis.
vheld  held  0     {HOLD_LEVEL}
lheld  held  xsh.ch 1e12

* KLU breaks .noise
.options reltol=1e-4 sparse

.control
set num_threads=1
op
let out_level_v = v(out)
let out_temp_c = @rxch[temp]
let supply = v(vdda)
set supply_v = "$&supply"
let hold_farads = @c.xsh.xch1.c1[capacitance] + @c.xsh.xch2.c1[capacitance]
echo "out_level_v = $&out_level_v"
echo "out_temp_c = $&out_temp_c"
echo "hold_farads = $&hold_farads"

* Each analysis runs alone, so that its figures are read from noise2 and a
* failed run leaves the sentinel of -1
* Record band below the split frequency, with the share of the exchanged devices
destroy all
let out_lf_uv = -1
let out_lf_exchanged_uv = -1
noise v(out) vnrc dec 20 {RECORD_HZ:g} {SPLIT_HZ:.4g} 1
setplot noise2
let out_lf_uv = onoise_total * 1e6
let missing = 0
let exchanged_sq = 0
{chr(10).join(exchanged)}
if missing = 0
  let out_lf_exchanged_uv = sqrt(exchanged_sq) * 1e6
end
echo "out_lf_uv = $&out_lf_uv"
echo "out_lf_exchanged_uv = $&out_lf_exchanged_uv"

* Split frequency to beyond the output pole
destroy all
let out_hf_uv = -1
let ro_noise_uv = -1
noise v(out) vnrc dec 20 {SPLIT_HZ:.4g} {TOP_HZ:g} 1
setplot noise2
let out_hf_uv = onoise_total * 1e6
let ro_noise_uv = onoise_total_r.xsh.xro.rbody * 1e6
echo "out_hf_uv = $&out_hf_uv"
echo "ro_noise_uv = $&ro_noise_uv"

* Track, for the noise that the end of the track freezes on Ch. The held level
* follows BOUT, so that no current flows through 1e12 H.
alter vtrk dc = $supply_v
alter vhld dc = 0
alter voen dc = 0
alter vxch dc = 0
op
let track_level = v(bout)
set track_level_v = "$&track_level"
alter vheld dc = $track_level_v
destroy all
let track_uv = -1
noise v(xsh.ch) vnrc dec 20 {SPLIT_HZ:.4g} {TOP_HZ:g}
setplot noise2
let track_uv = onoise_total * 1e6
echo "track_uv = $&track_uv"
.endc
.end
"""


def comparator_fixture(suffix, step, clock):
    """The comparator as its bench drives it: PD released at 0.5 us, Ccal reset
    at 0 V and sampled at the trial level until 4 us, NRC moved by step at
    4.2 us through 10 kOhm onto 32 pF, CLK from the PWL points given, and the
    next stage on Q. Names end in suffix, so two fixtures can share a deck."""
    x = suffix
    return f"""vpd{x}    pds{x}    0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.5002u 0)
vcsmp{x}  csmps{x}  0 pwl(0 {{vdd}} 4u {{vdd}} 4.0002u 0)
vclk{x}   clks{x}   0 pwl({clock})
rpd{x}    pds{x}    pd{x}   1k
rcsmp{x}  csmps{x}  csmp{x} 1k
rclk{x}   clks{x}   clk{x}  1k
vnrc{x}   src{x}    0 pwl(0 0 1.5u 0 1.6u {TRIAL_LEVEL} 4.2u {TRIAL_LEVEL} 4.3u {{{TRIAL_LEVEL} + {step}}})
rsrc{x}   src{x}    nrc{x}  10k
cnet{x}   nrc{x}    0       32p
xcmp{x}   vdda      0       nrc{x} csmp{x} clk{x} q{x} pd{x} redac_comp
xldn{x}   ql{x}     q{x}    0    0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldp{x}   ql{x}     q{x}    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cldq{x}   q{x}      0       10f
"""


def comparator_noise_deck(header, netlist):
    """StrongARM input noise in its integration phase, weighted by the window
    that a transient of the same block measures."""
    return f"""* model noise of the comparator preamplifier
.include {header}
.include {netlist}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdda   vdda  0     {{vdd}}
vlow   low   0     0
vhigh  high  0     {{vdd}}

* ------------------------------------------------------------------------------
* Decision transient, for the integration window
* ------------------------------------------------------------------------------
* Ccal reset at 0 V and sampled at the trial level, then NRC moves 0.16 mV and
* CLK rises at 7 us
{comparator_fixture("t", "0.16e-3", "0 0 7u 0 7.0002u {vdd}")}
* ------------------------------------------------------------------------------
* Integration phase for .noise
* ------------------------------------------------------------------------------
* CLK high, CSMP low. The source resistor is noiseless because the network's
* own noise is counted as kT/Crc.
rpd    low    pd    1k
rcsmp  low    csmp  1k
rclk   high   clk   1k
vnrc   nrcs   0     dc {TRIAL_LEVEL} ac 1
rnrc   nrcs   nrc   1k noisy=0
xcmp   vdda   0     nrc csmp clk q pd redac_comp
xldn   ql     q     0    0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldp   ql     q     vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cldq   q      0     10f

* The held trial on Ccal and the integrating nodes at the middle of the window
* have no DC path, so they are set through 1e12 H, open at every frequency of
* the analysis.
vcal   cal    0     {TRIAL_LEVEL}
lcal   cal    xcmp.ccal 1e12
vmid   mid    0     {(WINDOW_START + WINDOW_END) / 2:g}
lxa    mid    xcmp.xa 1e12
lxb    mid    xcmp.xb 1e12

* KLU breaks .noise
.options reltol=1e-4 sparse

.control
set num_threads=1
op
noise v(xcmp.xa, xcmp.xb) vnrc dec 50 {SEARCH_HZ:g} {COMP_TOP_HZ:g}

* Window from xb at {WINDOW_START:g} V to {WINDOW_END:g} V. The transient starts from initial
* conditions, because from the operating point of the held copy the first
* time step collapsed.
save v(xcmpt.xb)
tran 1n 8u uic
let t_start = -1
let t_end = -1
meas tran t_start when v(xcmpt.xb)={WINDOW_START:g} rise=1 from=7u
meas tran t_end when v(xcmpt.xb)={WINDOW_END:g} rise=1 from=7u
let window = -1
if t_start > 0 & t_end > t_start
  let window = t_end - t_start
end
set window_s = "$&window"

* Input density through the sinc of the integration window
setplot noise1
let t_integrate_ns = $window_s * 1e9
let comp_band_mhz = -1
let comp_noise_uv = -1
if $window_s > 0
  let phase = pi * frequency * $window_s
  let weight = sin(phase) / phase
  let density = inoise_spectrum * inoise_spectrum * weight * weight
  let variance = integ(density)
  let comp_noise_uv = sqrt(variance[length(variance) - 1]) * 1e6
  let comp_band_mhz = 0.5 / $window_s / 1e6
end
echo "t_integrate_ns = $&t_integrate_ns"
echo "comp_band_mhz = $&comp_band_mhz"
echo "comp_noise_uv = $&comp_noise_uv"
.endc
.end
"""


# ---- Figures ------------------------------------------------------------------

def parse_figures(text, names):
    """Figures printed as NAME = VALUE, the last of each name. A missing,
    garbled, negative or nan figure is an error."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise NoiseError(f"{name} was not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise NoiseError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{name} = {printed[name]}")
        if value < 0 and name != "out_temp_c":
            raise NoiseError(f"{name} = {printed[name]} is negative, so it was not measured")
        figures[name] = value
    return figures


def parse_output_noise(text):
    figures = parse_figures(text, OUTPUT_FIGURES)
    if abs(figures["out_level_v"] - HOLD_LEVEL) > 0.05:
        raise NoiseError(f"OUT sits at {figures['out_level_v']:.4f} V in hold, not near {HOLD_LEVEL} V")
    if figures["hold_farads"] <= 0:
        raise NoiseError("the hold capacitance was not read")
    if figures["out_lf_exchanged_uv"] > figures["out_lf_uv"] * (1 + 1e-6):
        raise NoiseError("the exchanged devices make more noise than the whole output")
    return figures


def parse_comparator_noise(text):
    figures = parse_figures(text, COMP_FIGURES)
    if figures["t_integrate_ns"] <= 0 or figures["comp_noise_uv"] <= 0:
        raise NoiseError("the comparator window or noise was not measured")
    return figures


# ---- Estimates ----------------------------------------------------------------

def kt_c_volts(farads, celsius):
    """rms voltage that a switch leaves on a capacitor, sqrt(kT/C)."""
    if farads <= 0:
        raise NoiseError(f"capacitance {farads} F")
    kelvin = celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise NoiseError(f"temperature {celsius} C")
    return math.sqrt(BOLTZMANN * kelvin / farads)


def output_noise_terms(figures, network_farads=NETWORK_FARADS):
    """Terms of one held sample in uV rms, each independent of the others.
    The sample carries the network noise frozen at release (kT/Crc), the track
    noise frozen on Ch, which .noise of the track gives with the switch's own
    kT/Ch in it, and the hold noise at OUT. Below the split frequency the
    exchanged devices' noise cancels between track and hold, as their offset
    does, and every other device's noise adds in both phases."""
    celsius = figures["out_temp_c"]
    load_uv = kt_c_volts(LOAD_FARADS, celsius) * 1e6
    if figures["ro_noise_uv"] < 0.5 * load_uv:
        raise NoiseError(f"the 50 kOhm poly resistor gives {figures['ro_noise_uv']:.3g} uV at OUT, "
                         f"against about {load_uv:.3g} uV for kT/10pF, so it makes no noise")
    other_sq = max(figures["out_lf_uv"] ** 2 - figures["out_lf_exchanged_uv"] ** 2, 0.0)
    return {
        "network": kt_c_volts(network_farads, celsius) * 1e6,
        "track": figures["track_uv"],
        "hold": figures["out_hf_uv"],
        "low_band": 2 * math.sqrt(other_sq),
    }


def output_noise_uv(figures, network_farads=NETWORK_FARADS):
    """rms output noise of one held sample, an estimate."""
    terms = output_noise_terms(figures, network_farads)
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def comparator_noise_volts(figures):
    """comp_noise_rms of the model, at the comparator input."""
    return figures["comp_noise_uv"] * 1e-6


# ---- Runs ---------------------------------------------------------------------

# The kit's models need the HSPICE compatibility mode and load only without
# the model check, which stops on a negative Pclm at ss_cold
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def spice(folder, name, text):
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise NoiseError("ngspice was not found") from None
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck.name}, see {log}")
    return log.read_text(errors="replace")


def run(folder, header, netlist, network_farads=NETWORK_FARADS):
    """Both decks at the corner of the header; figures in uV and ns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = parse_output_noise(spice(folder, "noise_out", output_noise_deck(header, netlist)))
    comparator = parse_comparator_noise(spice(folder, "noise_comp", comparator_noise_deck(header, netlist)))
    terms = output_noise_terms(output, network_farads)
    result = {"out_noise_uv": output_noise_uv(output, network_farads),
              "comp_noise_uv": comparator["comp_noise_uv"]}
    result.update({f"out_{name}_uv": value for name, value in terms.items()})
    result["kt_ch_uv"] = kt_c_volts(output["hold_farads"], output["out_temp_c"]) * 1e6
    result.update({"hold_pf": output["hold_farads"] * 1e12, "out_temp_c": output["out_temp_c"],
                   "out_lf_total_uv": output["out_lf_uv"], "ro_noise_uv": output["ro_noise_uv"],
                   "t_integrate_ns": comparator["t_integrate_ns"],
                   "comp_band_mhz": comparator["comp_band_mhz"]})
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model_noise"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--network-farads", type=float, default=NETWORK_FARADS)
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        raise NoiseError("no SPICE header or netlist given")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise NoiseError(f"{path} does not exist")
    result = run(Path(args.dir).resolve(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                 args.network_farads)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except NoiseError as error:
        print(f"noise estimate failed: {error}")
        sys.exit(1)
