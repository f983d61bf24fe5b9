# jasper-setpoint

jasper-setpoint is a 10-bit relaxation DAC hard macro on SKY130. It sets the 0 to 0.8 V reference of a buck regulator for dynamic voltage scaling. A three-state driver charges a distributed RC network (tau0 near 25 us) for ten bit periods, LSB first, with each bit lasting T = tau0 ln2. After the MSB the driver is held low for Tdel (9 clocks after reset) before it is released, so that the higher-order terms of the distributed resistor decay and the mid-scale DNL error that they cause is suppressed. The network voltage is sampled by the output buffer onto a hold capacitor and driven onto OUT, which carries the 10 pF reference input of the regulator. The period word M is found at a cold wake-up by a foreground search on a comparator and kept through power-down. The macro converts at 4 kS/s from a 100 MHz clock.

The design follows "FPGA-Based Relaxation D/A Converters With Parasitics-Induced Error Suppression and Digital Self-Calibration" (Rubino, Crovetti, Musolino, IEEE Transactions on Circuits and Systems I, 2021), Sections II to IV.

## 1 Block diagram

```
                 VREF (0.8 V)
                   |
  DRVH DRVL  +-----+--------+  XDRV  +------------------+  NRC
  ---------->| redac_driver |------->|   redac_rcnet    |-----+---------------+
  PREG PRER  | 3-state,     |        | 16 x res_high_po |     |               |
  ---------->| presets      |<-------| 16 x MIM, 29 pF  |     |               |
             +--------------+  NRC   +------------------+     |               |
                                                              v               v
  CSMP CMPCLK                                         +--------------+  +--------------+
  --------------------------------------------------->| redac_comp   |  | redac_sh     |<-- TRK HLD OEN
  CMPQ <----------------------------------------------| Ccal 4 pF,   |  | T-switch, Ch,|
                                                      | StrongARM    |  | OUT switch   |--> OUT (10 pF)
                                                      +--------------+  +--------------+
                                                                         BIN |    ^ BOUT
  +------------+  IBP   +-------------------------------------+              |    |
  | redac_bias |------->| redac_buffer: folded cascode with   |<-------------+    |
  +------------+        | input exchange (XCH), Miller stage  |-------------------+
                        +-------------------------------------+

  redac_seq (SystemVerilog): frames, period search, wake-up and power-down
```

## 2 Results

Every figure below comes from `.ci/run` in a fresh clone on commit eed5001 (2026-12-22), which ran `signoff run` on `signoff/redac.toml` and `signoff/redac_core.toml` side by side, unless the row names `make corners` or `make inl-sweep`. The driver and the RC network are simulated as their extracted layouts (capacitance only); the comparator, sample-hold, buffer and bias are transistor schematics with estimated wire loads; the sequencer runs in d_cosim. Model figures come from the real-number model fitted at each corner and sample from runs of those netlists (`scripts/model_bench.py`).

The following table gives the rows of the specification and the worst case over the corners (tt; ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 125 C) and the mismatch samples that each row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mid-scale DNL, 511 to 512, calibrated word, five samples at tt | at most 0.6 LSB | 0.149 LSB | tt, sample 5 | extracted core |
| Mid-scale DNL, stretch, every corner | at most 0.35 LSB | 0.041 LSB | ss_cold | extracted core |
| INL 16 to 1008, five samples at tt | at most 1 LSB | 0.089 LSB | tt, sample 4 | model |
| Model against a transistor run of the extracted core, codes 511 and 512 | at most 0.5 LSB | 0.217 LSB | ff_hot | model and extracted core |
| SNDR stretch, full-scale sine with the output noise estimate | at least 58 dB | 55.37 dB (missed, stretch) | ff_hot | model |
| Whole circuit at typical, gain (V(1008) - V(16)) / 992 LSB | 0.95 to 1.005 | 0.9945 | tt | extracted core |
| Whole circuit, codes 16, 511, 512 and 1008 from the end-point line, five samples at tt | at most 1 LSB | 2.97 LSB (unmet, pending) | tt, sample 5 | extracted core |
| Buffer phase margin, 12.5 mV to 0.8 V, real loads, both input states | at least 55 deg | 63.8 deg | ff_hot | schematic |
| Bias start-up ratio | 0.95 to 1.05 | 1.000 | every corner | schematic |
| Warm wake-up to 0.5 LSB, code 1008 | at most 300 us | 251.8 us | ss_cold | extracted core |
| Analog power-down current, after conversions | at most 0.5 uA | 0.023 uA | ff_hot | extracted core |
| Analog supply current at 4 kS/s, reference included | at most 60 uA | 23.5 uA | tt | extracted core |
| Sequencer self-checking bench on the model | no failure | 0 | once | RTL and model |
| Reset test in Icarus, unknown outputs | none | 0 | once | RTL |
| Stock flow on sky130hd, routing DRC, antenna and unrouted nets | none | 0 | slow and fast | flow |
| Stock flow, worst setup and hold slack at 100 MHz, 5 % derate | at least 0 ns | setup +0.226 ns, hold +0.145 ns | slow (setup), fast (hold) | flow |

The calibrated words were 3472, 4220 and 2840 half clocks at tt, ss_cold and ff_hot, and the model's own search found 3471, 4220 and 2840. With slow transistors and the passives high at 125 C the whole circuit stored 4614 and 4610 half clocks at 1.62 and 1.98 V, with a mid-scale DNL of 0.307 and 0.238 LSB and the four codes within 0.221 and 0.160 LSB of their line. At tt code 16 converts to 12.53 mV, 511 to 397.06 mV, 512 to 397.87 mV and 1008 to 783.24 mV. The gain includes the uniform loss of 0.36 % that Tdel causes. With Tdel = 0 at the same word the mid-scale DNL is 1.64 to 2.01 LSB in the whole circuit over the corners and samples, and the model gives an INL of 1.04 to 1.15 LSB and a largest DNL of 2.03 to 2.26 LSB (`make inl-sweep` on eed5001), which is the parasitic error that the delay removes. A word found at one temperature moves the mid-scale DNL by 0.25, 0.36 and 0.50 LSB per kelvin at ss_cold, tt and ff_hot (model). The output noise of one held sample, estimated from .noise, is 295 to 413 uV rms over the corners, and the comparator's input-referred noise 20 to 41 uV rms (model bench). The INL and DNL curves and the spectrum are in the datasheet.

The project's own rows are given in the following table, from the same run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Tdel over tau1 of the network | at least 5 | 5.89 | ss_cold | extracted |
| R_H - R_L of the driver, reference included | at most 400 Ohm | 110.7 Ohm | ff_hot | extracted |
| Drive resistance difference from the model fit | at most 0.4 kOhm | 0.093 kOhm | tt | model fit on the extracted core |
| Break-before-make gap of the driver | at most 1 ns | 0.76 ns | ss_cold | extracted |
| PRER residue 200 ns after release | at most 20 uV | 6.8 uV | ss_cold | extracted |
| Leakage into NRC, every device on it, NRC and BOUT over the range | at most 100 pA | 60.7 pA | ff_hot | extracted driver and network |
| Comparator decisions at +-0.16 mV | all right | all right | every corner | schematic |
| Hold droop over one frame, eight samples | at most 78 uV | 3293 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| First conversion after a full-scale step, nominal | at most 390 uV | 349.8 uV | ff_hot | schematic |
| First conversion after a full-scale step, eight samples | at most 390 uV | 640.4 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| OUT excursion through a track, nominal | at most 195 uV | 35.1 uV | ff_hot | schematic |
| OUT excursion through a track, eight samples | at most 195 uV | 3301 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| End-point line with five samples at ss_cold and ff_hot | at most 1 LSB | 3.33 LSB (unmet, pending) | ff_hot, sample 5 | extracted core |
| Mid-scale DNL, slow transistors, res and cap high, 125 C, VDDA 1.62 and 1.98 V | at most 0.6 LSB | 0.307 LSB | 1.62 V | extracted core |
| End-point line of the four codes at the same conditions | at most 1 LSB | 0.221 LSB | 1.62 V | extracted core |

The largest open fault is the buffer's random track offset (sigma about 11 mV at tt). The input exchange cancels it in hold, but code 16 still needs the track output to reach 12.5 mV plus the offset, and in hold every junction on the held node sits at the offset, so the droop grows with it. Three attempts (design notes, Section 10) cut the offset sigma to 2.7 mV and met the end-point line on every sample at tt, but they moved OUT at ss_cold and slowed the warm wake-up there to 498 us, so the tree keeps the first design and the rows stand in `signoff/pending` with their records. The model does not reproduce that code-16 error (its buffer is an offset and a floor from a DC run), so its INL reads 0.035 LSB for the sample whose four-code line misses by 2.97 LSB. The effective capacitance at BIN is 7.1 to 7.6 fF, above the 4 fF bound of the architecture (Section 3).

The layouts of the drawn core are in `doc/img/` (`layout_redac_rcnet.png`, `layout_redac_driver.png`), made by `scripts/layout_png.py` from the GDS that `make layout` builds. The plots of the cold wake-up with its conversions and of the warm wake-up at tt (`conv_tt.png`, `wakeup_tt.png`) were made by `scripts/plots.py` from the same run.

## 3 Using the project

The project needs the tools of the machine it was built on: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib (plots only) and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make typ` | typical corner: cold wake-up, period search, codes 16, 511, 512 and 1008, and prints each output |
| `make layout` | builds the drawn core (`build/layout/redac_rcnet.gds`, `build/layout/redac_driver.gds`) from its Magic scripts |
| `make core` | builds the layout, then `signoff run signoff/redac_core.toml`: DRC in KLayout and Magic, netgen LVS, extraction, the network and driver rows, and the core testbench on the extracted netlists |
| `make corners` | conv at tt, ss_cold and ff_hot, nominal and five mismatch samples each, recorded in `doc/results/corners.csv` |
| `make model` | the model bench at tt: fits the model from block runs of the extracted core, the sample-hold and the buffer, runs it over every code, and prints INL, DNL, SNDR and the agreement with transistors |
| `make inl-sweep` | the model bench at every corner with five mismatch samples, recorded in `doc/results/inl_sweep.csv` |
| `make stress` | the device-voltage run at ff_hot: largest terminal voltages and well forward bias of every device in the driver and the sample-hold |
| `make any-network` | the model of any RC network (`CASE=` a case of `tests/cases/networks.toml`, `ARGS=` further options), with and without Tdel (below) |
| `make test` | pytest, the sequencer and word testbenches, the layout, then `signoff run` on every configuration in `signoff/`, side by side |

`make any-network` runs `scripts/any_network.py`, which maps an N-segment RC network and its driver onto the macro model from the modes of the ladder (`redacmeas/network.py`), runs the model with the sequencer over codes 16 to 1008 with Tdel and with Tdel = 0 at one word, and prints the same figures for an exact solution of the ladder as a check. A network is a case of `tests/cases/networks.toml` (`CASE=redac_tt`, `redac_budget` or `paper_40nm`) or is given by `--resistance`, `--capacitance`, `--parasitic`, `--r-high`, `--r-low`, `--segments` and `--delay` in clocks. The default word is the first whose trial H is not below its trial L, as the search stores it without offset; `--word` sets it, and `--exact-word` scales time for networks too fast for the 100 MHz clock. The driver and output path are ideal, so the figures are those of the network alone (model). For `CASE=redac_tt` it printed, on 19bcc4e (model), word 3308, largest DNL 0.188 LSB and INL 0.100 LSB with Tdel, and 1.675 and 0.844 LSB with Tdel = 0 (the ladder: 0.188, 0.100, 1.676 and 0.845 LSB). After a short Tdel the model's error is 2.3 times the ladder's (design notes, 11.5).

CI runs `.ci/run`, which installs the Python packages, checks that the tools are on the path, prints `signoff/pending` and calls `make test`. The crossings of the ranges are run outside CI by `python3 scripts/crossings.py`, which writes `doc/results/crossings.csv`, and the device-voltage run by `make stress` (`benches/stress.sp` with `benches/stress.toml`, design notes, 8.4).

`.ci/run` in a fresh clone on commit 7280535, with an empty HOME and nothing else running on the machine, took 29.6 minutes (1,774 s) of wall time on 8 cores and 187 CPU minutes in all (user and system time of every process it started, read with `/usr/bin/time`), with one ngspice thread a run. `signoff/redac_core.toml` took 169 s beside the other configuration and ended SIGNOFF PASS. `signoff/redac.toml` took 1,733 s, of which the planted faults took 386 s, and ended SIGNOFF OPEN with every failed item on the pending list, and `.ci/run` exited 0. All three planted faults of `signoff/redac.toml` and the one of `signoff/redac_core.toml` were caught. The figures were equal to those of the run on eed5001 that section 2 quotes. On a machine with two cores the same CPU time would take at least 94 minutes, which was not measured. A second `.ci/run` in a fresh clone on 4201ad9, which differs only in documents, gave the same verdicts and the same figures on every failing row (the others were not compared) but took 31.9 minutes (1,915 s) and 207 CPU minutes, so the 30 minutes on 8 cores and 200 CPU minutes that CI aims at are met in one of the two runs and missed by about 5 % in the other.

The runs of each bench took the times in the following table, read from the run folders of that run. These are wall times. Each ngspice run has one thread, so its wall time exceeds its CPU time only while more runs than cores were active, and the flow runs on eight threads.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| `conv`, whole circuit (corners, samples and the two points at ss and 125 C) | 20 | 3.8 to 6.1 | 99.1 |
| `model`, fit and model run | 8 | 2.7 to 3.9 | 27.4 |
| `flow`, stock OpenROAD flow on the sequencer | 1 | 16.0 | 16.0 |
| `sh`, sample-hold | 11 | 0.7 to 1.4 | 11.1 |
| `model` under the planted fault `weak_pullup` | 3 | 3.1 to 3.6 | 9.9 |
| `wakeup` | 3 | 2.3 to 2.8 | 7.5 |
| `core` (`signoff/redac_core.toml`) | 3 | 2.0 to 2.7 | 6.8 |
| `buffer_ac` | 3 | 1.6 to 2.0 | 5.6 |
| `comp` | 3 | 1.2 to 1.3 | 3.7 |
| `driver` (`signoff/redac_core.toml`) | 3 | 0.7 to 0.8 | 2.3 |
| `logic`, also under the fault `search_sign` | 2 | 0.4 to 0.5 | 0.9 |
| `supply` | 1 | 0.7 | 0.7 |
| `startup`, also under the fault `no_startup` | 6 | 0.1 | 0.7 |
| `pdown` | 1 | 0.3 | 0.3 |
| `rcnet` and `leak_nrc` | 4 | under 0.1 | 0.1 |

Device bypass in the conversion and wake-up benches and a 50 ns step cap in the sample-hold bench (design notes, 7.4) cut the conversion runs by a quarter and the sample-hold runs by three quarters. `make corners` took 10.4 minutes and `make inl-sweep` 8.4 minutes on eed5001, each with the machine otherwise idle.

## 4 Layout of the sources

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `redac_top.sp` |
| `layout/` | Magic scripts of the drawn core (`redac_rcnet.tcl`, `redac_driver.tcl`) and `build.sh`, which writes the GDS and a PNG into `build/layout/` |
| `rtl/` | sequencer and period search (`redac_seq.sv`), and the word arithmetic (`redac_word.sv`) |
| `model/` | real-number model of the analog macro (`redac_model.sv`), its run driver with the sequencer (`model_tb.sv`) and nominal parameters for the logic bench |
| `flow/` | configuration, constraints and report script of the stock OpenROAD flow on the sequencer (`scripts/flow.sh` runs it) |
| `benches/` | ngspice decks; `seq_io.inc` and `cosim/redac_host.sv` run the sequencer in d_cosim; `core.sp` is written by `scripts/core_bench.py` |
| `redacmeas/` | measurements on the bench waveforms (Python) |
| `signoff/` | sign-off configurations (`redac.toml`, `redac_core.toml`), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and the model fit, the sequencer's self-checking bench (`logic/seq_bench.sv`), the Icarus reset test, the word testbench, planted faults, and `cases/crossings.toml` |
| `doc/` | datasheet, design review table, design notes, plots, and the records of `make corners`, `make inl-sweep` and the crossings in `doc/results/` |
| `scripts/` | `model_bench.py` (model fit and figures), `logic_bench.sh`, `logic_reset.sh` and `flow.sh` (command benches), `corners.py`, `inl_sweep.py` and `crossings.py` (records), `core_bench.py`, `layout_png.py`, `plots.py` and `model_plots.py` (plots) |
