# jasper-setpoint

jasper-setpoint is a 10-bit relaxation DAC hard macro on SKY130. It sets the 0 to 0.8 V reference of a buck regulator for dynamic voltage scaling. A three-state driver charges a distributed RC network (tau0 near 25 us) for ten bit periods, LSB first, with each bit lasting T = tau0 ln2. After the MSB the driver is held low for Tdel (8 clocks) before it is released, so that the higher-order terms of the distributed resistor decay and the mid-scale DNL error that they cause is suppressed. The network voltage is sampled by the output buffer onto a hold capacitor and driven onto OUT, which carries the 10 pF reference input of the regulator. The period word M is found at a cold wake-up by a foreground search on a comparator and kept through power-down. The macro converts at 4 kS/s from a 100 MHz clock.

The design follows "FPGA-Based Relaxation D/A Converters With Parasitics-Induced Error Suppression and Digital Self-Calibration" (Rubino, Crovetti, Musolino, IEEE Transactions on Circuits and Systems I, 2021), Sections II to IV.

## 1 Block diagram

```
                 VREF (0.8 V)
                   |
  DRVH DRVL  +-----+--------+  XDRV  +------------------+  NRC
  ---------->| redac_driver |------->|   redac_rcnet    |-----+---------------+
  PREG PRER  | 3-state,     |        | 16 x res_high_po |     |               |
  ---------->| presets      |<-------| 16 x MIM, 32 pF  |     |               |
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

Every figure below comes from one sign-off run, `signoff run signoff/redac.toml` on commit be3766e (2026-12-20), and `.ci/run` in a fresh clone on commit 99f09ed gave the same values; every one is from the schematic: every analog block is transistors with estimated wire loads, and the sequencer runs in d_cosim. No layout is drawn yet, so no figure is extracted, and the model figures do not exist yet. The run ended SIGNOFF OPEN: every built row is met, and the rows that are not built stand in `signoff/pending`.

The following table gives the rows of the specification and the worst case over the corners (tt; ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 125 C).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mid-scale DNL, 511 to 512, calibrated word | at most 0.6 LSB | 0.292 LSB | tt, mismatch sample 2 of 5 | schematic (the row asks for the extracted core, pending) |
| Mid-scale DNL, stretch | at most 0.35 LSB | 0.184 LSB | ff_hot | schematic |
| Whole circuit at typical, gain (V(1008) - V(16)) / 992 LSB | 0.95 to 1.005 | 0.9949 | tt | schematic |
| Whole circuit at every corner, codes 16, 511, 512 and 1008 from the end-point line | at most 1 LSB | 0.093 LSB | ff_hot | schematic |
| Buffer phase margin, 12.5 mV to 0.8 V, 4 to 14 pF, both input states | at least 55 deg | 63.9 deg | ff_hot | schematic |
| Bias start-up ratio | 0.95 to 1.05 | 1.000 | every corner | schematic |
| Warm wake-up to 0.5 LSB, code 1008 | at most 300 us | 252 us | ss_cold | schematic |
| Analog power-down current | at most 0.5 uA | 0.024 uA | ff_hot | schematic |
| Analog supply current at 4 kS/s, reference included | at most 60 uA | 23.5 uA | tt | schematic |
| INL 16 to 1008, model; model against transistors; SNDR stretch | 1 LSB; 0.5 LSB; 58 dB | not built | | model (pending) |
| Sequencer bench, reset test, flow violations and slack | 0; 0; 0; 0 ns | not built | | pending |

The typical conversion converts code 16 to 12.52 mV, 511 to 397.19 mV, 512 to 398.06 mV and 1008 to 783.54 mV, with the period word 3467 found by the search (orders A and B gave 3748 and 3199). The words at ss_cold and ff_hot were 4233 and 2820 (read from the same run's logs). The gain of 0.995 includes the uniform loss of 0.3 % that the 80 ns delay causes. With Tdel = 0 at the same word the mid-scale DNL is 1.62 to 2.08 LSB over the corners and samples, against 0.02 to 0.29 LSB with the delay, which is the parasitic error that the delay removes.

The project's own rows, from the design reviews, are given in the following table, from the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| R_H - R_L of the driver, reference included | at most 400 Ohm | 94 Ohm | ss_cold |
| PRER residue after 1,000 clocks | at most 20 uV | 0.7 uV | ff_hot |
| Break-before-make gap of the driver | at most 1 ns | 0.84 ns | ss_cold |
| Leakage into NRC, every device on it | at most 100 pA | 40.6 pA | ff_hot |
| Comparator decisions at +-0.16 mV | all right | all right | every corner |
| Hold droop over one frame | at most 78 uV | 12.0 uV | ff_hot |
| First conversion after a full-scale step | at most 390 uV | 353 uV | ff_hot |
| OUT excursion through a track at a constant code | at most 195 uV | 35.2 uV | ff_hot |

Known weaknesses, all listed in `signoff/pending`, are these. The buffer's track offset has a sigma of about 13 mV at tt. The input exchange cancels it in hold, but code 16 still needs the track output to reach 12.5 mV plus that offset, so mismatch sample 5 at tt put code 16 at 16.9 mV and its end-point INL at 2.95 LSB; no locked row judges this until the model exists, because function_corners has no mismatch samples. The effective capacitance at BIN is 7.1 to 7.6 fF in the sample-hold bench, above the 4 fF bound of the architecture (Section 3), which is why the first conversion after a full-scale step is off by up to 0.45 LSB. The comparator, buffer and sample-hold benches each have an operating point that ngspice reached only through its transient fallback, as signoff notes.

Plots made by `scripts/plots.py` from the same run are in `doc/img/` (cold wake-up and conversions, and the warm wake-up, both at tt on the schematic).

## 3 Using the project

The project needs the tools of the machine it was built on: ngspice 45 with d_cosim and vlnggen, Verilator, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands set up and check the project:

```
make typ     # typical corner: cold wake-up, period search, codes 16, 511, 512 and 1008
make test    # pytest, the sequencer smoke test, then signoff run on every configuration in signoff/
```

The targets `make corners`, `make core`, `make model` and `make inl-sweep` belong to later work and stop with a message until they are built. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

The sign-off run above took 8.0 minutes of wall time and 54 CPU minutes on 8 cores, one ngspice thread a run. Each whole-circuit conversion run (cold wake-up, search and twelve frames, about 4.4 ms of simulated time) took 200 to 260 s, under the 5 CPU-minute budget; a wake-up run took 160 to 205 s and the supply run 43 s. `make test` adds about 15 s of compilation for the co-simulation library and 20 s for the sequencer smoke test.

## 4 Layout of the sources

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `redac_top.sp` |
| `rtl/redac_seq.sv` | sequencer and period search |
| `benches/` | ngspice decks; `seq_io.inc` and `cosim/redac_host.sv` run the sequencer in d_cosim |
| `redacmeas/` | measurements on the bench waveforms (Python) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, the sequencer smoke test, planted faults |
| `doc/` | datasheet, design review table, design notes, plots |
| `scripts/plots.py` | generates the PNG plots in `doc/img/` from a sign-off run |
