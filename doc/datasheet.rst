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
   NRC, BIN, Ch and OUT are held at VSSA. PD ends a frame, a trial or a
   running bit at the next clock and releases the driver. When PD falls the bias is given
   2,000 clocks, during which the buffer tracks the grounded network. With a
   valid word a frame starts at once (warm wake-up), and OUT carries the code
   after about 208 us at tt. Otherwise the period search runs first (cold
   wake-up), with OUT near VSSA. After either wake-up OEN stays open until HLD
   has been closed for 300 clocks, as in every frame, so OUT stays on its load
   at VSSA until the buffer has settled in hold.

3.3 Period search
   The search is a binary search of 12 steps over M from 2048 to 6143 half
   clocks. Because each threshold is taken as M + 1/2, the stored word can
   reach 6144 when both orders end at the top of the range. Each step holds one trial on Ccal and compares it with the other on
   the network. Each trial presets the network for 1,000 clocks, trial H to
   ground and trial L to VREF, and then applies one bit, high for H and low
   for L.
   Before every held trial Ccal is cleared with the network. Order A holds H
   and order B holds L, and the stored word is the mean of the two thresholds,
   each taken as M + 1/2, less (M_A - M_B)^2 ln2 / (8 M), rounded to the
   nearest half clock from 10 fraction bits. A search takes about 1.55 ms at tt (conv in make corners on eed5001,
   extracted core). A search requested by CAL keeps
   HLD and OEN closed, so OUT holds the last code, and READY is low until the
   next track has completed.

4 Characteristics
-----------------

The figures in the following table come from ``.ci/run`` in a fresh clone on
commit eed5001. The driver and the RC network are simulated as their extracted
layouts, the other blocks as schematics with estimated wire loads, and the
model is fitted from runs of those netlists. Least and greatest are over tt,
ss_cold and ff_hot, and over the mismatch samples where a row names them. The
row at ss and 125 C, with res and cap high, covers both ends of VDDA. The last
column gives the source of each row.

======================================  =======  ======  =======  ========  ===========  =========
Figure                                  Limit    Least   Typical  Greatest  Unit         Source
======================================  =======  ======  =======  ========  ===========  =========
Mid-scale DNL, calibrated               0.6      0.012   0.033    0.149     LSB          extracted
Mid-scale DNL, ss, 125 C, 1.62/1.98 V   0.6      0.238            0.307     LSB          extracted
Mid-scale DNL with Tdel = 0                      1.64    1.85     2.01      LSB          extracted
INL, codes 16 to 1008                   1        0.020   0.105    0.105     LSB          model
Model against transistors, 511/512      0.5      0.133   0.149    0.217     LSB          model
SNDR, full-scale sine, output noise     >= 58    55.37   56.41    57.45     dB           model
SNDR, full-scale sine, no noise                  61.65   61.65    61.69     dB           model
Output noise, one held sample                    295     351      413       uV rms       estimate
Comparator noise, input-referred                 20.1    28.6     40.6      uV rms       estimate
End-point deviation, codes 16 to 1008   1        0.026   0.057    3.33      LSB          extracted
Gain, (V(1008) - V(16)) / 992 LSB       >= 0.95          0.9945             tt           extracted
Warm wake-up to 0.5 LSB, code 1008      300      176.6   209.0    251.8     us           extracted
Supply current at 4 kS/s, VREF incl.    60               23.5               uA           extracted
Power-down current, ff_hot              0.5                       0.023     uA           extracted
Buffer phase margin                     >= 55    63.8    68.0     68.4      deg          schematic
Leakage into NRC, ff_hot                100                       60.7      pA           extracted
R_H - R_L of the driver                 400      46      46       111       Ohm          extracted
Break-before-make gap                   1        0.35    0.47     0.76      ns           extracted
Tdel over tau1 of the network           >= 5     5.89    7.62     10.14                  extracted
Hold droop over one frame, nominal      78       1.4     1.4      11.8      uV           schematic
Hold droop, eight samples at ff_hot     78       138.2            3293      uV           schematic
Period word                                      2840    3472     4220      half clocks  extracted
======================================  =======  ======  =======  ========  ===========  =========

The end-point deviation of 3.33 LSB and the hold droop with mismatch are
unmet, and both follow the buffer's track offset (section 7). The SNDR with
the output noise misses the 58 dB stretch line, which gates nothing. The two
noise rows are estimates from .noise, because ngspice has no periodic noise
analysis (section 5). The stored word holds only at the temperature of its
search, and a fixed word moves the mid-scale DNL by 0.25 to 0.50 LSB/K
(section 5). CAL starts a new search.

5 Linearity
-----------

The INL and DNL over codes 16 to 1008 come from the real-number model of the
macro (``model/redac_model.sv``) run with the sequencer over every code, two
frames each, at the word that the model's own search finds. Its parameters
are fitted at each corner and sample from transistor runs of the extracted
core, the sample-hold, the buffer and the comparator
(``scripts/model_bench.py``). The figures in the following table come from
``make inl-sweep`` on commit eed5001, nominal devices and five mismatch
samples at each corner (``doc/results/inl_sweep.csv``, 18 runs in 8.4
minutes). INL and DNL are taken against the line through codes 16 and
1008.

==========================================  ======  =============  =============  =============  ======
Figure (model)                              Limit   tt             ss_cold        ff_hot         Unit
==========================================  ======  =============  =============  =============  ======
INL, codes 16 to 1008                       1       0.022-0.105    0.007-0.055    0.020-0.065    LSB
Largest DNL                                         0.009-0.173    0.010-0.105    0.010-0.093    LSB
INL with Tdel = 0, same word                        1.04-1.15      1.06-1.13      1.05-1.15      LSB
Largest DNL with Tdel = 0                           2.03-2.26      2.11-2.25      2.07-2.26      LSB
First conversion after a code step                  0.117-0.121    0.110-0.115    0.129-0.134    LSB
Mid-scale DNL drift, fixed word                     0.357-0.358    0.251-0.252    0.495-0.496    LSB/K
SNDR, full-scale sine, output noise         >= 58   56.29-56.53    57.26-57.58    55.28-55.43    dB
SNDR, full-scale sine, no noise                     61.65-61.69    61.68-61.70    61.67-61.69    dB
Output noise, one held sample (estimate)            345-358        288-305        409-418        uV rms
Comparator noise (estimate)                         28.1-28.7      19.7-20.2      40.2-40.9      uV rms
Model against transistors, codes 511/512    0.5     0.148-0.153    0.127-0.142    0.213-0.264    LSB
Period word found by the model                      3467-3476      4214-4225      2836-2844      half clocks
==========================================  ======  =============  =============  =============  ======

The largest DNL sits at mid-scale and smaller ones at the other major
transitions (256, 768, 128 and so on), the pattern of a bit period that the
half-clock grid misses by a fraction. Its size follows how far the stored
word falls from the ideal bit period, so it is largest at tt in this run
(0.173 LSB nominal), where the comparator offset moved the model's word to
3471 (figure below). The step rows compare the first conversion
after steps of 1 to 496 codes up and down from code 512 with the second
conversion of the same code. The drift takes tau0 of the high drive at 5 K
below and above the corner from the same core run and keeps the word, so it
is the error of a word found at one temperature and used at another. The
nominal model words are within one half clock of the conv runs of the whole
circuit in the sign-off run (3471, 4220 and 2840 against 3472, 4220 and 2840
at tt, ss_cold and ff_hot).

.. image:: img/inl_dnl.png

The model bench estimates the noise of one held output sample and the
comparator's decision noise from .noise at each corner and sample. The
sample carries kT/Crc of the network at release, the noise that the buffer
leaves on Ch at the end of track, and the noise at OUT in hold. The track
term is the largest, because the buffer's closed-loop band in track is wide
and leaves about ten times kT/Ch on Ch. The figures in the following table
come from the same sign-off run as section 4, on nominal devices.

==========================================  =====  =======  ======  ======
Figure (estimate from .noise)               tt     ss_cold  ff_hot  Unit
==========================================  =====  =======  ======  ======
Output noise, one held sample               351    295      413     uV rms
Comparator noise, input-referred            28.6   20.1     40.6    uV rms
SNDR with the output noise (model)          56.41  57.45    55.37   dB
SNDR without noise (model)                  61.65  61.69    61.69   dB
==========================================  =====  =======  ======  ======

The spectrum of a coherent full-scale sine of 4,096 samples (127 cycles)
through the transfer at tt, with the output noise added as seeded white
samples, is shown below. It is drawn by ``scripts/model_plots.py`` from the
model bench run at tt of the same sign-off run.

.. image:: img/sndr_tt.png

The model does not reproduce every transistor result. Its buffer is an offset
in track and in hold and a floor from a DC run, so it misses the error at
code 16 that the whole circuit shows for one mismatch sample (2.97 LSB at tt,
section 7). The comparator's offset comes from a trip run and its noise from
.noise, while its kickback and the sharing of Ccal are not fitted.

6 Layout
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

7 Limitations
-------------

The buffer's track offset has a sigma of about 11 mV at tt. It cancels in
hold, but code 16 cannot be reached when the track offset is below about -11
mV (one sample of five, 16.9 mV at tt), and in hold the junctions on the held
node sit at the offset, so the droop at ff_hot grows to 3.3 mV a frame in the
worst of eight samples. A design with an offset sigma of 2.7 mV met the
end-point line on every sample at tt but failed the warm wake-up at ss_cold and
is not used. The effective capacitance at BIN is about 7 fF, so the first
conversion after a full-scale step is off by up to 0.45 LSB.

The model takes the buffer as an offset in track and in hold and a floor from
a DC run, so it misses the code-16 error above and reads an INL of 0.035 LSB
for the sample whose four codes miss the line by 2.97 LSB on transistors. The
comparator's kickback and the sharing of Ccal are not fitted. The output
noise estimate, 295 to 413 uV rms for one held sample, is mostly the buffer's
noise frozen on Ch in track, and with it the SNDR is 55.4 to 57.5 dB. With a
short Tdel the model of an arbitrary network reads 2.3 times the error of the
exact ladder, while for this network the two agree within 0.001 LSB. The
device-voltage run at ff_hot (make stress on eed5001, extracted core with the
schematic sample-hold) reads up to 2.22 V in the driver and 2.44 V in the
sample-hold against the 1.98 V supply, and at a warm wake-up a p-well of
the sample-hold forward-biases the BIN junctions by 0.53 V for 180 ns. Every
unmet row stands in the pending list of the project.
