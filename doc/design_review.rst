.. ------------------------------------------------------------------------------
.. design_review.rst  Review findings on the plan and their cover
.. ------------------------------------------------------------------------------

Design review
=============

1 Review of the plan
--------------------

The plan was reviewed by reading, before any circuit existed, and eleven faults
were found. Each is listed below with the run in this project that covers it,
or plainly with none where no run covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Hold droop at ff_hot: about 20 pA net on the hold node droops 2 pF by 3 LSB over a 245 us hold, and less at code 16 where the junctions have no reverse bias.
     - high
     - Wells of every BIN and Ch switch tied to OUT, minimum diffusions, Ch sized from the diode model.
     - ``sh`` bench (droop at 12.5 mV and 787 mV over 245 us at ff_hot); ``conv`` at ff_hot reads each code at the end of its hold.
   * - R2
     - Buffer bottom range: a PMOS pair with an NMOS mirror cannot follow 12.5 mV, so code 16 is about 1.5 LSB off.
     - high
     - Folded-cascode first stage with the input range below VSSA.
     - ``buffer_ac`` prints the DC error at 12.5 mV, 0.4 V and 0.8 V and the phase margin at each.
   * - R3
     - The stored word drifts with temperature (res_high_po 514 ppm/K, MIM none), about 0.36 LSB/K of mid-scale DNL.
     - high
     - CAL input for a new search, drift stated in the datasheet, background recalibration as the first later mode.
     - None yet. The drift figure belongs to the model and to ``make inl-sweep``, both still pending.
   * - R4
     - The mid-scale DNL budget did not close with a floored search, held-trial kT/C and uncorrected offset.
     - high
     - Dedicated Ccal of 4 pF, threshold taken as M + 1/2, second-order offset term always applied.
     - ``conv`` (mid_dnl, five mismatch samples at tt); ``tests/logic/seq_quick_tb.sv`` checks the corrected word against the ideal one with a 10 mV comparator offset.
   * - R5
     - OUT undefined after power-down, and held trials on OUT during a cold search.
     - medium
     - NRC, BIN, Ch and OUT held at VSSA in power-down; the search uses Ccal; READY rises at the end of the first track.
     - ``conv`` prints ``out_search_max_mv``; ``wakeup`` starts from a discharged output.
   * - R6
     - PMOS switches on the VREF side cannot turn on at ss_cold.
     - high
     - NMOS high side and PRER; R_H - R_L below 0.4 kOhm; PRER settles to 20 uV in 1,000 clocks.
     - ``driver`` bench prints R_H, R_L, their difference and the PRER residue at every corner.
   * - R7
     - Leakage into NRC at ff_hot moves the mid-scale DNL by about 0.5 LSB per nA.
     - high
     - Stacked or thick-oxide PREG and driver pull-down; 100 pA target.
     - ``leak_nrc`` bench at every corner; ``conv`` at ff_hot.
   * - R8
     - No non-overlap from hold to track: 0.2 ns of overlap moves code 511 by 0.5 LSB.
     - high
     - Two clocks with TRK and HLD open at both transitions, break-before-make switch drivers.
     - ``tests/logic/seq_quick_tb.sv`` fails on any overlap of TRK and HLD and on a gap under two clocks.
   * - R9
     - Tdel is invisible to the locked rows, because the trials reproduce codes 511 and 512.
     - high
     - ``conv`` also converts 511 and 512 with Tdel = 0 at the word found with Tdel.
     - ``conv`` prints ``dnl_mid_nodelay_lsb``. The extracted core with and without the delay is pending with the layout.
   * - R10
     - Power-down current: one 10 um pfet_01v8 leaks about 2 uA at 125 C.
     - medium
     - Series pfet_01v8_hvt or nfet_01v8 switches in every branch, no lvt device across a supply.
     - ``pdown`` at ff_hot.
   * - R11
     - Sampling memory was missing from the budgets: 8 fF at BIN moves code 511 by 0.12 LSB after code 16.
     - medium
     - BIN bounded at 4 fF; each code converted twice and the second read.
     - ``conv`` prints ``step_rise_lsb`` and ``step_fall_lsb`` (first against second conversion); ``wakeup``.

2 Second review of the plan
---------------------------

A second reading of the plan found the five cases below. Each was checked in
a short run, and those that held are entered with their fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run that covers it
   * - S1
     - Sampling leaves 1/9 of the old Ccal voltage, so a die with a true word of 3100 decides "too long" at M = 3072 in order B while order A finds 3100. The error pushes both orders the same way and does not cancel.
     - high
     - Fixed in the sequencer. Every held trial starts with CSMP closed while PREG presets the network to ground, so Ccal starts at VSSA. The remaining gain of 8/9 cancels between the orders with the second-order term.
     - ``tests/logic/seq_quick_tb.sv`` searches an ideal network with Ccal charge sharing and a 10 mV offset at tau = 25 us and at tau = 22.36 us (true word 3100), and fails unless the word is within one half clock of the ideal one.
   * - S2
     - Wells tied to OUT forward-bias when the code steps from 1008 to 16 and TRK closes, and charge flows into the floating network (5.4 mV at ff_hot in the first cut of the hold switches).
     - high
     - Fixed. The switch wells of redac_sh go to the rails when HLD falls and return to the buffer output about 1.2 us later. The input-switch well of the buffer goes to VSSA for 1.1 to 1.9 us after the exchange ends.
     - Project row ``sh_step`` (first conversion after steps both ways, ``sh`` bench); ``conv`` prints ``step_rise_lsb`` and ``step_fall_lsb``.
   * - S3
     - OUT drops by the buffer offset during every track at a constant code, and spiked by 24 mV in the whole-circuit run, while READY says that OUT is valid.
     - high
     - Fixed. The buffer drives BOUT, and a switch with a 50 kOhm series resistor connects BOUT to OUT only in settled hold (OEN). OUT keeps its value on the 10 pF load through track.
     - Project row ``sh_out_glitch``; the ``wakeup`` row holds OUT within 0.5 LSB through every later track.
   * - S4
     - The buffer offset appears twice at OUT, and a negative offset asks for an output below VSSA at code 16.
     - high
     - Partly fixed. The buffer exchanges its pair and mirror between track and hold, which leaves 29 to 85 uV of residual offset in hold at tt over five samples. Code 16 still needs the track output to reach 12.5 mV plus the track offset, which fails for a track offset below about -11 mV (sigma about 13 mV). Still open and listed.
     - ``buffer_ac`` prints ``offset_residual_uv`` and ``out_floor_mv``. No row judges INL near code 16 until the model exists.
   * - S5
     - The state of OUT during a search requested by CAL was undefined, and a sequencer that reused the cold search would drop OUT to 0 V.
     - medium
     - Fixed in the sequencer. A requested search starts at the end of a frame with HLD and OEN kept on, so OUT holds the last code. READY falls during the search and rises after the next track.
     - ``tests/logic/seq_quick_tb.sv`` requests a search in operation and fails if READY stays high or HLD, OEN or TRK change during it.
