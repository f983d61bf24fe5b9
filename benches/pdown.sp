* pdown: analog supply and reference current in power-down
* ------------------------------------------------------------------------------
* pdown.sp  Analog current in power-down after conversions
* ------------------------------------------------------------------------------
.param sel2=0 sel1=1 sel0=1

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

.tran 1e-6 1e-3 0 0.5e-6
.control
set num_threads=1
save i(vdda) i(vvref) v(done) v(pda) v(out)
stop when v(done) > 0.5
run

* Power-down entry after the conversions, and 50 us from 25 us after it
meas tran done_max max v(done)
meas tran t_down when v(pda)=0.9 rise=1 from=50e-6
meas tran out_before find v(out) at=t_down
let t_held = t_down + 1e-6
let t_from = t_down + 25e-6
let t_to = t_down + 75e-6
meas tran idda_avg avg i(vdda) from=$&t_from to=$&t_to
meas tran iref_avg avg i(vvref) from=$&t_from to=$&t_to
meas tran out_max max v(out) from=$&t_from to=$&t_to
meas tran pda_min min v(pda) from=$&t_held to=$&t_to
let i_analog_ua = -(idda_avg + iref_avg) * 1e6
let i_reference_ua = -iref_avg * 1e6
let out_pd_mv = out_max * 1e3
let out_before_mv = out_before * 1e3

* Figures only after real conversions and a power-down that held
echo "out_before_mv = $&out_before_mv"
if out_before > 0.7 and pda_min > 0.5 and done_max > 0.5
  echo "i_analog_ua = $&i_analog_ua"
  echo "i_reference_ua = $&i_reference_ua"
  echo "out_pd_mv = $&out_pd_mv"
else
  echo "pdown: no power-down after converting code 1008"
end
.endc
.end
