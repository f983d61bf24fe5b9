* conv: cold wake-up, period search and conversions of four codes
* ------------------------------------------------------------------------------
* conv.sp  Cold wake-up, period search and four codes
* ------------------------------------------------------------------------------
.param sel2=0 sel1=0 sel0=1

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

.tran 1e-6 6e-3 0 0.5e-6
.control
set num_threads=1
save v(out) v(mark) v(done) v(wake)
stop when v(done) > 0.5
run
wrdata conv.dat v(out) v(mark) v(done) v(wake)
.endc
.end
