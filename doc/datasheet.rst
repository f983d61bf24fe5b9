.. ------------------------------------------------------------------------------
.. datasheet.rst  jasper-setpoint relaxation DAC datasheet
.. ------------------------------------------------------------------------------

jasper-setpoint datasheet
=========================

1 Description
-------------

jasper-setpoint is a 10-bit relaxation DAC hard macro on SKY130 for the 0 to
0.8 V reference of a buck regulator. A three-state driver charges a 29 pF
MIM capacitor through 16 segments of res_high_po (tau0 near 25 us) for ten bit
periods, LSB first. After the MSB the driver is held low for Tdel before it is
released, which suppresses the parasitic error of the distributed resistor
("FPGA-Based Relaxation D/A Converters With Parasitics-Induced Error
Suppression and Digital Self-Calibration", Section III). The bit period is
found at a cold wake-up by a foreground search on a comparator in two input
orders (same reference, Section IV). The output buffer samples the network
onto a hold capacitor and drives OUT through a switch that is closed only in
settled hold.

2 Pins
------

The analog pins of the macro are listed in the following table.

========  =========  ==========================================================
Pin       Direction  Function
========  =========  ==========================================================
VDDA      supply     analog supply, 1.62 to 1.98 V
VSSA      supply     analog ground
VREF      input      0.8 V reference, charged through the driver
OUT       output     reference output for a 10 pF gate load, 12.5 to 787 mV
========  =========  ==========================================================

The sequencer ports are listed in the following table. All intervals are
counted in clocks of CLK.

===========  =========  =====  ================================================
Port         Direction  Width  Function
===========  =========  =====  ================================================
CLK          input      1      100 MHz clock
RST_N        input      1      asynchronous reset, clears the stored word
CODE         input      10     code, taken at the start of a frame
PD           input      1      power-down request, ends any frame or search
CAL          input      1      requests a period search at the next frame end
WORD_IN      input      13     period word in half clocks
WORD_LOAD    input      1      writes WORD_IN and marks it valid
DELAY_IN     input      5      Tdel in clocks
DELAY_LOAD   input      1      writes DELAY_IN; Tdel is 9 after reset
WORD_OUT     output     13     stored period word in half clocks
WORD_VALID   output     1      the stored word is valid
READY        output     1      OUT carries the code of a completed frame
CMPQ         input      1      comparator decision, through two flip-flops
===========  =========  =====  ================================================

The controls DRVH, DRVL, PREG, PRER, TRK, HLD, OEN, XCH, CSMP, CMPCLK and PDA
run between the sequencer and the analog blocks inside the macro.

3 Operation
-----------

3.1 Conversion frame
   One frame lasts 25,000 clocks (4 kS/s). Its phases are given in the
   following table, where M is the period word in half clocks.

   ==========================  ===========  ===================================
   Phase                       Clocks       Controls
   ==========================  ===========  ===================================
   preset to ground            200          PREG, DRVL
   ten bits, LSB first         10 M/2       DRVH or DRVL for each bit
   Tdel                        9            DRVL
   OUT isolation               2            OEN low, HLD still closed
   non-overlap                 2            TRK and HLD open, XCH low
   track                       500          TRK
   non-overlap                 2            XCH high
   hold, OUT open              300          HLD
   hold, OUT connected         rest         HLD, OEN
   ==========================  ===========  ===================================

   When M is odd the bit boundaries alternate between rising and falling clock
   edges, so every bit lasts exactly M half clocks. A word above about 4,450
   half clocks stretches the frame until its hold has lasted 1,000 clocks, so
   such a word updates below 4 kS/s (3.1 kS/s at 6143).

3.2 Wake-up
   While PD is high PREG and TRK are closed, every bias branch is open and
   NRC, BIN, Ch and OUT are held at VSSA. When PD falls the bias is given
   2,000 clocks, during which the buffer tracks the grounded network. With a
   valid word a frame starts at once (warm wake-up), and OUT carries the code
   after about 208 us at tt. Otherwise the period search runs first (cold
   wake-up), with OUT near VSSA.

3.3 Period search
   The search is a binary search of 12 steps over M from 2048 to 6143 half
   clocks. Each step holds one trial on Ccal and compares it with the other on
   the network. Trial H presets the network to ground and applies one high
   bit; trial L presets it to VREF for 1,000 clocks and applies one low bit.
   Before every held trial Ccal is cleared with the network. Order A holds H
   and order B holds L, and the stored word is the mean of the two thresholds,
   each taken as M + 1/2, less (M_A - M_B)^2 ln2 / (8 M), rounded to the
   nearest half clock from 10 fraction bits. A search takes about 1.4 ms at tt. A search requested by CAL keeps
   HLD and OEN closed, so OUT holds the last code, and READY is low until the
   next track has completed.

4 Characteristics
-----------------

The figures in the following table come from ``.ci/run`` in a fresh clone on
commit c76fc36. The driver and the RC network are simulated as their extracted
layouts, the other blocks as schematics with estimated wire loads. Least and
greatest are over tt, ss_cold and ff_hot, and over the mismatch samples where a
row names them. No figure comes from the model, which is not built.

=====================================  =======  ======  =======  ========  ==========
Figure                                 Limit    Least   Typical  Greatest  Unit
=====================================  =======  ======  =======  ========  ==========
Mid-scale DNL, calibrated              0.6      0.013   0.168    0.267     LSB
Mid-scale DNL with Tdel = 0                     1.64    1.64     2.07      LSB
End-point deviation, codes 16 to 1008  1        0.033   0.116    3.25      LSB
Gain, (V(1008) - V(16)) / 992 LSB      >= 0.95          0.9944             tt
Warm wake-up to 0.5 LSB, code 1008     300      176.4   208.5    251.9     us
Supply current at 4 kS/s, VREF incl.   60               23.5               uA
Power-down current, ff_hot             0.5                       0.023     uA
Buffer phase margin                    >= 55    63.8    68.0     68.4      deg
Hold droop over one frame, nominal     78       0.4     1.4      12.0      uV
Hold droop, eight samples at ff_hot    78       137              3294      uV
Leakage into NRC, ff_hot               100                       60.7      pA
R_H - R_L of the driver                400      46      46       111       Ohm
Break-before-make gap                  1        0.34    0.47     0.76      ns
Tdel over tau1 of the network          >= 5     5.89    7.59     10.14
Period word                                     2839    3471     4220      half clocks
=====================================  =======  ======  =======  ========  ==========

The end-point deviation of 3.25 LSB and the hold droop with mismatch are
unmet; both follow the buffer's track offset (section 6). Output noise has not
been estimated yet. The stored word holds only at the temperature of its
search: res_high_po has a temperature coefficient of about 514 ppm/K and the
MIM none, so a fixed word moves the mid-scale DNL by about 0.36 LSB/K (an
estimate from the kit's coefficient, not a run). CAL starts a new search.

5 Layout
--------

The drawn core is the RC network and the driver with its preset switches.
Both are Magic scripts under ``layout/`` that use the PDK's device generators
and pass DRC in KLayout and Magic and netgen LVS. Their areas are given in the
following table.

=============  ==========  ===================================================
Cell           Area        Contents
=============  ==========  ===================================================
redac_rcnet    34,523 um2  16 res_high_po segments of 107.3 um with a dummy at
                           each end, 16 MIM units of 30 x 30 um in a ring of
                           dummy units, substrate ring
redac_driver   5,233 um2   bootstrapped output stacks side by side, preset
                           switches, sense and enable logic, three boost
                           capacitors, substrate ring
=============  ==========  ===================================================

.. image:: img/layout_redac_rcnet.png

.. image:: img/layout_redac_driver.png

6 Limitations
-------------

The buffer's track offset has a sigma of about 11 mV at tt. It cancels in
hold, but code 16 cannot be reached when the track offset is below about -11
mV (one sample of five, 16.9 mV at tt), and in hold the junctions on the held
node sit at the offset, so the droop at ff_hot grows to 3.3 mV a frame in the
worst of eight samples. A design with an offset sigma of 2.7 mV met the
end-point line on every sample at tt but failed the warm wake-up at ss_cold and
is not used. The effective capacitance at BIN is about 7 fF, so the first
conversion after a full-scale step is off by up to 0.45 LSB. Every unmet row
stands in the pending list of the project.
