* sh: sample and hold droop, step error, charge sharing and power-down current
* ------------------------------------------------------------------------------
* sh.sp  Sampling switches and hold capacitor bench
* ------------------------------------------------------------------------------

.param vhi = 0.787
.param vlo = 0.0125
.param vos = 2m
* gmin at 1e-15 S: the default 1 pS adds pA to every junction and swamps the droop
.option reltol=1e-5 gmin=1e-15

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

* Three frames of 250 us: codes vhi, vlo, vhi; 5 us track, 20 ns non-overlap
vpd    pds  0 pwl(0 {vdd} 40u {vdd} 40.0002u 0)
vtrk   trks 0 pwl(0 {vdd} 42u {vdd} 42.0002u 0
+                 150.02u 0 150.0202u {vdd} 155.02u {vdd} 155.0202u 0
+                 400.02u 0 400.0202u {vdd} 405.02u {vdd} 405.0202u 0
+                 650.02u 0 650.0202u {vdd} 655.02u {vdd} 655.0202u 0)
vhld   hlds 0 pwl(0 0 42.02u 0 42.0202u {vdd} 150u {vdd} 150.0002u 0
+                 155.04u 0 155.0402u {vdd} 400u {vdd} 400.0002u 0
+                 405.04u 0 405.0402u {vdd} 650u {vdd} 650.0002u 0
+                 655.04u 0 655.0402u {vdd})
rpd    pds  pd  1k
rtrk   trks trk 1k
rhld   hlds hld 1k

* ------------------------------------------------------------------------------
* Network stand-in
* ------------------------------------------------------------------------------
* 770 kOhm onto 32 pF; the driver is released before each track, so NRC floats
vsrc   src  0 pwl(0 {vhi} 155u {vhi} 155.1u {vlo} 405u {vlo} 405.1u {vhi})
vdrv   drv  0 pwl(0 0 40u 0 40.01u 1 149.9u 1 149.91u 0 160u 0 160.01u 1
+                 399.9u 1 399.91u 0 410u 0 410.01u 1 649.9u 1 649.91u 0)
rnet   src  srcr 770k
snet   srcr nrc drv 0 swdrv
.model swdrv sw(vt=0.5 vh=0.1 ron=1 roff=1e16)
cnet   nrc  0 32p
vsense nrc  nrcp 0

xsh    vdda 0 nrcp bin out trk hld pd redac_sh

* ------------------------------------------------------------------------------
* Buffer stand-in
* ------------------------------------------------------------------------------
* Bench follower: vos of input offset, a 5 MHz pole and 1 kOhm out, into 10 pF
* The hold-node junctions see only the offset, so the droop scales with vos; 2 mV is
* an assumed offset for the real buffer.
ebin   bp0  0 bin 0 1
vofs   bp1  bp0 {vos}
rpole  bp1  bp2 1k
cpole  bp2  0 31.8p
ebuf   bp3  0 bp2 0 1
rbuf   bp3  out 1k
cload  out  0 10p

.control
set num_threads=1
save v(out) v(nrc) v(bin) v(xsh.ch) v(xsh.pwo) v(xsh.mt) v(xsh.tc) v(xsh.wr) i(vdda) i(vsense)
tran 10n 900u

* Every figure starts at a sentinel, so a failed measure shows
let ipd = 1
let iop = 1
let o1a = 0
let o1b = 1
let o2a = 0
let o2b = 1
let o3a = 0
let n2a = 0
let n2b = 1
let n3a = 0
let n3b = 1
let p2 = 0
let p3 = 0
let b2 = 1
let tw1 = 0
let lk2 = 1
let lk3 = 1

* Power-down and operating current
meas tran ipd avg i(vdda) from=30u to=39.5u
meas tran iop avg i(vdda) from=400.02u to=650.02u

* Leakage into the network during a conversion, old code at the other end of the range
meas tran lk2 avg i(vsense) from=380u to=395u
meas tran lk3 avg i(vsense) from=630u to=645u

* Droop over the 245 us holds at vhi and vlo
meas tran o1a find v(out) at=155.5u
meas tran o1b find v(out) at=399.9u
meas tran o2a find v(out) at=405.5u
meas tran o2b find v(out) at=649.9u
meas tran o3a find v(out) at=655.5u

* Network before and at the end of each track
meas tran n2a find v(nrc) at=400u
meas tran n2b find v(nrc) at=404.95u
meas tran n3a find v(nrc) at=650u
meas tran n3b find v(nrc) at=654.95u
meas tran p2 find v(out) at=399.9u
meas tran p3 find v(out) at=649.9u
meas tran b2 find v(bin) at=399.9u
meas tran tw1 when v(xsh.wr)=0.9 fall=1 from=400.1u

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
meas tran ta when v(xsh.tc)=1.4 rise=1 from=400.01u
meas tran tb when v(xsh.tc)=1.4 fall=1 from=401u
meas tran tc when v(xsh.tc)=1.4 rise=1 from=650.01u
meas tran td when v(xsh.tc)=1.4 fall=1 from=651u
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

let vosv = p2 - b2
let droop_hi = abs(o1b - o1a) * 1e6
let droop_lo = abs(o2b - o2a) * 1e6
let droop_max = droop_hi
if droop_lo > droop_hi
  let droop_max = droop_lo
end

* Held error of the first conversion after a full-scale step, less twice the offset
let e2 = abs(o2a - n2a - 2 * vosv) * 1e6
let e3 = abs(o3a - n3a - 2 * vosv) * 1e6
let step_err = e2
if e3 > e2
  let step_err = e3
end

* Charge shared with the network: the part of the NRC move during the track that
* follows the previous output, from the falling and the rising step together
let cin = abs(32e-12 * ((n2b - n2a) - (n3b - n3a)) / ((p2 - n2a) - (p3 - n3a))) * 1e15
let nkick = ((n2b - n2a) + (n3b - n3a)) / 2 * 1e6

let tw = tw1 - 400e-6
let tw_us = tw * 1e6
let lk2_pa = abs(lk2) * 1e12
let lk3_pa = abs(lk3) * 1e12
let leak = lk2_pa
if lk3_pa > lk2_pa
  let leak = lk3_pa
end
let idd_pd = abs(ipd) * 1e9
let idd_op = abs(iop) * 1e9

echo "droop_hi_uv = $&droop_hi"
echo "droop_lo_uv = $&droop_lo"
echo "droop_max_uv = $&droop_max"
echo "step_err_down_uv = $&e2"
echo "step_err_up_uv = $&e3"
echo "step_err_uv = $&step_err"
echo "cin_bin_ff = $&cin"
echo "nrc_kick_uv = $&nkick"
echo "t_well_us = $&tw_us"
echo "fwd_bias_nrc_mv = $&fwd_mv"
echo "fwd_bias_ch_mv = $&fwdc_mv"
echo "leak_nrc_pa = $&leak"
echo "idd_pd_na = $&idd_pd"
echo "idd_op_na = $&idd_op"
.endc
.end
