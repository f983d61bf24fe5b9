* supply: analog supply current in steady frames at 4 kS/s
* ------------------------------------------------------------------------------
* supply.sp  Analog supply current at 4 kS/s
* ------------------------------------------------------------------------------
.param sel2=1 sel1=0 sel0=0

* Supplies and reference
vdda  vdda  0 {vdd}
vvref vrefs 0 {vref}
rref  vrefs vref 50

* Macro and load
.include $ROOT/spice/redac_top.sp
xtop vdda 0 vref out drvh drvl preg prer trk hld csmp cmpclk pda oen xch cmpq redac_top
cload out 0 10p

.include $ROOT/benches/seq_io.inc

* gmin at 1e-15 S, because the default 1 pS across every junction drains the
* hold capacitor by several LSB per frame
.options gmin=1e-15

.tran 1e-6 2e-3 0 0.5e-6
.control
set num_threads=1
save i(vdda) i(vvref) v(mark) v(done)
stop when v(done) > 0.5
run
let idda = -i(vdda)
let iref = -i(vvref)
wrdata supply.dat idda iref v(mark)
.endc
.end
