* rcnet_tau: time constants of the RC network

* ------------------------------------------------------------------------------
* Step of VREF through 50 Ohm at 1 us, 1 ns edge
* ------------------------------------------------------------------------------
vdrv drv 0 pwl(0 0 1u 0 1.001u {vref})
rsrc drv xdrv 50
xnet xdrv nrc 0 redac_rcnet

* The mode terms are read from differences of a few microvolts, so the run is
* held to a tight reltol with gear and a 0.5 ns step
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 method=gear
.tran 0.5n 45u 0 0.5n

.control
set num_threads=1
save v(drv) v(xdrv) v(nrc) v(xnet.n8)
run

* Dominant time constant, half-scale crossing as before
let t50 = -1
meas tran t50 when v(nrc)=0.4 rise=1
if t50 < 0
  echo "error: NRC never reached half of VREF"
  quit 1
end
let tau_us = (t50 - 1e-6) / 0.693147 * 1e6
echo "tau_us = $&tau_us"

* Dominant time constant from the exponential tail at 5 and 40 us after the step
meas tran vfinal find v(drv) at=41u
meas tran v_early find v(nrc) at=6u
meas tran v_late find v(nrc) at=41u
let tau0_s = 35e-6 / ln((vfinal - v_early) / (vfinal - v_late))
let tau0_us = tau0_s * 1e6
echo "tau0_us = $&tau0_us"

* First non-dominant time constant. Every even mode has a node at the middle of
* the line (n8), so the middle departs from the straight line between the two
* ends by the first mode and the quasi-static slope term; the latter is read at
* 300 to 400 ns and taken off. Mode 1 falls from a quarter of VREF/2 by e^2.
let bend = v(xnet.n8) - (v(xdrv) + v(nrc)) / 2
meas tran bend_static avg bend from=1.3u to=1.4u
let mode = bend - bend_static
let mode_start = -vfinal / 8
let mode_end = mode_start * exp(-2)
let t_start = -1
let t_end = -1
meas tran t_start when mode=$&mode_start rise=1 from=1u to=1.3u
meas tran t_end when mode=$&mode_end rise=1 from=1u to=1.3u
if t_start < 0 | t_end < t_start
  echo "error: the first mode was not seen at the middle of the line"
  quit 1
end
let tau1_ns = (t_end - t_start) / 2 * 1e9
* Tdel is the 9 clocks that the sequencer loads at reset
let tdel_over_tau1 = 90 / tau1_ns
echo "tau1_ns = $&tau1_ns"
echo "tdel_over_tau1 = $&tdel_over_tau1"
.endc
.end
