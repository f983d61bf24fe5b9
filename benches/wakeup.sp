* wakeup: warm wake-up to code 1008 from a powered-down output
* ------------------------------------------------------------------------------
* wakeup.sp  Warm wake-up from a powered-down output
* ------------------------------------------------------------------------------
.param sel2=0 sel1=1 sel0=0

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

* Device bypass skips the model evaluation of every transistor whose terminals
* have not moved, which is most of them between the sequencer's edges
.options bypass=1

.tran 1e-6 5e-3 0 0.5e-6
.control
set num_threads=1
save v(out) v(mark) v(done) v(wake)
stop when v(done) > 0.5
run
wrdata wakeup.dat v(out) v(mark) v(done) v(wake)
.endc
.end
