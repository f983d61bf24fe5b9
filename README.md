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

Every figure below comes from `.ci/run` in a fresh clone on commit c76fc36 (2026-12-21), which ran `signoff run` on `signoff/redac.toml` and `signoff/redac_core.toml`. The driver and the RC network are simulated as their extracted layouts (capacitance only); the comparator, sample-hold, buffer and bias are transistor schematics with estimated wire loads; the sequencer runs in d_cosim. No model figure exists yet. The run ended SIGNOFF OPEN, so everything that failed stands in `signoff/pending`.

The following table gives the rows of the specification and the worst case over the corners (tt; ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 125 C) and the mismatch samples that each row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mid-scale DNL, 511 to 512, calibrated word, five samples at tt | at most 0.6 LSB | 0.161 LSB | tt, sample 5 | extracted core |
| Mid-scale DNL, stretch, every corner | at most 0.35 LSB | 0.168 LSB | tt | extracted core |
| Whole circuit at typical, gain (V(1008) - V(16)) / 992 LSB | 0.95 to 1.005 | 0.9944 | tt | extracted core |
| Whole circuit, codes 16, 511, 512 and 1008 from the end-point line, five samples at tt | at most 1 LSB | 2.98 LSB (unmet, pending) | tt, sample 5 (code 16 at 16.93 mV) | extracted core |
| Buffer phase margin, 12.5 mV to 0.8 V, real loads, both input states | at least 55 deg | 63.8 deg | ff_hot | schematic |
| Bias start-up ratio | 0.95 to 1.05 | 1.000 | every corner | schematic |
| Warm wake-up to 0.5 LSB, code 1008 | at most 300 us | 251.9 us | ss_cold | extracted core |
| Analog power-down current, after conversions | at most 0.5 uA | 0.023 uA | ff_hot | extracted core |
| Analog supply current at 4 kS/s, reference included | at most 60 uA | 23.5 uA | tt | extracted core |
| INL 16 to 1008, model; model against transistors; SNDR stretch | 1 LSB; 0.5 LSB; 58 dB | not built | | model (pending) |
| Sequencer bench, reset test, flow violations and slack | 0; 0; 0; 0 ns | not built | | pending |

The calibrated words were 3471, 4220 and 2840 half clocks at tt, ss_cold and ff_hot. At tt code 16 converts to 12.54 mV, 511 to 397.14 mV, 512 to 397.79 mV and 1008 to 783.22 mV. The gain includes the uniform loss of 0.36 % that Tdel causes. With Tdel = 0 at the same word the mid-scale DNL is 1.64 to 2.07 LSB over the corners and samples, against at most 0.27 LSB with it (ff_hot, sample 3), which is the parasitic error that the delay removes. The core testbench of the extracted driver and network at each corner's own word (`make core`) shows the same: the DNL at 511/512 is 0.017 LSB with Tdel and 1.81 LSB without at tt (0.024 and 1.88 LSB at ss_cold, -0.010 and 1.68 LSB at ff_hot), while 255/256 and 767/768 move by less than 0.01 LSB. The extracted network has tau0 of 25.0, 30.4 and 22.5 us and tau1 of 11.9, 15.3 and 8.9 ns at tt, ss_cold and ff_hot.

The project's own rows are given in the following table, from the same run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Tdel over tau1 of the network | at least 5 | 5.89 | ss_cold | extracted |
| R_H - R_L of the driver, reference included | at most 400 Ohm | 110.8 Ohm | ff_hot | extracted |
| Break-before-make gap of the driver | at most 1 ns | 0.76 ns | ss_cold | extracted |
| PRER residue 200 ns after release | at most 20 uV | 6.7 uV | ss_cold | extracted |
| Leakage into NRC, every device on it, NRC and BOUT over the range | at most 100 pA | 60.7 pA | ff_hot | extracted driver and network |
| Comparator decisions at +-0.16 mV | all right | all right | every corner | schematic |
| Hold droop over one frame, eight samples | at most 78 uV | 3294 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| First conversion after a full-scale step, nominal | at most 390 uV | 352.9 uV | ff_hot | schematic |
| First conversion after a full-scale step, eight samples | at most 390 uV | 638.9 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| OUT excursion through a track, nominal | at most 195 uV | 35.2 uV | ff_hot | schematic |
| OUT excursion through a track, eight samples | at most 195 uV | 3301 uV (unmet, pending) | ff_hot, sample 8 | schematic |
| End-point line with five samples at ss_cold and ff_hot | at most 1 LSB | 3.25 LSB (unmet, pending) | ff_hot, sample 5 (3.03 LSB at ss_cold, sample 5) | extracted core |

The largest open fault is the buffer's random track offset (sigma about 11 mV at tt). The input exchange cancels it in hold, but code 16 still needs the track output to reach 12.5 mV plus the offset, and in hold every junction on the held node sits at the offset, so the droop grows with it. Three attempts (design notes, Section 10) cut the offset sigma to 2.7 mV and met the end-point line on every sample at tt, but they moved OUT at ss_cold and slowed the warm wake-up there to 498 us, so the tree keeps the first design and the rows stand in `signoff/pending` with their records. The effective capacitance at BIN is 7.1 to 7.6 fF, above the 4 fF bound of the architecture (Section 3).

The layouts of the drawn core are in `doc/img/` (`layout_redac_rcnet.png`, `layout_redac_driver.png`), made by `scripts/layout_png.py` from the GDS that `make layout` builds. The plots of the cold wake-up with its conversions and of the warm wake-up at tt (`conv_tt.png`, `wakeup_tt.png`) were made by `scripts/plots.py` from the same run.

## 3 Using the project

The project needs the tools of the machine it was built on: ngspice 45 with d_cosim and vlnggen, Verilator, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib (plots only) and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make typ` | typical corner: cold wake-up, period search, codes 16, 511, 512 and 1008, and prints each output |
| `make layout` | builds the drawn core (`build/layout/redac_rcnet.gds`, `build/layout/redac_driver.gds`) from its Magic scripts |
| `make core` | builds the layout, then `signoff run signoff/redac_core.toml`: DRC in KLayout and Magic, netgen LVS, extraction, the network and driver rows, and the core testbench on the extracted netlists |
| `make corners` | conv at tt, ss_cold and ff_hot, nominal and five mismatch samples each, recorded in `doc/results/corners.csv` |
| `make test` | pytest, the sequencer and word testbenches, the layout, then `signoff run` on every configuration in `signoff/` |
| `make model`, `make inl-sweep` | later work; they stop with a message |

CI runs `.ci/run`, which installs the Python packages, checks that the tools are on the path, prints `signoff/pending` and calls `make test`. The crossings of the ranges are run outside CI by `python3 scripts/crossings.py`, which writes `doc/results/crossings.csv`, and the device-voltage run by `signoff sim` on `benches/stress.sp` (design notes, 8.4).

That `.ci/run` took 61 minutes of wall time and 368 CPU minutes on 8 cores, one ngspice thread a run, above the 30 minutes that CI aims at. Each whole-circuit conversion run (cold wake-up, search and twelve frames) took 10 to 13 CPU minutes with the extracted core, and the 18 of them (nominal and five samples at each corner) are most of the time; the sample-hold bench with eight samples and the loop-gain bench follow. `signoff/redac_core.toml` took about 4 minutes of it, and `make core` alone in a fresh clone took 5.5 minutes and ended SIGNOFF PASS.

## 4 Layout of the sources

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `redac_top.sp` |
| `layout/` | Magic scripts of the drawn core (`redac_rcnet.tcl`, `redac_driver.tcl`) and `build.sh`, which writes the GDS and a PNG into `build/layout/` |
| `rtl/` | sequencer and period search (`redac_seq.sv`), and the word arithmetic (`redac_word.sv`) |
| `benches/` | ngspice decks; `seq_io.inc` and `cosim/redac_host.sv` run the sequencer in d_cosim; `core.sp` is written by `scripts/core_bench.py` |
| `redacmeas/` | measurements on the bench waveforms (Python) |
| `signoff/` | sign-off configurations (`redac.toml`, `redac_core.toml`), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, the sequencer and word testbenches, planted faults, and `cases/crossings.toml` |
| `doc/` | datasheet, design review table, design notes, plots, and the records of `make corners` and the crossings in `doc/results/` |
| `scripts/` | `corners.py` and `crossings.py` (records), `core_bench.py`, `layout_png.py` and `plots.py` (plots from a sign-off run) |
