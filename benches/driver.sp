* driver: on-resistances, break-before-make, preset settling, tau, power-down current
* ------------------------------------------------------------------------------
* driver.sp  Driver and preset switch bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vrefs vsrc 0 {vref}
rref  vsrc vref 50

* ------------------------------------------------------------------------------
* Controls, 200 ps edges through 1 kOhm
* ------------------------------------------------------------------------------
.param tr = 200p
vpd   pd_s   0 pwl(0 {vdd} 30u {vdd} {30u+tr} 0)
vpreg preg_s 0 pwl(0 {vdd} 32u {vdd} {32u+tr} 0 70u 0 {70u+tr} {vdd} 72u {vdd} {72u+tr} 0)
vdrvh drvh_s 0 pwl(0 0 32u 0 {32u+tr} {vdd} 62u {vdd} {62u+tr} 0 65u 0 {65u+tr} {vdd} 66u {vdd} {66u+tr} 0
+                  72u 0 {72u+tr} {vdd})
vdrvl drvl_s 0 pwl(0 0 62u 0 {62u+tr} {vdd} 65u {vdd} {65u+tr} 0 66u 0 {66u+tr} {vdd} 72u {vdd} {72u+tr} 0)
vprer prer_s 0 pwl(0 0 72u 0 {72u+tr} {vdd} 82u {vdd} {82u+tr} 0)
rpd   pd_s   pd   1k
rpreg preg_s preg 1k
rdrvh drvh_s drvh 1k
rdrvl drvl_s drvl 1k
rprer prer_s prer 1k

* ------------------------------------------------------------------------------
* Driver and RC network
* ------------------------------------------------------------------------------
xd   vdda 0 vref xdrv nrc drvh drvl preg prer pd redac_driver
vim  xdrv xnet 0
xnet xnet nrc 0 redac_rcnet

* ------------------------------------------------------------------------------
* Threshold replicas of the output devices
* ------------------------------------------------------------------------------
* Constant-current threshold at 100 nA per square, with the source at VSSA and at VREF
vgr  grep 0 0
vdr0 drep0 0 50m
vdr8 drep8 0 850m
vsr8 srep8 0 800m
xrep0 drep0 grep 0     0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep8 drep8 grep srep8 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gear and a tight reltol, because the on-resistances are read from a drop of
* a few millivolts and trapezoidal ringing corrupts the current of vim
.options reltol=1e-5 method=gear
.tran 0.1n 84u

.control
set num_threads=1
save all @vim[i]

* Thresholds
dc vgr 0 2.5 1m
meas dc vt0 when i(vdr0)=-5.556e-7
meas dc vg8 when i(vdr8)=-5.556e-7
let vt8 = vg8 - 0.8
set vt0 = $&vt0
set vt8 = $&vt8
echo "vt_src0_v = $vt0"
echo "vt_src800m_v = $vt8"

tran 0.1n 84u 0 5n
let i_supply = -(i(vdda) + i(vrefs))
let vgs_high = v(xd.gate_high) - v(xdrv)
let vgs_low = v(xd.gate_low)

* On-resistances, reference source included
meas tran vx_h avg v(xdrv) from=32.9u to=33.1u
meas tran vs_h avg v(vsrc) from=32.9u to=33.1u
meas tran ix_h avg i(vim) from=32.9u to=33.1u
meas tran vx_l avg v(xdrv) from=62.9u to=63.1u
meas tran ix_l avg i(vim) from=62.9u to=63.1u
let r_high_ohm = (vs_h - vx_h) / ix_h
let r_low_ohm = vx_l / (-ix_l)
let r_diff_ohm = abs(r_high_ohm - r_low_ohm)
echo "r_high_ohm = $&r_high_ohm"
echo "r_low_ohm = $&r_low_ohm"
echo "r_diff_ohm = $&r_diff_ohm"

* High side again after 28 us on, for the droop of the boosted gate
meas tran vx_h2 avg v(xdrv) from=60.9u to=61.1u
meas tran vs_h2 avg v(vsrc) from=60.9u to=61.1u
meas tran ix_h2 avg i(vim) from=60.9u to=61.1u
let r_high_drift_ohm = (vs_h2 - vx_h2) / ix_h2 - r_high_ohm
echo "r_high_drift_ohm = $&r_high_drift_ohm"

* Time constant from the first high step
meas tran t50 when v(nrc)=0.4 rise=1 from=32u
let tau_us = (t50 - 32e-6) / 0.693147 * 1e6
echo "tau_us = $&tau_us"

* Gaps, high to low at 62 and 66 us, low to high at 65 and 72 us
meas tran hoff1 when vgs_high=$vt8 fall=1 from=61.9u to=62.5u
meas tran lon1  when vgs_low=$vt0  rise=1 from=61.9u to=62.5u
meas tran loff2 when vgs_low=$vt0  fall=1 from=64.9u to=65.5u
meas tran hon2  when vgs_high=$vt0 rise=1 from=64.9u to=65.5u
meas tran hoff3 when vgs_high=$vt8 fall=1 from=65.9u to=66.5u
meas tran lon3  when vgs_low=$vt0  rise=1 from=65.9u to=66.5u
meas tran loff4 when vgs_low=$vt0  fall=1 from=71.9u to=72.5u
meas tran hon4  when vgs_high=$vt0 rise=1 from=71.9u to=72.5u
let gap1 = (lon1 - hoff1) * 1e9
let gap2 = (hon2 - loff2) * 1e9
let gap3 = (lon3 - hoff3) * 1e9
let gap4 = (hon4 - loff4) * 1e9
let gaps = vector(4)
let gaps[0] = gap1
let gaps[1] = gap2
let gaps[2] = gap3
let gaps[3] = gap4
let bbm_gap_ns = vecmax(gaps)
let overlap_ns = -vecmin(gaps)
if overlap_ns < 0
  let overlap_ns = 0
end
echo "gap_hl1_ns = $&gap1"
echo "gap_lh1_ns = $&gap2"
echo "gap_hl2_ns = $&gap3"
echo "gap_lh2_ns = $&gap4"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "overlap_ns = $&overlap_ns"

* Edge delays from the control edge to the XDRV midpoint
meas tran tfall1 when v(xdrv)=0.4 fall=1 from=62u to=62.5u
meas tran trise2 when v(xdrv)=0.4 rise=1 from=65u to=65.5u
meas tran tfall3 when v(xdrv)=0.4 fall=1 from=66u to=66.5u
let t_fall_ns = (tfall1 - 62.0001e-6) * 1e9
let t_rise_ns = (trise2 - 65.0001e-6) * 1e9
let t_skew_ns = abs(t_rise_ns - t_fall_ns)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_skew_ns = $&t_skew_ns"

* Preset to reference, 10 us from 0 V with XDRV held at VREF. The residue is
* read 200 ns after PRER falls at 82 us, once the switch has opened, because that
* is the start of the low bit of trial L. The pin must be low by then and NRC
* quiet for the next 200 ns, or no figure is printed.
meas tran v_settled find v(nrc) at=81.99u
meas tran v_prer find v(nrc) at=82.2u
meas tran v_later find v(nrc) at=82.4u
meas tran v_ref find v(vsrc) at=82.2u
meas tran v_prer_pin find v(prer) at=82.2u
let prer_settled_uv = abs(v_settled - v_ref) * 1e6
let prer_quiet_uv = abs(v_later - v_prer) * 1e6
let prer_residue_uv = abs(v_prer - v_ref) * 1e6
echo "prer_settled_uv = $&prer_settled_uv"
if v_prer_pin < 0.1 and prer_quiet_uv < 2
  echo "prer_residue_uv = $&prer_residue_uv"
else
  echo "driver: PRER had not opened or NRC was still moving 200 ns after the release"
end

* Discharge residue after the 2 us preset to ground at 72 us
meas tran v_preg find v(nrc) at=72u
let preg_residue_uv = abs(v_preg) * 1e6
echo "preg_residue_uv = $&preg_residue_uv"

* Supply currents, power-down and switching
meas tran i_pd avg i_supply from=20u to=30u
meas tran i_idle avg i_supply from=30.5u to=31.9u
meas tran i_sw avg i(vdda) from=62u to=70u
let idd_pd_na = i_pd * 1e9
let idd_idle_na = i_idle * 1e9
let idd_vdda_switching_na = -i_sw * 1e9
let q_edge_fc = -i_sw * 8e-6 / 4 * 1e15
echo "idd_pd_na = $&idd_pd_na"
echo "idd_idle_na = $&idd_idle_na"
echo "idd_vdda_switching_na = $&idd_vdda_switching_na"
echo "q_edge_fc = $&q_edge_fc"

* Highest boosted gate and largest forward bias of the top-plate wells, high and preset cells
meas tran gmax max v(xd.gate_high) from=30u to=84u
let fwd_high = vdda - v(xd.top_high)
let fwd_ref = vdda - v(xd.top_ref)
meas tran fh max fwd_high from=30u to=84u
meas tran fr max fwd_ref from=30u to=84u
let fwd = vector(2)
let fwd[0] = fh
let fwd[1] = fr
let well_forward_mv = vecmax(fwd) * 1e3
echo "gate_high_max_v = $&gmax"

* Largest gate-source voltage of the thin-oxide output switches
let vgs_h2 = v(xd.gate_high) - v(xdrv)
let vgs_h1 = v(xd.gate_high) - v(xd.mid_high)
let vgs_r2 = v(xd.gate_ref) - v(nrc)
let vgs_r1 = v(xd.gate_ref) - v(xd.mid_ref)
meas tran vm1 max vgs_h2 from=30u to=84u
meas tran vm2 max vgs_h1 from=30u to=84u
meas tran vm3 max vgs_r2 from=30u to=84u
meas tran vm4 max vgs_r1 from=30u to=84u
let vms = vector(4)
let vms[0] = vm1
let vms[1] = vm2
let vms[2] = vm3
let vms[3] = vm4
let switch_vgs_max_v = vecmax(vms)
echo "switch_vgs_max_v = $&switch_vgs_max_v"

* Largest step on the VREF pin behind its 50 Ohm source
let vref_step = abs(v(vref) - v(vsrc))
meas tran vrg max vref_step from=30u to=84u
let vref_glitch_mv = vrg * 1e3
echo "vref_glitch_mv = $&vref_glitch_mv"
echo "well_forward_mv = $&well_forward_mv"
.endc
.end
