* sh: output isolation, pedestal, droop, step error, charge sharing and power-down current
* ------------------------------------------------------------------------------
* sh.sp  Sample and hold with output switch and buffer bench
* ------------------------------------------------------------------------------

.param vhi = 0.787
.param vlo = 0.0125
* gmin at 1e-15 S: the default 1 pS adds pA to every junction and swamps the droop
.option reltol=1e-5 gmin=1e-15

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The buffer and bias run from their own source, so i(vdda) is redac_sh alone
vdda   vdda 0 {vdd}
vbuf   vbuf 0 {vdd}

* Six frames of 250 us with HLD falling at 150, 400, 650, 900, 1150 and 1400 us
* and the codes vhi, vhi, vlo, vlo, vlo and vhi. The track lasts 5 us between two
* 20 ns gaps. OEN falls 20 ns before HLD and rises 3 us after it. Power-down
* returns at 1435 us with TRK high and HLD and OEN low.
vpd    pds  0 pwl(0 {vdd} 20u {vdd} 20.0002u 0 1435u 0 1435.0002u {vdd})
vtrk   trks 0 pwl(0 {vdd} 42u {vdd} 42.0002u 0
+                 150.02u 0 150.0202u {vdd} 155.02u {vdd} 155.0202u 0
+                 400.02u 0 400.0202u {vdd} 405.02u {vdd} 405.0202u 0
+                 650.02u 0 650.0202u {vdd} 655.02u {vdd} 655.0202u 0
+                 900.02u 0 900.0202u {vdd} 905.02u {vdd} 905.0202u 0
+                 1150.02u 0 1150.0202u {vdd} 1155.02u {vdd} 1155.0202u 0
+                 1400.02u 0 1400.0202u {vdd} 1405.02u {vdd} 1405.0202u 0
+                 1435u 0 1435.0002u {vdd})
vhld   hlds 0 pwl(0 0 42.02u 0 42.0202u {vdd}
+                 150u {vdd} 150.0002u 0 155.04u 0 155.0402u {vdd}
+                 400u {vdd} 400.0002u 0 405.04u 0 405.0402u {vdd}
+                 650u {vdd} 650.0002u 0 655.04u 0 655.0402u {vdd}
+                 900u {vdd} 900.0002u 0 905.04u 0 905.0402u {vdd}
+                 1150u {vdd} 1150.0002u 0 1155.04u 0 1155.0402u {vdd}
+                 1400u {vdd} 1400.0002u 0 1405.04u 0 1405.0402u {vdd}
+                 1435u {vdd} 1435.0002u 0)
voen   oens 0 pwl(0 0 45.02u 0 45.0202u {vdd}
+                 149.98u {vdd} 149.9802u 0 158.04u 0 158.0402u {vdd}
+                 399.98u {vdd} 399.9802u 0 408.04u 0 408.0402u {vdd}
+                 649.98u {vdd} 649.9802u 0 658.04u 0 658.0402u {vdd}
+                 899.98u {vdd} 899.9802u 0 908.04u 0 908.0402u {vdd}
+                 1149.98u {vdd} 1149.9802u 0 1158.04u 0 1158.0402u {vdd}
+                 1399.98u {vdd} 1399.9802u 0 1408.04u 0 1408.0402u {vdd}
+                 1435u {vdd} 1435.0002u 0)
rpd    pds  pd  1k
rtrk   trks trk 1k
rhld   hlds hld 1k
roen   oens oen 1k

* Buffer input exchange, low from HLD falling to TRK falling and in power-down
vxch   xchs 0 pwl(0 0 42.01u 0 42.0102u {vdd}
+                 150u {vdd} 150.0002u 0 155.02u 0 155.0202u {vdd}
+                 400u {vdd} 400.0002u 0 405.02u 0 405.0202u {vdd}
+                 650u {vdd} 650.0002u 0 655.02u 0 655.0202u {vdd}
+                 900u {vdd} 900.0002u 0 905.02u 0 905.0202u {vdd}
+                 1150u {vdd} 1150.0002u 0 1155.02u 0 1155.0202u {vdd}
+                 1400u {vdd} 1400.0002u 0 1405.02u 0 1405.0202u {vdd}
+                 1435u {vdd} 1435.0002u 0)
rxch   xchs xch 1k

* ------------------------------------------------------------------------------
* Network stand-in
* ------------------------------------------------------------------------------
* 77 kOhm onto 32 pF: a tenth of the real network resistance, so NRC settles to
* well under 1 uV between tracks and a repeated code samples the same voltage.
* The driver is released before each track, so NRC floats.
vsrc   src  0 pwl(0 {vhi} 405u {vhi} 405.1u {vlo} 1155u {vlo} 1155.1u {vhi})
vdrv   drv  0 pwl(0 0 20u 0 20.01u 1 149.9u 1 149.91u 0 160u 0 160.01u 1
+                 399.9u 1 399.91u 0 410u 0 410.01u 1 649.9u 1 649.91u 0
+                 660u 0 660.01u 1 899.9u 1 899.91u 0 910u 0 910.01u 1
+                 1149.9u 1 1149.91u 0 1160u 0 1160.01u 1 1399.9u 1 1399.91u 0)
rnet   src  srcr 77k
snet   srcr nrc drv 0 swdrv
.model swdrv sw(vt=0.5 vh=0.1 ron=1 roff=1e16)
cnet   nrc  0 32p
vsense nrc  nrcp 0

* ------------------------------------------------------------------------------
* Sample and hold, buffer and bias
* ------------------------------------------------------------------------------
xsh    vdda 0 nrcp bin bout out trk hld oen pd redac_sh
xbuf   vbuf 0 bin bout bout ibp pd xch redac_buffer
xbias  vbuf 0 ibp pd redac_bias

* Reference input of the regulator
cload  out  0 10p

.control
set num_threads=1
save v(out) v(bout) v(nrc) v(bin) v(xsh.ch) v(xsh.pwo) v(xsh.mt) v(xsh.tc) v(xsh.wr) i(vdda) i(vbuf) i(vsense)
* A 50 ns step cap moves no figure by more than 13 uV from a 10 ns cap at ff_hot
* and runs in a quarter of the time
tran 10n 1445u 0 50n

* Every figure starts at a sentinel, so a failed measure shows
let ipd = 1
let iop = 1
let jpd = 1
let jop = 1
let d1a = 0
let d1b = 1
let d3a = 0
let d3b = 1
let o2a = 0
let o3a = 1
let n2a = 0
let n2b = 1
let n3a = 0
let n3b = 1
let p2 = 0
let p3 = 0
let tw1 = 0
let lk2 = 1
let lk3 = 1
let h1 = 0
let h2 = 1
let h3 = 0
let h4 = 1
let k1 = 1
let k2 = 0
let k3 = 1
let k4 = 0
let g1x = 1
let g1n = 0
let g3x = 1
let g3n = 0
let r1 = 1
let r3 = 0
let s2 = 1
let s3 = 1
let vpd_out = 1
let u2 = 0
let u3 = 1
let vt2 = 1
let vh2 = 1
let vt3 = 1
let vh3 = 1

* Power-down and operating current, redac_sh and the buffer with its bias
meas tran ipd avg i(vdda) from=10u to=19.5u
meas tran iop avg i(vdda) from=650.02u to=900.02u
meas tran jpd avg i(vbuf) from=10u to=19.5u
meas tran jop avg i(vbuf) from=650.02u to=900.02u

* Leakage into the network during a conversion, old code at the other end of the range
meas tran lk2 avg i(vsense) from=630u to=645u
meas tran lk3 avg i(vsense) from=1380u to=1395u

* Droop of the hold node over 240 us of the holds at vhi and vlo, seen at BOUT once
* the buffer has settled
meas tran d1a find v(bout) at=410u
meas tran d1b find v(bout) at=649.9u
meas tran d3a find v(bout) at=1160u
meas tran d3b find v(bout) at=1399.9u

* Pedestal, OUT before OEN falls and again before HLD falls, twice at each level
meas tran h1 find v(out) at=399.97u
meas tran k1 find v(out) at=399.998u
meas tran h2 find v(out) at=649.97u
meas tran k2 find v(out) at=649.998u
meas tran h3 find v(out) at=1149.97u
meas tran k3 find v(out) at=1149.998u
meas tran h4 find v(out) at=1399.97u
meas tran k4 find v(out) at=1399.998u

* OUT through a whole track at a repeated code, until 20 us after OEN rises
meas tran g1x max v(out) from=399.97u to=428.04u
meas tran g1n min v(out) from=399.97u to=428.04u
meas tran g3x max v(out) from=1149.97u to=1178.04u
meas tran g3n min v(out) from=1149.97u to=1178.04u

* Drift of the open OUT from its leakage, just before OEN rises
meas tran r1 find v(out) at=408.03u
meas tran r3 find v(out) at=1158.03u

* Network before and at the end of each step track
meas tran n2a find v(nrc) at=650u
meas tran n2b find v(nrc) at=654.95u
meas tran n3a find v(nrc) at=1400u
meas tran n3b find v(nrc) at=1404.95u
meas tran p2 find v(out) at=649.9u
meas tran p3 find v(out) at=1399.9u
meas tran tw1 when v(xsh.wr)=0.9 fall=1 from=650.1u

* First conversion after the step, once OUT has settled behind the closed switch,
* with the buffer offsets at the end of the track and in the hold after it
meas tran o2a find v(out) at=678.04u
meas tran o3a find v(out) at=1428.04u
let vofs = v(bout) - v(bin)
meas tran vt2 find vofs at=654.95u
meas tran vh2 find vofs at=678.04u
meas tran vt3 find vofs at=1404.95u
meas tran vh3 find vofs at=1428.04u
let lvl2 = o2a + 78e-6
let lvl3 = o3a - 78e-6
meas tran s2 when v(out)=$&lvl2 fall=last from=658u to=678u
meas tran s3 when v(out)=$&lvl3 rise=last from=1408u to=1428u

* Overshoot of OUT beyond the new code while the closed switch charges it
meas tran u2 min v(out) from=658.04u to=678.04u
meas tran u3 max v(out) from=1408.04u to=1428.04u

* OUT after 10 us of power-down
meas tran vpd_out find v(out) at=1445u

* Largest forward bias of a pwo junction while the T-switch joins BIN to the network,
* on the network side (mt, BIN) and on Ch, which the buffer charges
let fb1 = v(xsh.pwo) - v(bin)
let fb2 = v(xsh.pwo) - v(xsh.mt)
let fb3 = v(xsh.pwo) - v(xsh.ch)
let f1 = 1
let f2 = 1
let f3 = 1
let f4 = 1
let f5 = 1
let f6 = 1
let ta = 1
let tb = 2
let tc = 1
let td = 2
meas tran ta when v(xsh.tc)=1.4 rise=1 from=650.01u
meas tran tb when v(xsh.tc)=1.4 fall=1 from=651u
meas tran tc when v(xsh.tc)=1.4 rise=1 from=1400.01u
meas tran td when v(xsh.tc)=1.4 fall=1 from=1401u
let ta = ta + 5e-9
let tb = tb - 5e-9
let tc = tc + 5e-9
let td = td - 5e-9
meas tran f1 max fb1 from=$&ta to=$&tb
meas tran f2 max fb2 from=$&ta to=$&tb
meas tran f3 max fb3 from=$&ta to=$&tb
meas tran f4 max fb1 from=$&tc to=$&td
meas tran f5 max fb2 from=$&tc to=$&td
meas tran f6 max fb3 from=$&tc to=$&td
let fwd = f1
if f2 > fwd
  let fwd = f2
end
if f4 > fwd
  let fwd = f4
end
if f5 > fwd
  let fwd = f5
end
let fwdc = f3
if f6 > fwdc
  let fwdc = f6
end
let fwd_mv = fwd * 1e3
let fwdc_mv = fwdc * 1e3

* Droop
let droop_hi = abs(d1b - d1a) * 1e6
let droop_lo = abs(d3b - d3a) * 1e6
let droop_max = droop_hi
if droop_lo > droop_hi
  let droop_max = droop_lo
end

* Pedestal, the larger of the two openings at each level
let ped_hi = (k1 - h1) * 1e6
if abs(k2 - h2) * 1e6 > abs(ped_hi)
  let ped_hi = (k2 - h2) * 1e6
end
let ped_lo = (k3 - h3) * 1e6
if abs(k4 - h4) * 1e6 > abs(ped_lo)
  let ped_lo = (k4 - h4) * 1e6
end
let ped = abs(ped_hi)
if abs(ped_lo) > ped
  let ped = abs(ped_lo)
end

* Largest excursion from the held value through a repeated-code track
let glitch_hi = abs(g1x - h1) * 1e6
if abs(g1n - h1) * 1e6 > glitch_hi
  let glitch_hi = abs(g1n - h1) * 1e6
end
let glitch_lo = abs(g3x - h3) * 1e6
if abs(g3n - h3) * 1e6 > glitch_lo
  let glitch_lo = abs(g3n - h3) * 1e6
end
let glitch = glitch_hi
if glitch_lo > glitch
  let glitch = glitch_lo
end

* Leakage drift of the open OUT over the 8 us, after the pedestal
let drift_hi = (r1 - k1) * 1e6
let drift_lo = (r3 - k3) * 1e6
let drift = abs(drift_hi)
if abs(drift_lo) > drift
  let drift = abs(drift_lo)
end

* Held error of the first conversion after a full-scale step, less the offsets of
* track and hold
let e2 = abs(o2a - n2a - vt2 - vh2) * 1e6
let e3 = abs(o3a - n3a - vt3 - vh3) * 1e6
let step_err = e2
if e3 > e2
  let step_err = e3
end

* OUT settling to 0.1 LSB after OEN rises, following each step
let ts2 = (s2 - 658.04e-6) * 1e6
let ts3 = (s3 - 1408.04e-6) * 1e6
let t_settle = ts2
if ts3 > ts2
  let t_settle = ts3
end

* Overshoot beyond the new code
let over = (o2a - u2) * 1e6
if (u3 - o3a) * 1e6 > over
  let over = (u3 - o3a) * 1e6
end

* Charge shared with the network: the part of the NRC move during the track that
* follows the previous output, from the falling and the rising step together
let cin = abs(32e-12 * ((n2b - n2a) - (n3b - n3a)) / ((p2 - n2a) - (p3 - n3a))) * 1e15
let nkick = ((n2b - n2a) + (n3b - n3a)) / 2 * 1e6

let tw = tw1 - 650e-6
let tw_us = tw * 1e6
let lk2_pa = abs(lk2) * 1e12
let lk3_pa = abs(lk3) * 1e12
let leak = lk2_pa
if lk3_pa > lk2_pa
  let leak = lk3_pa
end
let vos_track_mv = vt2 * 1e3
let vos_hold_mv = vh2 * 1e3
let out_pd_uv = abs(vpd_out) * 1e6
let idd_pd = abs(ipd) * 1e9
let idd_op = abs(iop) * 1e9
let ibuf_pd = abs(jpd) * 1e9
let ibuf_op = abs(jop) * 1e6

echo "out_glitch_hi_uv = $&glitch_hi"
echo "out_glitch_lo_uv = $&glitch_lo"
echo "out_glitch_uv = $&glitch"
echo "pedestal_hi_uv = $&ped_hi"
echo "pedestal_lo_uv = $&ped_lo"
echo "pedestal_uv = $&ped"
echo "out_drift_uv = $&drift"
echo "t_out_settle_us = $&t_settle"
echo "out_overshoot_uv = $&over"
echo "droop_hi_uv = $&droop_hi"
echo "droop_lo_uv = $&droop_lo"
echo "droop_max_uv = $&droop_max"
echo "step_err_down_uv = $&e2"
echo "step_err_up_uv = $&e3"
echo "step_err_uv = $&step_err"
echo "buffer_offset_track_mv = $&vos_track_mv"
echo "buffer_offset_hold_mv = $&vos_hold_mv"
echo "cin_bin_ff = $&cin"
echo "nrc_kick_uv = $&nkick"
echo "t_well_us = $&tw_us"
echo "fwd_bias_nrc_mv = $&fwd_mv"
echo "fwd_bias_ch_mv = $&fwdc_mv"
echo "leak_nrc_pa = $&leak"
echo "out_pd_uv = $&out_pd_uv"
echo "idd_pd_na = $&idd_pd"
echo "idd_op_na = $&idd_op"
echo "idd_buf_pd_na = $&ibuf_pd"
echo "idd_buf_op_ua = $&ibuf_op"
.endc
.end
