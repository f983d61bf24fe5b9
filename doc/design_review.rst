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

3 Review of the first whole circuit
-----------------------------------

The first whole circuit was reviewed in three parts: the architecture change
that the plan did not have (the output switch OEN and the input exchange XCH),
every netlist, bench and measurement, and the waveforms of the conversion
bench at the three corners. The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run that covers it
   * - C1
     - Hold droop follows the buffer's track offset: with eight mismatch samples at ff_hot the droop was 137 to 3294 uV against 78 uV, the OUT excursion up to 3301 uV and the first conversion after a step up to 639 uV.
     - high
     - Open after three attempts (design notes, 10). Less offset (sigma 10.9 to 2.7 mV), Ch of 8 pF and stacked held-node switches brought the droop to 23 to 293 uV over eight samples, two still over 78 uV, and the same attempts failed the warm wake-up at ss_cold, so the tree keeps the first design. The fix left is a guard drive that follows Ch, an architecture change that needs its own review and is not built.
     - Project rows ``sh_droop``, ``sh_out_glitch_mismatch`` and ``sh_step_mismatch``, eight mismatch samples at ff_hot.
   * - C2
     - Code 16 clips for about one die in five: the track output must reach 12.5 mV plus the track offset. Sample 5 put code 16 at 16.9 to 17.5 mV at every corner (about 3 LSB of end-point INL).
     - high
     - Open after three attempts (design notes, 10). A 16/3 um pair in its own well, larger sinks and mirror cut the offset sigma to 2.7 mV and put code 16 within 0.19 LSB of the line on every sample at tt, but moved OUT at ss_cold (824.7 mV for code 1008) and slowed the warm wake-up there to 498 us, so the tree keeps the first design and the rows stand in the pending list.
     - Locked row ``function_corners`` (five samples at tt) and project row ``function_corners_mismatch`` (five samples at ss_cold and ff_hot); ``make corners`` records every sample in ``doc/results/corners.csv``.
   * - C3
     - The PRER residue row read NRC 0.1 ns into the PRER edge, while the switch was still closed.
     - high
     - The row reads NRC 200 ns after PRER falls and prints nothing unless the pin is low and NRC is still. The release step (51 to 74 uV on the extracted driver) is taken back by a PMOS capacitor on NRC whose diffusions and well are on the late enable, which leaves 1.0 to 6.7 uV.
     - Row ``driver_prer_residue`` on the extracted driver in ``signoff/redac_core.toml``.
   * - C4
     - buffer_ac kept the worst margin with a placeholder that a negative margin could equal, and used lumped loads.
     - high
     - The worst margin is picked in ``redacmeas/buffer_ac.py`` from one line for each level, input state and load, and a missing or garbled case fails. The loads are 4, 10 and 14 pF, Ch through its switch in track, BOUT with the wells alone in hold before OEN, and 10 pF behind the output switch and its 50 kOhm after OEN. The control nets carry pin capacitance, which ended a time-step failure at ff_hot.
     - ``buffer_pm``; ``tests/test_buffer_ac.py``.
   * - C5
     - The search decisions depended on the time step: reltol 1e-5 found 3466 where 1e-4 found 3467.
     - medium
     - The word is rounded to nearest (C6). A run pair at tt with reltol 1e-4 and 1e-5 found the same word, 3312 (orders 3601/3599 and 3039/3040), and mid-scale DNL of 0.124 and 0.092 LSB, so CI stayed at 1e-4. On the drawn core reltol 1e-4 was one half clock from reltol 1e-5 (3471 against 3472); with device bypass it finds 3472 and a mid-scale DNL within 0.01 LSB of the tighter runs, so conv and wakeup run with bypass (design notes, 7.4). A dummy that reduced the Ccal injection three- to twentyfold raised the Ccal droop at ff_hot to 91 uV in 40 us and was dropped, so the injection itself is unchanged and listed.
     - Recorded runs (design notes, 7.3 and 7.4); listed in the pending list as ``search_injection``.
   * - C6
     - The word arithmetic was biased: ln2 as 177/256 and a truncated quotient.
     - medium
     - A sequential unit (redac_word.sv) with ln2 to 16 bits and a quotient rounded to 2^-10 half clock.
     - ``tests/logic/word_tb.sv``: every threshold from 2048 to 6143 with differences of both signs, against the exact formula.
   * - C7
     - The wake-up time was 0 when OUT never left the band, and power-down was measured only from reset.
     - medium
     - Wake-up fails unless OUT stayed within 4 LSB of VSSA before the warm wake-up and then moved; pdown enters power-down after two conversions of code 1008 and checks that OUT was high.
     - ``wakeup`` and ``pdown`` rows; ``tests/test_redacmeas.py``.
   * - C8
     - The conv measurement tests did not pin which conversion or which instant is read.
     - medium
     - A test record with a droop slope and first conversions 0.5 LSB off; reading the first of a pair or 100 us earlier fails it.
     - ``tests/test_redacmeas.py::test_conv_reads_second_conversion_at_end_of_hold``.
   * - C9
     - leak_nrc held BOUT at 0.4 V, and missed the -57.8 pA case.
     - medium
     - Every pair of NRC and BOUT at 12.5 mV, 0.4 V and 0.787 V.
     - Row ``leak_nrc`` at ff_hot.
   * - C10
     - Tdel margin: tau1 13.2 ns at ss_cold on the schematic, before extraction.
     - medium
     - The network is drawn with 30 um MIM units and 107.3 um segments tuned to the extracted tau0. Tdel after reset is raised from 8 to 9 clocks, because the crossing with res and cap high at ff and 125 C gives tau1 16.7 ns.
     - Row ``rcnet_tdel_ratio`` (Tdel over tau1, at least 5) in ``signoff/redac_core.toml``; the ``core`` bench prints tau1 and the ratio; the crossings table in the design notes.
   * - C11
     - Bootstrapped gates over thin-oxide devices and forward-biased precharge wells were bounded by no row.
     - medium
     - A device-voltage run prints the largest terminal voltages and body forward bias of every device in the driver and the sample-hold. It found the gate-discharge cascode nodes of the driver floating to 4 to 5.7 V, and keepers to VDDA now hold them at 2.0 to 2.1 V.
     - ``make stress`` (``benches/stress.sp`` with ``redacmeas/stress.py``) at ff_hot, recorded in the design notes (8.4); listed as ``device_voltages`` while figures above the supply remain.
   * - C12
     - The search covered words up to 6143 but a frame held only about 4797, and the frame doubled above that.
     - low
     - A frame stretches until its hold has lasted 1,000 clocks.
     - ``tests/logic/seq_quick_tb.sv`` loads 2048 and 6143 and checks bit lengths, hold and frame period.

4 Finding after the reviews
---------------------------

The case below was found by a run outside the corners, after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run that covers it
   * - C13
     - Slow transistors at 125 C: the tie leaked microamperes into NRC and PREG left 0.94 mV on trial H (DNL 3.89, 0.92 LSB).
     - high
     - Tie and precharge switches at L 0.8 um, trial presets 1,000 clocks.
     - ``mid_dnl_ss_hot``, ``function_ss_hot``.
