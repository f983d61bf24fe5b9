* rcnet_tau: time constant of the RC network
vdrv drv 0 pulse(0 {vref} 1u 1n 1n 1 2)
rsrc drv xdrv 50
xnet xdrv nrc 0 redac_rcnet
.tran 0.2u 120u
.control
run
meas tran t50 when v(nrc)=0.4 rise=1
let tau_us = (t50 - 1e-6) / 0.693147 * 1e6
echo "tau_us = $&tau_us"
.endc
.end
