.. ------------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design notes
============

Each note below records a failure met while the first cut of a block was
designed, its cause and the fix. Figures come from the block benches at the
corner named, on the schematic.

1 Driver and preset switches
----------------------------

1.1 NMOS high side in an isolated p-well
   With its gate at VDDA the device gets 0.82 V of gate drive at ss_cold and
   needs about 50 um of width for 400 Ohm, which leaks nanoamperes at ff_hot.
   Both sides were made bootstrapped thin NMOS stacks with their bodies on
   VSSA. The high-side boost capacitor sits on VREF and the low-side one on
   VSSA, so both see about 0.92 VDDA of gate drive and their on-resistances
   track across corners.

1.2 PRER gate stress
   Bootstrapping PRER from VREF put 2.64 V across a thin gate when NRC started
   from 0 V. The bottom plate of its boost capacitor now follows NRC.

1.3 Step on NRC when the PRER follower opened
   Plate charge leaked through the follower and stepped NRC by 170 to 420 uV.
   The follower now opens on the enable, before a late enable pulls the plate
   down. The remaining channel-charge step is 20 to 45 uV (listed in the
   pending list against the 20 uV residue line of the budget).

1.4 Break-before-make gap of 2.3 ns at ss_cold
   The high-side sense inverter was skewed the wrong way. It now has a strong
   thick-oxide pull-up, and the low side uses a thin sense. The gap is 0.36 to
   0.84 ns over the corners.

1.5 Static current of 0.76 uA at ff_hot
   A standard PMOS in the low-side sense had its gate 8 % below VDDA. It is now
   an hvt device.

1.6 Boosted gate droop at ff_hot
   Leakage through the gate pull-down moved R_H by 45 Ohm in 28 us. The
   pull-down was lengthened to 0.35 um, which leaves 14 Ohm.

1.7 Leakage into NRC of 80 pA at ff_hot
   The output stacks used L = 0.15 um and full diffusions. L = 0.18 um,
   uncontacted middle diffusions and shared XDRV and NRC diffusions bring the
   driver to 34 pA. The figure assumes that the layout shares those diffusions.

1.8 Bench artefacts
   R_L read 3.57 kOhm at ff_hot from trapezoidal ringing in the current of the
   0 V measuring source, so the driver bench uses gear integration and 0.2 us
   averages. tau read 43 us at ss_cold because the test step was shorter than
   the crossing time; the step is now 30 us.

2 Comparator
------------

2.1 Ccal droop through an isolated p-well
   The p-well to deep n-well junction of the inner switch leaked about 15 pA
   at ff_hot and moved Ccal by 610 uV in 40 us. The middle node of the switch is
   tied to VDDA while it is open, and a p+ dummy junction on Ccal cancels the
   leakage of the n+ junction in the kit model. The droop is 0.7 uV in 40 us.
   Without the dummy it would be about 75 uV, so the cancellation depends on
   the kit model.

2.2 Ccal coupling in reset
   The floating tail followed NRC and coupled 38 uV into Ccal through the gate
   capacitance of the pair. The tail is reset to VSSA.

2.3 Decision time of 2.9 us at ss_cold
   The latch engages only once the pair drains reach Vtp + Vtn, about 1.45 V at
   1.62 V and -40 C. lvt cross-coupled devices, twice the tail current and a
   40 um pair bring it to 1.3 us, inside the 4 us of CMPCLK.

2.4 Leakage runs masked by gmin
   The default gmin of 1 pS added about 2.4 pA per node. The leakage runs set
   gmin to 1e-15 after every reset, because reset restores the option.

3 Sampling switches and hold capacitor
--------------------------------------

3.1 Kit diode models on a switching well
   The pw2dn and ps2dn diodes stopped ngspice with a time step too small. The
   well capacitance is an estimated capacitor, and the well leakage flows into
   OUT rather than into BIN or Ch.

3.2 Hold droop with transmission gates
   Six junctions on BIN and Ch drooped 167 uV per frame at ff_hot. One NMOS row
   with BIN and Ch each on a shared diffusion gives 78 uV, at a buffer offset
   of 2 mV. The droop grows by about 39 uV per mV of offset, which the pending
   list carries with the buffer offset.

3.3 Forward-biased wells on a large code step
   With the wells tied to OUT, a step from 787 mV to 12.5 mV forward-biased the
   switch junctions by 0.62 to 0.68 V and moved the first conversion by 5.4 mV
   at ff_hot. The wells now go to the rails when HLD falls and return to OUT
   about 1.2 us later (1.55 us at ss_cold), so the first conversion after the
   step is within 163 uV.

3.4 BIN kicked in the non-overlap gap
   When the wells were switched with TRK, the opening hold switch kicked the
   floating BIN 130 to 320 mV below its well. The wells now switch on the
   falling edge of HLD instead.

3.5 Power-down current of 18 nA at ss_cold
   The ss model of an hvt PMOS at L = 0.5 um leaks 18 nA. L = 1 um gives 6 pA.

4 Buffer and bias
-----------------

4.1 Input wells on the common source
   At ff_hot and 12.5 mV the gate-source voltage of the input pair is only
   0.26 V, which left no headroom for the pair and the current sinks. The
   first-stage gain fell to 50 dB. The input wells now sit on VDDA, whose body
   effect adds about 0.25 V at the bottom of the range.

4.2 Cascode bias that did not track
   A long-diode NMOS cascode bias left the fold node at 83 mV at ss_cold. A
   replica cascode diode on res_high_po carrying the bias current now sets it.

4.3 Power-down switches that starved the branches
   Series switches between the PMOS and the NMOS diode, at about 0.8 V,
   starved the bias branches at ss_cold. They were moved to the NMOS sources.

4.4 Slow settling
   With the tail current equal to the sink current the cascode branch cut off
   while slewing, which gave 9 % overshoot and 4 to 5 us of settling. 3 uA
   sinks, a 20 uA output source, 1.1 pF of Miller capacitance and a 37 kOhm
   zero resistor settle a full-scale step into 14 pF in 1.5 to 3.2 us.

4.5 Start-up pull-up
   The model failed at L = 20 um at ss_cold, and a plain long pull-up drew 0.2
   to 0.4 uA. A 0.42/19 um device gated by the core, with a 1/0.5 um hvt
   switch, draws about 40 nA at tt.

4.6 Loop-break element too small
   A 1 kH and 1 F loop break shunted the high-impedance output at low
   frequency and gave wrong margins. buffer_ac uses 1e12 H and 1e3 F, with the
   phase referred to 1 mHz.

4.7 Start from leakage alone
   The weak-inversion core starts from leakage at tt after 26 us and at ff_hot
   within 2 us, without its start-up device. The start-up bench therefore
   reads the bias 20 us after PD falls, which is the bias allowance of the
   sequencer.

5 Sequencer and co-simulation
-----------------------------

5.1 Late edges from d_cosim
   With its default 1 ns output delay, d_cosim found an output event only
   after the analog step had passed it, and edges into an RC load came up to
   several nanoseconds late, by an amount that changed from edge to edge. Every sequencer output now leaves d_cosim
   with a fixed 1 us delay and the analog step is capped at 0.5 us, so each
   edge is issued at its exact digital time plus 1 us. The comparator decision
   is read 4 us after CMPCLK rises, well after the delayed edge.

5.2 Race between the bench host and the sequencer
   The bench host changed DELAY_LOAD on the same rising edge at which the
   sequencer sampled it, and the load was lost. The host now changes its
   inputs on falling edges.

5.3 Hold capacitor drained by gmin
   In the whole-circuit runs at ss_cold Ch fell by 2 uV/us in hold, where the
   junctions leak almost nothing. The cause was the simulator's default gmin of
   1 pS across every junction on the hold node. The whole-circuit decks set gmin
   to 1e-15 S, as the block benches already did.

5.4 Charge on Ch at a wake-up
   At ss_cold Ch left the wake-up at 89 mV, because the buffer started up with
   BIN on the floating hold capacitor. The sequencer now keeps TRK closed while
   the bias starts, so the buffer tracks the grounded network and Ch is at
   VSSA when the search or the first frame begins.

6 Output path
-------------

6.1 Overshoot through the output switch
   With 3 to 10 kOhm of switch resistance into 10 pF the buffer had to source
   more than its 20 uA and overshot OUT by about 90 mV at a rising step. A
   50 kOhm res_high_po in series limits the current, and the overshoot is under
   2 uV at every corner.

6.2 Output switch too weak at ss_cold
   A minimum lvt PMOS has 178 kOhm at 0.7 to 0.8 V and the NMOS is cut off by
   body effect, so OUT was 6 mV short 10 us after OEN rose. A 1 um PMOS settles
   in 11.4 us.

6.3 Incomplete offset cancellation
   With the branch switches below the NMOS cascodes, 2 to 10 % of the offset
   survived the exchange, because the cascode mismatch became current that was
   never exchanged. The branch exchange moved above the NMOS cascodes.

6.4 Top mirror near triode
   The PMOS mirror had 0.15 V across it at tt and 0.10 V at ss_cold, so PMOS
   cascode mismatch reached the offset. The cascode bias diode went from 1/8 to
   0.42/19 um, which gives 0.28 to 0.69 V.

6.5 Exchange before Ch was released
   XCH rises on the clock edge on which TRK falls, and an undelayed exchange
   sampled the wrong offset onto Ch. The rising edge of the exchange is
   delayed by 5 to 10 ns inside the buffer.

6.6 Charge sharing at BIN above its bound
   The input exchange switches raise the effective capacitance at BIN to 4.2
   to 4.5 fF in the buffer bench, and the sample-hold bench with the real
   buffer reads 7.1 to 7.6 fF, against the 4 fF bound of the architecture. The first
   conversion after a full-scale step is off by up to 353 uV at ff_hot. This
   stays listed in the pending list.
