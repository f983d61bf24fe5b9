* ------------------------------------------------------------------------------
* seq_io.inc  Sequencer co-simulation and control bridges
* ------------------------------------------------------------------------------
* The sequencer runs in d_cosim with its clock inside the digital domain. Every
* output leaves it with a fixed 1 us delay and the analog step is capped at
* 0.5 us, so each output is issued at its exact digital time plus 1 us.

* Scenario select and comparator decision
vsel2 sel2 0 {sel2*vddd}
vsel1 sel1 0 {sel1*vddd}
vsel0 sel0 0 {sel0*vddd}
aseqin  [sel2 sel1 sel0 cmpq] [dsel2 dsel1 dsel0 dcmpq] seq_in
.model seq_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1e-12 fall_delay=1e-12)

* Sequencer
aseq [dsel2 dsel1 dsel0 dcmpq]
+    [dwake ddone dmark dready dxch doen dpda dcmpclk dcsmp dhld dtrk dprer dpreg ddrvl ddrvh] seq
.model seq d_cosim simulation="$ROOT/build/cosim/redac_cosim.so" delay=1e-6

* Controls with real edges through 1 kOhm
aseqout [dwake ddone dmark dready dxch doen dpda dcmpclk dcsmp dhld dtrk dprer dpreg ddrvl ddrvh]
+       [wake done mark ready sxch soen spda scmpclk scsmp shld strk sprer spreg sdrvl sdrvh] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2e-9 t_fall=0.2e-9)
rdrvh   sdrvh   drvh   1k
rdrvl   sdrvl   drvl   1k
rpreg   spreg   preg   1k
rprer   sprer   prer   1k
rtrk    strk    trk    1k
rhld    shld    hld    1k
rcsmp   scsmp   csmp   1k
rcmpclk scmpclk cmpclk 1k
rpda    spda    pda    1k
roen    soen    oen    1k
rxch    sxch    xch    1k
cmark   mark    0      10f
cdone   done    0      10f
cwake   wake    0      10f
cready  ready   0      10f
