* buffer_ac: loop gain, DC error and step of the output buffer

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdd    vdda   0      {vdd}
vbuf   vbuf   0      {vdd}
vbias  vbias  0      {vdd}
vpd    pdsrc  0      0
rpd    pdsrc  pd     1k

* ------------------------------------------------------------------------------
* Loop gain: loop broken between OUT and FB, AC injected into FB
* ------------------------------------------------------------------------------
vlev   lev    0      0.4
xbias1 vdda   0      ibp1 pd redac_bias
xloop  vdda   0      lev  fb1  out1 ibp1 pd redac_buffer
lbreak out1   fb1    1e12
cbreak fb1    inj    1e3
vinj   inj    0      dc 0 ac 1
cload1 out1   0      10p

* ------------------------------------------------------------------------------
* Input capacitance: closed-loop follower, AC on BIN
* ------------------------------------------------------------------------------
xbias2 vdda   0      ibp2 pd redac_bias
vcin   bin2   lev    dc 0 ac 1
xfol   vdda   0      bin2 out2 out2 ibp2 pd redac_buffer
cload2 out2   0      14p

* ------------------------------------------------------------------------------
* Step: 0 to 0.8 V at 1 us, down to 12.5 mV at 13 us, into 14 pF
* ------------------------------------------------------------------------------
vstep  stepsrc 0     pwl(0 0 1e-6 0 1.0002e-6 0.8 13e-6 0.8 13.0002e-6 0.0125)
rstep  stepsrc bin3  1k
xbias3 vbias  0      ibp3 pd redac_bias
xstep  vbuf   0      bin3 out3 out3 ibp3 pd redac_buffer
cload3 out3   0      14p

* Gear integration, as trapezoidal steps drift slowly in the bias currents
.option method=gear

.control
set num_threads=1

* failing defaults, kept where a measure does not run
let offset = 0
let input = 0
let err_12m_uv = 1e9
let a1_12m_db = -1
let cin_12m_ff = 1e9
let pm_12m_10p = -1
let ugf_12m_10p = -1
let pm_12m_14p = -1
let ugf_12m_14p = -1
let err_400m_uv = 1e9
let a1_400m_db = -1
let cin_400m_ff = 1e9
let pm_400m_10p = -1
let ugf_400m_10p = -1
let pm_400m_14p = -1
let ugf_400m_14p = -1
let err_800m_uv = 1e9
let a1_800m_db = -1
let cin_800m_ff = 1e9
let pm_800m_10p = -1
let ugf_800m_10p = -1
let pm_800m_14p = -1
let ugf_800m_14p = -1
let dc_gain_db = -1
let tail_800m_mv = -1
let t_rise_us = 1e9
let t_fall_us = 1e9
let idd_ua = 1e9
let ibias_ua = 1e9

* Offset at 0.4 V. Each level below is set at OUT by moving BIN by the offset,
* so a mismatch sample with a negative offset still reaches 12.5 mV.
op
let offset = v(out1) - v(lev)

* level 0.0125 V
let input = 0.0125 - offset
alter vlev dc = $&input
op
let err_12m_uv = 1e6 * (v(out1) - v(lev))
alter cload1 = 10e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_12m_10p = 180 + phase_ugf - phase_low
let ugf_12m_10p = ugf / 1e6
alter cload1 = 14e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_12m_14p = 180 + phase_ugf - phase_low
let ugf_12m_14p = ugf / 1e6
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_12m_db = a1_low
let cin_12m_ff = abs(cin_1k) * 1e15

* level 0.4 V
let input = 0.4 - offset
alter vlev dc = $&input
op
let err_400m_uv = 1e6 * (v(out1) - v(lev))
alter cload1 = 10e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_400m_10p = 180 + phase_ugf - phase_low
let ugf_400m_10p = ugf / 1e6
alter cload1 = 14e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_400m_14p = 180 + phase_ugf - phase_low
let ugf_400m_14p = ugf / 1e6
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_400m_db = a1_low
let cin_400m_ff = abs(cin_1k) * 1e15
meas ac loop_low find loop_db at=1e-3
let dc_gain_db = loop_low

* level 0.8 V
let input = 0.8 - offset
alter vlev dc = $&input
op
let tail_800m_mv = 1e3 * (v(vdda) - v(xloop.tail))
let err_800m_uv = 1e6 * (v(out1) - v(lev))
alter cload1 = 10e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_800m_10p = 180 + phase_ugf - phase_low
let ugf_800m_10p = ugf / 1e6
alter cload1 = 14e-12
ac dec 20 1e-3 1e9
let loop_db = db(-v(out1) / v(fb1))
let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac phase_low find loop_deg at=1e-3
let pm_800m_14p = 180 + phase_ugf - phase_low
let ugf_800m_14p = ugf / 1e6
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_800m_db = a1_low
let cin_800m_ff = abs(cin_1k) * 1e15

* step response and supply current
alter vlev dc = 0.4
tran 5e-9 26e-6
meas tran final_rise find v(out3) at=12.5e-6
meas tran final_fall find v(out3) at=25.5e-6
let error_rise = abs(v(out3) - final_rise)
let error_fall = abs(v(out3) - final_fall)
meas tran settle_rise when error_rise=390e-6 fall=last from=1e-6 to=12.9e-6
meas tran settle_fall when error_fall=390e-6 fall=last from=13e-6 to=25.9e-6
meas tran ibuf avg i(vbuf) from=10e-6 to=12.5e-6
meas tran ibias avg i(vbias) from=10e-6 to=12.5e-6
let t_rise_us = (settle_rise - 1e-6) * 1e6
let t_fall_us = (settle_fall - 13e-6) * 1e6
let idd_ua = -ibuf * 1e6
let ibias_ua = -ibias * 1e6

* worst cases
let pm_deg = pm_12m_10p
if pm_12m_14p < pm_deg
  let pm_deg = pm_12m_14p
end
if pm_400m_10p < pm_deg
  let pm_deg = pm_400m_10p
end
if pm_400m_14p < pm_deg
  let pm_deg = pm_400m_14p
end
if pm_800m_10p < pm_deg
  let pm_deg = pm_800m_10p
end
if pm_800m_14p < pm_deg
  let pm_deg = pm_800m_14p
end
let a1_min_db = a1_12m_db
if a1_400m_db < a1_min_db
  let a1_min_db = a1_400m_db
end
if a1_800m_db < a1_min_db
  let a1_min_db = a1_800m_db
end
let cin_max_ff = cin_12m_ff
if cin_400m_ff > cin_max_ff
  let cin_max_ff = cin_400m_ff
end
if cin_800m_ff > cin_max_ff
  let cin_max_ff = cin_800m_ff
end
let err_high = err_12m_uv
let err_low = err_12m_uv
if err_400m_uv > err_high
  let err_high = err_400m_uv
end
if err_400m_uv < err_low
  let err_low = err_400m_uv
end
if err_800m_uv > err_high
  let err_high = err_800m_uv
end
if err_800m_uv < err_low
  let err_low = err_800m_uv
end
let err_span_uv = err_high - err_low
let err_bow_uv = abs(err_400m_uv - (err_12m_uv + err_800m_uv) / 2)
let t_settle_us = t_rise_us
if t_fall_us > t_settle_us
  let t_settle_us = t_fall_us
end

* figures
echo "pm_deg = $&pm_deg"
echo "pm_12m_10p = $&pm_12m_10p"
echo "pm_12m_14p = $&pm_12m_14p"
echo "pm_400m_10p = $&pm_400m_10p"
echo "pm_400m_14p = $&pm_400m_14p"
echo "pm_800m_10p = $&pm_800m_10p"
echo "pm_800m_14p = $&pm_800m_14p"
echo "ugf_mhz = $&ugf_400m_14p"
echo "ugf_12m_mhz = $&ugf_12m_14p"
echo "dc_gain_db = $&dc_gain_db"
echo "a1_12m_db = $&a1_12m_db"
echo "a1_min_db = $&a1_min_db"
echo "err_12m_uv = $&err_12m_uv"
echo "err_400m_uv = $&err_400m_uv"
echo "err_800m_uv = $&err_800m_uv"
echo "err_span_uv = $&err_span_uv"
echo "err_bow_uv = $&err_bow_uv"
echo "cin_max_ff = $&cin_max_ff"
echo "tail_800m_mv = $&tail_800m_mv"
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "t_settle_us = $&t_settle_us"
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
