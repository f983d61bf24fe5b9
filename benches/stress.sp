* stress: terminal voltages of the driver and sample-hold devices
* ------------------------------------------------------------------------------
* stress.sp  Device terminal voltages through wake-up and search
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

* The default gmin with a tight current tolerance. Internal nodes of the
* series stacks have almost no conductance when their devices are off, and with
* gmin at 1e-15 S the default abstol lets them wander by hundreds of volts.
* Gear integration, because trapezoidal ringing at the 0.5 ns steps across an
* edge lifts every inverter output a few hundred mV above its supply.
.options gmin=1e-12 abstol=1e-15 method=gear

* Every node is kept, because the post script reads the terminals of every
* device from the netlists
.tran 1e-6 5e-3 0 0.5e-6
.control
set num_threads=1
stop when v(done) > 0.5
run
write stress.raw
.endc
.end
