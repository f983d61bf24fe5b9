* startup: bias start-up from zero current, power-down current

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vbias  vbias   0       {vdd}
vbuf   vbuf    0       {vdd}

* PD high until 1 us, low for 60 us, then high again. vop holds PD low for the
* operating point and is set to zero before the transient.
vpd    pdsrc   pdop    pulse({vdd} 0 1e-6 2e-10 2e-10 60e-6 1)
vop    pdop    0       {-vdd}
rpd    pdsrc   pd      1k

* ------------------------------------------------------------------------------
* Bias feeding the buffer, buffer as a follower into 14 pF
* ------------------------------------------------------------------------------
xbias  vbias   0       ibp_bias pd redac_bias
vibp   ibp_buf ibp_bias 0
xbuf   vbuf    0       bin out out ibp_buf pd 0 redac_buffer
vin    bin     0       0.4
cload  out     0       14p

* forced-on state for the reference operating point
.nodeset v(xbias.core_n)=0.55 v(xbias.core_p)={vdd-1.1}

* Gear integration: the trapezoidal rule left a slow 3 % drift in the bias
* current with every node voltage already settled
.option method=gear

.control
set num_threads=1

* failing defaults, kept where a measure does not run
let ibias_ratio = -1
let t_start_us = 1e9
let idd_pd_na = 1e9
let idd_pd_bias_na = 1e9
let idd_pd_buffer_na = 1e9
let ibias_on_ua = -1
let idd_bias_ua = 1e9
let idd_buffer_ua = 1e9
let out_pd_mv = 1e9

* forced-on reference
op
let ibias_on_ua = i(vibp) * 1e6

* release from zero current
alter vop dc = 0
tran 10e-9 121e-6 uic
* read 20 us after PD falls, the time the sequencer allows the bias
meas tran ibias_end find i(vibp) at=21e-6
meas tran ibias_peak max i(vibp) from=1e-6 to=21e-6
meas tran ibias_run avg i(vbias) from=40e-6 to=60e-6
meas tran ibuf_run avg i(vbuf) from=40e-6 to=60e-6
meas tran ibias_off avg i(vbias) from=100e-6 to=120e-6
meas tran ibuf_off avg i(vbuf) from=100e-6 to=120e-6
meas tran out_off find v(out) at=120e-6
let ibias_ratio = ibias_end * 1e6 / ibias_on_ua

* time to 95 %, only where it is reached, so a dead bias leaves no failed measure
if ibias_peak * 1e6 > 0.95 * ibias_on_ua
  meas tran t_reach when i(vibp)=$&ibias_on_ua*0.95e-6 rise=last from=1e-6 to=21e-6
  let t_start_us = (t_reach - 1e-6) * 1e6
end

let idd_bias_ua = -ibias_run * 1e6
let idd_buffer_ua = -ibuf_run * 1e6
let idd_pd_na = -(ibias_off + ibuf_off) * 1e9
let idd_pd_bias_na = -ibias_off * 1e9
let idd_pd_buffer_na = -ibuf_off * 1e9
let out_pd_mv = out_off * 1e3

* figures
echo "ibias_ratio = $&ibias_ratio"
echo "t_start_us = $&t_start_us"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_bias_na = $&idd_pd_bias_na"
echo "idd_pd_buffer_na = $&idd_pd_buffer_na"
echo "ibias_on_ua = $&ibias_on_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "out_pd_mv = $&out_pd_mv"
.endc
.end
