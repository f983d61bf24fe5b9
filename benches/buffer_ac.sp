* buffer_ac: loop gain, DC error, offset exchange and steps of the output buffer

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdd    vdda    0      {vdd}
vbuf   vbuf    0      {vdd}
vbias  vbias   0      {vdd}
vpd    pdsrc   0      0
rpd    pdsrc   pd     1k
vxch   xchsrc  0      0
rxch   xchsrc  xch    1k
* The buffers of the transient stay powered down in the operating points and AC
* runs, which keeps each operating point short.
vpdt   pdtsrc  0      {vdd}
rpdt   pdtsrc  pdt    1k

* Pin and route capacitance of the control nets
cpd    pd      0      50f
cpdt   pdt     0      50f
cxch   xch     0      20f

* ------------------------------------------------------------------------------
* Loop gain: loop broken between OUT and FB, AC injected into FB
* ------------------------------------------------------------------------------
vlev   lev    0      0.4
xbias1 vdda   0      ibp1 pd redac_bias
xloop  vdda   0      lev  fb1  out1 ibp1 pd xch redac_buffer
lbreak out1   fb1    1e12
cbreak fb1    inj    1e3
vinj   inj    0      dc 0 ac 1
cload1 out1   0      10p

* The sample-hold on the loop output, with BIN on the buffer input and the
* regulator's 10 pF on OUT. Its controls set the load that BOUT sees: Ch through
* its switch in track, the wells alone in hold before OEN, and the 10 pF behind
* the output switch and its 50 kOhm after OEN.
vshtrk shtrks 0      0
vshhld shhlds 0      {vdd}
vshoen shoens 0      0
rshtrk shtrks shtrk  1k
rshhld shhlds shhld  1k
rshoen shoens shoen  1k
rshnrc lev    shnrc  1k
xshl   vdda   0      shnrc lev out1 shout shtrk shhld shoen pd redac_sh
cshout shout  0      10p

* ------------------------------------------------------------------------------
* Input capacitance: closed-loop follower, AC on BIN
* ------------------------------------------------------------------------------
xbias2 vdda   0      ibp2 pd redac_bias
vcin   bin2   lev    dc 0 ac 1
xfol   vdda   0      bin2 out2 out2 ibp2 pd xch redac_buffer
cload2 out2   0      14p

* ------------------------------------------------------------------------------
* Steps and exchange, into 14 pF and 4 pF
* ------------------------------------------------------------------------------
* Track steps from 0 to 0.8 V at 1 us and down to 12.5 mV at 13 us, each 20 ns
* after XCH falls, as the sequencer drives it before TRK rises. XCH rises at 8,
* 20 and 27 us, and 10 ns later the input moves by 30 mV (down at 0.8 V, up from
* 12.5 mV, down to 27.5 mV), which stands for twice an offset of 15 mV appearing
* as the inputs are exchanged. The last case ends above 12.5 mV, so that a
* mismatch sample with a positive offset still has a reachable output in hold.
vstep  stepsrc 0     pwl(0 0 1e-6 0 1.0002e-6 0.8 8.01e-6 0.8 8.0102e-6 0.77 13e-6 0.77
+                        13.0002e-6 0.0125 20.01e-6 0.0125 20.0102e-6 0.0425
+                        25e-6 0.0425 25.0002e-6 0.0575 27.01e-6 0.0575 27.0102e-6 0.0275)
rstep  stepsrc bin3  1k
vxtrk  xtrksrc 0     pwl(0 {vdd} 0.98e-6 {vdd} 0.9802e-6 0 8e-6 0 8.0002e-6 {vdd}
+                        12.98e-6 {vdd} 12.9802e-6 0 20e-6 0 20.0002e-6 {vdd}
+                        24.98e-6 {vdd} 24.9802e-6 0 27e-6 0 27.0002e-6 {vdd})
rxtrk  xtrksrc xtrk  1k
xbias3 vbias  0      ibp3 pdt redac_bias
xstep  vbuf   0      bin3 out3 out3 ibp3 pdt xtrk redac_buffer
cload3 out3   0      14p
xbias4 vdda   0      ibp4 pdt redac_bias
xstep4 vdda   0      bin3 out4 out4 ibp4 pdt xtrk redac_buffer
cload4 out4   0      4p

* Injection: the input floats on an 8 pF hold capacitor, set through 1 GOhm
vhlo   hlo     0     0.0125
vhhi   hhi     0     0.8
rhlo   hlo     hold8 1e9
rhhi   hhi     hold9 1e9
chold8 hold8   0     8p
chold9 hold9   0     8p
.nodeset v(hold8)=0.0125 v(hold9)=0.8
xbias8 vdda   0      ibp8 pdt redac_bias
xex8   vdda   0      hold8 out8 out8 ibp8 pdt xtrk redac_buffer
cload8 out8   0      14p
xbias9 vdda   0      ibp9 pdt redac_bias
xex9   vdda   0      hold9 out9 out9 ibp9 pdt xtrk redac_buffer
cload9 out9   0      14p

* Gear integration, as trapezoidal steps drift slowly in the bias currents.
* 1e15 Ohm from every node to ground: without it the time step stalled at some
* control edges in the transient. It adds 1 fA per volt, far below any figure.
.option method=gear rshunt=1e15

.control
set num_threads=1
let vsupply = 0

* one line a margin, LEVEL STATE LOAD DEGREES, or the word failed
echo "" > buffer_ac.dat

* failing defaults, kept where a measure does not run
let err_12m_uv = 1e9
let res_12m_uv = 1e9
let a1_12m_db = -1
let cin_12m_ff = 1e9
let err_400m_uv = 1e9
let res_400m_uv = 1e9
let a1_400m_db = -1
let cin_400m_ff = 1e9
let err_800m_uv = 1e9
let res_800m_uv = 1e9
let a1_800m_db = -1
let cin_800m_ff = 1e9
let offset = 0
let input = 0
let out_track = 0
let a1_low = -1
let ugf_mhz = -1
let ugf_12m_mhz = -1
let dc_gain_db = -1
let tail_800m_mv = -1
let t_rise_us = 1e9
let t_fall_us = 1e9
let t_exch_us = 1e9
let inj_12m_uv = 1e9
let inj_800m_uv = 1e9
let idd_ua = 1e9
let ibias_ua = 1e9
let out_floor_mv = 1e9

* Steps, exchange and supply current. The transient runs first, from its own
* operating point, as an operating point left by the AC runs stalled its first
* XCH edge in some mismatch samples.
* gmin 1e-15 S for the transient alone: with the default the time step stalled at
* the XCH edges once the input pair sat in its own well, and with the lower value
* kept the operating points after the transient did not converge.
alter vpdt dc = 0
option gmin=1e-15
tran 20e-9 32e-6
option gmin=1e-12
meas tran final_rise find v(out3) at=7.9e-6
meas tran final_fall find v(out3) at=19.9e-6
let error_rise = abs(v(out3) - final_rise)
let error_fall = abs(v(out3) - final_fall)
meas tran settle_rise when error_rise=390e-6 fall=last from=1e-6 to=7.9e-6
meas tran settle_fall when error_fall=390e-6 fall=last from=13e-6 to=19.9e-6
let ibuf = -1
let ibias = -1
meas tran ibuf avg i(vbuf) from=6e-6 to=7.9e-6
meas tran ibias avg i(vbias) from=6e-6 to=7.9e-6
let t_rise_us = (settle_rise - 1e-6) * 1e6
let t_fall_us = (settle_fall - 13e-6) * 1e6
let idd_ua = -ibuf * 1e6
let ibias_ua = -ibias * 1e6

* Exchange settling to 0.1 LSB, from the XCH edge. Each measure starts from a
* negative value, so that one that does not run leaves the failing default.
let t_exch_max = 0
let exch_missing = 0
foreach node out3 out4
  foreach start 8e-6 20e-6 27e-6
    let t_end = $start + 4.9e-6
    let final_exch = 0
    let settle_exch = -1
    meas tran final_exch find v($node) at=$&t_end
    let error_exch = abs(v($node) - final_exch)
    meas tran settle_exch when error_exch=78e-6 fall=last from=$start to=$&t_end
    if settle_exch < 0
      let exch_missing = 1
    end
    let t_case = (settle_exch - $start) * 1e6
    if t_case > t_exch_max
      let t_exch_max = t_case
    end
  end
end
if exch_missing = 0
  let t_exch_us = t_exch_max
end

* Injection onto the held node at the first exchange, less the drift through
* 1 GOhm, which is taken from the 3 us before the exchange
meas tran hold_early find v(hold8) at=4.9e-6
meas tran hold_before find v(hold8) at=7.9e-6
meas tran hold_after find v(hold8) at=12.9e-6
let inj_12m_uv = 1e6 * (hold_after - hold_before - (hold_before - hold_early) * 5 / 3)
meas tran hold_early find v(hold9) at=4.9e-6
meas tran hold_before find v(hold9) at=7.9e-6
meas tran hold_after find v(hold9) at=12.9e-6
let inj_800m_uv = 1e6 * (hold_after - hold_before - (hold_before - hold_early) * 5 / 3)

let vsupply = v(vdda)[0]
alter vpdt dc = $&vsupply

* Offset at 0.4 V in track. Each level below is set at OUT by moving BIN by the
* offset, so a mismatch sample with a negative offset still reaches 12.5 mV.
op
let offset = v(out1) - v(lev)

* level 0.0125 V, track
alter vxch dc = 0
let input = 0.0125 - offset
alter vlev dc = $&input
op
let err_12m_uv = 1e6 * (v(out1) - v(lev))
set level = lev12m
set state = track
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_12m_db = a1_low
let cin_12m_ff = abs(cin_1k) * 1e15
let ugf_12m_mhz = ugf / 1e6

* lowest output in track, input 20 mV below VSSA
alter vlev dc = -0.02
op
let out_floor_mv = 1e3 * v(out1)

* level 0.0125 V, hold: track input at the level, then BIN at the track output
alter vlev dc = 0.0125
op
let out_track = v(out1)
alter vxch dc = $&vsupply
alter vlev dc = $&out_track
op
let res_12m_uv = 1e6 * (v(out1) - 0.0125)
set level = lev12m
set state = hold
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
meas ac a1_low find stage_db at=1e-3
if a1_low < a1_12m_db
  let a1_12m_db = a1_low
end

* level 0.4 V, track
alter vxch dc = 0
let input = 0.4 - offset
alter vlev dc = $&input
op
let err_400m_uv = 1e6 * (v(out1) - v(lev))
set level = lev400m
set state = track
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_400m_db = a1_low
let cin_400m_ff = abs(cin_1k) * 1e15
let ugf_mhz = ugf / 1e6
meas ac loop_low find loop_db at=1e-3
let dc_gain_db = loop_low

* level 0.4 V, hold: track input at the level, then BIN at the track output
alter vlev dc = 0.4
op
let out_track = v(out1)
alter vxch dc = $&vsupply
alter vlev dc = $&out_track
op
let res_400m_uv = 1e6 * (v(out1) - 0.4)
set level = lev400m
set state = hold
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
meas ac a1_low find stage_db at=1e-3
if a1_low < a1_400m_db
  let a1_400m_db = a1_low
end

* level 0.8 V, track
alter vxch dc = 0
let input = 0.8 - offset
alter vlev dc = $&input
op
let err_800m_uv = 1e6 * (v(out1) - v(lev))
let tail_800m_mv = 1e3 * (v(vdda) - v(xloop.tail))
set level = lev800m
set state = track
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
let cin = -imag(i(vcin)) / (2 * pi * frequency)
meas ac a1_low find stage_db at=1e-3
meas ac cin_1k find cin at=1e3
let a1_800m_db = a1_low
let cin_800m_ff = abs(cin_1k) * 1e15

* level 0.8 V, hold: track input at the level, then BIN at the track output
alter vlev dc = 0.8
op
let out_track = v(out1)
alter vxch dc = $&vsupply
alter vlev dc = $&out_track
op
let res_800m_uv = 1e6 * (v(out1) - 0.8)
set level = lev800m
set state = hold
foreach load 1 2 3 4 5 6
  if $load = 1
    set loadname = c4p
    alter cload1 = 4e-12
  end
  if $load = 2
    set loadname = c10p
    alter cload1 = 10e-12
  end
  if $load = 3
    set loadname = c14p
    alter cload1 = 14e-12
  end
  if $load = 4
    set loadname = sh_track
    alter cload1 = 1e-15
    alter vshtrk dc = $&vsupply
    alter vshhld dc = 0
  end
  if $load = 5
    set loadname = sh_hold
  end
  if $load = 6
    set loadname = sh_out
    alter vshoen dc = $&vsupply
  end
  ac dec 20 1e-3 1e9
  let loop_db = db(-v(out1) / v(fb1))
  let loop_deg = 180 / pi * cph(-v(out1) / v(fb1))
  let ugf = -1
  let phase_ugf = 1e9
  let phase_low = 1e9
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  meas ac phase_low find loop_deg at=1e-3
  if ugf > 0 & phase_ugf < 1e8 & phase_low < 1e8
    let pm = 180 + phase_ugf - phase_low
    echo "$level $state $loadname $&pm" >> buffer_ac.dat
  else
    echo "$level $state $loadname failed" >> buffer_ac.dat
  end
  alter vshtrk dc = 0
  alter vshhld dc = $&vsupply
  alter vshoen dc = 0
end
let stage_db = db(v(xloop.stage1) / v(fb1))
meas ac a1_low find stage_db at=1e-3
if a1_low < a1_800m_db
  let a1_800m_db = a1_low
end

* worst cases; the least phase margin is taken from buffer_ac.dat by redacmeas.buffer_ac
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
let offset_track_mv = err_400m_uv / 1e3
let offset_residual_uv = abs(res_12m_uv)
if abs(res_400m_uv) > offset_residual_uv
  let offset_residual_uv = abs(res_400m_uv)
end
if abs(res_800m_uv) > offset_residual_uv
  let offset_residual_uv = abs(res_800m_uv)
end
let t_settle_us = t_rise_us
if t_fall_us > t_settle_us
  let t_settle_us = t_fall_us
end

* figures
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_12m_mhz = $&ugf_12m_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "a1_12m_db = $&a1_12m_db"
echo "a1_min_db = $&a1_min_db"
echo "err_12m_uv = $&err_12m_uv"
echo "err_400m_uv = $&err_400m_uv"
echo "err_800m_uv = $&err_800m_uv"
echo "err_span_uv = $&err_span_uv"
echo "err_bow_uv = $&err_bow_uv"
echo "offset_track_mv = $&offset_track_mv"
echo "out_floor_mv = $&out_floor_mv"
echo "res_12m_uv = $&res_12m_uv"
echo "res_400m_uv = $&res_400m_uv"
echo "res_800m_uv = $&res_800m_uv"
echo "offset_residual_uv = $&offset_residual_uv"
echo "cin_max_ff = $&cin_max_ff"
echo "tail_800m_mv = $&tail_800m_mv"
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "t_settle_us = $&t_settle_us"
echo "t_exch_us = $&t_exch_us"
echo "inj_12m_uv = $&inj_12m_uv"
echo "inj_800m_uv = $&inj_800m_uv"
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
