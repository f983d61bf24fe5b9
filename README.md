# jasper-setpoint

jasper-setpoint is a 10-bit relaxation DAC hard macro on SKY130. It sets the 0 to 0.8 V reference of a buck regulator for dynamic voltage scaling. A three-state driver charges a distributed RC network (tau0 near 25 us) for ten bit periods, LSB first, with each bit lasting T = tau0 ln2. After the MSB the driver is held low for Tdel (8 clocks) before it is released, so that the higher-order terms of the distributed resistor decay and the mid-scale DNL error that they cause is suppressed. The network voltage is sampled by the output buffer onto a hold capacitor and driven onto OUT, which carries the 10 pF reference input of the regulator. The period word M is found at a cold wake-up by a foreground search on a comparator and kept through power-down. The macro converts at 4 kS/s from a 100 MHz clock.

The design follows "FPGA-Based Relaxation D/A Converters With Parasitics-Induced Error Suppression and Digital Self-Calibration" (Rubino, Crovetti, Musolino, IEEE Transactions on Circuits and Systems I, 2021), Sections II to IV.

## 1 Block diagram

```
              VREF (0.8 V)
                |
   DRVH/DRVL  +-+-----------+   XDRV  +---------------+  NRC
  ----------->| redac_driver|-------->|  redac_rcnet  |-----+------------------+
   PREG/PRER  | 3-state,    |<--------| 16 x res_high_po|    |                  |
  ----------->| presets     |   NRC   | 16 x MIM, 32 pF |    |                  |
              +-------------+         +---------------+     |                  |
                                                            v                  v
   CSMP/CMPCLK                                        +-----------+      +-----------+
  --------------------------------------------------->| redac_comp|      | redac_sh  |  TRK/HLD/OEN
   CMPQ <---------------------------------------------| Ccal 4 pF,|      | T-switch, |<------------
                                                      | StrongARM |      | Ch, OUT sw|
                                                      +-----------+      +--+-----+--+
                                                                      BIN  |     ^ BOUT
   +------------+  IBP  +---------------------------------------------+    |     |
   | redac_bias |------>| redac_buffer: folded cascode, Miller, XCH   |<---+     |
   +------------+       +---------------------------------------------+----------+
                                                                              OUT --> 10 pF
   redac_seq (SystemVerilog, VDDD domain): frames, period search, power-down
```

## 2 Results

{{RESULTS}}

## 3 Using the project

The project needs the tools of the machine it was built on: ngspice 45 with d_cosim and vlnggen, Verilator, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands set up and check the project:

```
make typ     # typical corner: cold wake-up, period search, codes 16, 511, 512 and 1008
make test    # pytest, the sequencer smoke test, then signoff run on every configuration in signoff/
```

The targets `make corners`, `make core`, `make model` and `make inl-sweep` belong to later work and stop with a message until they are built. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

{{TIMES}}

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
