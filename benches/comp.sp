* comp: calibration comparator resolution, offset, noise, static current and leakage
* ------------------------------------------------------------------------------
* comp.sp  Calibration comparator bench
* ------------------------------------------------------------------------------

.param vcm   = 0.4
.param dvin  = 0
.param tclk  = 7u
.option reltol=1e-5

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

* Controls through 1 kOhm with 200 ps edges
vpd    pds   0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
vcsmp  csmps 0 pwl(0 {vdd} 4u {vdd} 4.0002u 0)
vclk   clks  0 pwl(0 0 {tclk} 0 {tclk+0.2n} {vdd} {tclk+4u} {vdd} {tclk+4.0002u} 0)
rpd    pds   pd   1k
rcsmp  csmps csmp 1k
rclk   clks  clk  1k

* ------------------------------------------------------------------------------
* Network stand-in and comparator
* ------------------------------------------------------------------------------
* NRC through 10 kOhm onto 32 pF: Ccal reset at 0 V, sampled at vcm, then dvin added
vnrc   src   0 pwl(0 0 1.5u 0 1.6u {vcm} 4.2u {vcm} 4.3u {vcm+dvin})
rsrc   src   nrcs 10k
cnet   nrcs  0 32p
vsense nrcs  nrc 0

xcmp   vdda 0 nrc csmp clk q pd redac_comp

* Next stage, synchroniser input and route
xldn   ql  q vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldp   ql  q vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vss    vss 0 0
cldq   q   0 10f

* ------------------------------------------------------------------------------
* Preamplifier-phase replica for .noise
* ------------------------------------------------------------------------------
* Tail and input pair as in the block, drains held at mid-integration (0.25 V)
vrdd   rdd  0 {vdd}
vrcm   rcm  0 {vcm}
vrin   rin  rcm dc 0 ac 1
xrt    rtl  0   rdd rdd sky130_fd_pr__pfet_01v8_hvt w=2  l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra    rda  rin rtl rdd sky130_fd_pr__pfet_01v8     w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrb    rdb  rcm rtl rdd sky130_fd_pr__pfet_01v8     w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
vrda   rda  rmid 0
vrdb   rdb  rmid 0
vrmid  rmid 0 0.25
hrout  rout 0 poly(2) vrda vrdb 0 1 -1

.control
set num_threads=1
save v(q) v(nrc) v(clk) v(xcmp.ccal) v(xcmp.oa) v(xcmp.ob) v(xcmp.xa) v(xcmp.xb) i(vdda) i(vsense) v(vdda)
set okall = 1
set tdmax = 0
set offs = ( )
set injs = ( )

* ------------------------------------------------------------------------------
* Trip search and decisions at 0.3 V and 0.5 V
* ------------------------------------------------------------------------------
foreach cm 0.3 0.5
  alterparam vcm = $cm
  alterparam tclk = 7e-6
  set lo = -0.04
  set hi = 0.04
  repeat 16
    let midv = ($lo + $hi) / 2
    set mv = "$&midv"
    alterparam dvin = $mv
    reset
    tran 5n 11.6u
    let qend = -1
    let vh = -1
    meas tran qend find v(q) at=11.5u
    meas tran vh find v(vdda) at=1u
    if qend < -0.5
      set okall = 0
    end
    if qend > vh / 2
      set hi = $mv
    else
      set lo = $mv
    end
    destroy all
  end

  * Trip point as the held difference V(NRC) - V(Ccal) at the clock edge
  let dtrip = ($lo + $hi) / 2
  set dtv = "$&dtrip"
  alterparam dvin = $dtv
  reset
  tran 5n 11.6u
  let dd = v(nrc) - v(xcmp.ccal)
  let dtr = 1
  meas tran dtr find dd at=6.99u
  let offv = dtr * 1000
  set offs = ( $offs "$&offv" )
  let cb = 1
  let ca = 0
  meas tran cb find v(xcmp.ccal) at=3.99u
  meas tran ca find v(xcmp.ccal) at=4.15u
  let injv = (ca - cb) * 1e6
  set injs = ( $injs "$&injv" )
  destroy all

  * Decisions 0.16 mV above and below the trip point
  foreach sgn 1 -1
    let dset = $dtv + $sgn * 0.16e-3
    set dsv = "$&dset"
    alterparam dvin = $dsv
    reset
    tran 5n 11.6u
    let qend = -1
    let qdur = -1
    let vh = -1
    let tc = -1
    let to = -1
    meas tran vh find v(vdda) at=1u
    meas tran qdur find v(q) at=10.9u
    meas tran qend find v(q) at=11.5u
    meas tran tc when v(clk)=0.9 rise=1
    if $sgn > 0
      meas tran to when v(q)=0.9 rise=1
      if qend < vh / 2
        set okall = 0
      end
    else
      meas tran to when v(xcmp.oa)=0.9 rise=1
      if qend > vh / 2
        set okall = 0
      end
    end
    if qdur < -0.5
      set okall = 0
    end
    if to < -0.5
      set okall = 0
    end
    let td = (to - tc) * 1e9
    if td > $tdmax
      set tdmax = "$&td"
    end
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Static current with CLK low and in power-down
* ------------------------------------------------------------------------------
alterparam vcm = 0.4
alterparam dvin = 0
alterparam tclk = 7e-6
reset
tran 5n 11.6u
let ipd = 1
let icl = 1
let iev = 1
meas tran ipd avg i(vdda) from=0.3u to=0.45u
meas tran icl avg i(vdda) from=5u to=6.9u
meas tran iev avg i(vdda) from=7u to=11u
let ipd_na = abs(ipd) * 1e9
let icl_na = abs(icl) * 1e9
let iev_ua = abs(iev) * 1e6
let istat = ipd_na
if icl_na > ipd_na
  let istat = icl_na
end
set istv = "$&istat"
set ipdv = "$&ipd_na"
set iclv = "$&icl_na"
set iev = "$&iev_ua"
destroy all

* ------------------------------------------------------------------------------
* Leakage into NRC and Ccal hold, trial 0.4 V, NRC at 0.787 V and 12.5 mV
* ------------------------------------------------------------------------------
set leakmax = -1
set droopmax = -1
alterparam tclk = 100e-6
foreach vl 0.787 0.0125
  let dl = $vl - 0.4
  set dlv = "$&dl"
  alterparam dvin = $dlv
  reset
  * gmin at 1e-15 S, set after the reset that restores it: the default 1 pS adds a
  * few pA to every junction and swamps the leakage
  option gmin=1e-15
  tran 10n 48u
  let ilk = 1
  let c0 = 0
  let c1 = 1
  meas tran ilk avg i(vsense) from=44u to=47u
  meas tran c0 find v(xcmp.ccal) at=6u
  meas tran c1 find v(xcmp.ccal) at=46u
  let ilk_pa = abs(ilk) * 1e12
  let dr_uv = abs(c1 - c0) * 1e6
  if ilk_pa > $leakmax
    set leakmax = "$&ilk_pa"
  end
  if dr_uv > $droopmax
    set droopmax = "$&dr_uv"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Integration noise estimate
* ------------------------------------------------------------------------------
* Input-referred density of the replica pair, integrated through the sinc of the
* integration window (xb from 20 mV to 0.5 V); lower bound 10 kHz, below the rate of
* calibration decisions
alterparam vcm = 0.4
alterparam tclk = 7e-6
alterparam dvin = 0.16e-3
reset
tran 5n 11.6u
let ts = 1
let tx = 2
meas tran ts when v(xcmp.xb)=0.02 rise=1
meas tran tx when v(xcmp.xb)=0.5 rise=1
let tint = tx - ts
set tintv = "$&tint"
destroy all
noise v(rout) vrin dec 50 1e4 1e10
setplot noise1
let fx = pi * frequency * $tintv
let hh = sin(fx) / fx
let s2 = inoise_spectrum * inoise_spectrum * hh * hh
let nvar = integ(s2)
let nuv = sqrt(nvar[length(nvar) - 1]) * 1e6
let tint_ns = $tintv * 1e9

echo "decide_ok = $okall"
echo "t_decide_ns = $tdmax"
let off03 = $offs[1]
let off05 = $offs[2]
let offm = (off03 + off05) / 2
echo "offset_mv = $&offm"
echo "offset_cm03_mv = $&off03"
echo "offset_cm05_mv = $&off05"
let inj03 = $injs[1]
let inj05 = $injs[2]
echo "inject_cm03_uv = $&inj03"
echo "inject_cm05_uv = $&inj05"
echo "noise_uv = $&nuv"
echo "t_integrate_ns = $&tint_ns"
echo "idd_static_na = $istv"
echo "idd_pd_na = $ipdv"
echo "idd_clk_low_na = $iclv"
echo "idd_eval_ua = $iev"
echo "leak_nrc_pa = $leakmax"
echo "ccal_droop_uv = $droopmax"
.endc
.end
