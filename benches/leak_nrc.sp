* leak_nrc: leakage into NRC with every switch off
* ------------------------------------------------------------------------------
* leak_nrc.sp  Leakage into NRC with every switch off
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, reference and NRC level
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vrefs vsrc 0 {vref}
rref  vsrc vref 50
vnrc  nrc  0 0.4

* ------------------------------------------------------------------------------
* Controls, all low through 1 kOhm
* ------------------------------------------------------------------------------
vlow  low_s 0 0
rpd   low_s pd   1k
rpreg low_s preg 1k
rdrvh low_s drvh 1k
rdrvl low_s drvl 1k
rprer low_s prer 1k
rcsmp low_s csmp 1k
rclk  low_s clk  1k
rtrk  low_s trk  1k
vhigh high_s 0 {vdd}
rhld  high_s hld 1k
roen  high_s oen 1k

* Buffer output, moved over the range below
vbout bout 0 0.4
cout  out  0 10p

* ------------------------------------------------------------------------------
* Devices on NRC
* ------------------------------------------------------------------------------
* The current of vnrc is the total, so every block placed here is counted
xd   vdda 0 vref xdrv nrc drvh drvl preg prer pd redac_driver
vx   xdrv xnet 0
xnet xnet nrc 0 redac_rcnet
xcmp vdda 0 nrc csmp clk q pd redac_comp
xsh  vdda 0 nrc bin bout out trk hld oen pd redac_sh

* Lower gmin, because the default conductance across every junction adds
* picoamperes at each level, the size of the figure itself
.options gmin=1e-15

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 12.5e-3
let levels[1] = 0.4
let levels[2] = 0.787
let total = vector(9)
let via_xdrv = vector(9)

* Every pair of NRC and BOUT levels, because the T-switch of the sample-hold
* leaks most with NRC and BOUT at opposite ends of the range
let k = 0
while k < 3
  let level = levels[k]
  alter vnrc dc = $&level
  let j = 0
  while j < 3
    let hold = levels[j]
    alter vbout dc = $&hold
    op
    let total[3 * k + j] = i(vnrc)
    let via_xdrv[3 * k + j] = i(vx)
    let j = j + 1
  end
  let k = k + 1
end

* Positive is current pushed into NRC; rows are NRC, columns BOUT
let leak_12m5_pa = total[0] * 1e12
let leak_400m_pa = total[4] * 1e12
let leak_787m_pa = total[8] * 1e12
let leak_nrc12m5_bout787m_pa = total[2] * 1e12
let leak_nrc787m_bout12m5_pa = total[6] * 1e12
let xdrv_12m5_pa = via_xdrv[0] * 1e12
let xdrv_787m_pa = via_xdrv[8] * 1e12
let leak_nrc_pa = vecmax(abs(total)) * 1e12
echo "leak_12m5_pa = $&leak_12m5_pa"
echo "leak_400m_pa = $&leak_400m_pa"
echo "leak_787m_pa = $&leak_787m_pa"
echo "leak_nrc12m5_bout787m_pa = $&leak_nrc12m5_bout787m_pa"
echo "leak_nrc787m_bout12m5_pa = $&leak_nrc787m_bout12m5_pa"
echo "xdrv_12m5_pa = $&xdrv_12m5_pa"
echo "xdrv_787m_pa = $&xdrv_787m_pa"
echo "leak_nrc_pa = $&leak_nrc_pa"
.endc
.end
