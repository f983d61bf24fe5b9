* ------------------------------------------------------------------------------
* redac_comp.sp  Calibration comparator, Ccal sampling and StrongARM
* ------------------------------------------------------------------------------
.subckt redac_comp VDDA VSSA NRC CSMP CLK Q PD

* ------------------------------------------------------------------------------
* Control input buffers
* ------------------------------------------------------------------------------
* hvt pull-ups throughout the logic: an off pfet_01v8 leaks about 0.2 uA/um at ff_hot
xclk1n clkb  CLK   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xclk1p clkb  CLK   VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low off leakage
xclk2n clki  clkb  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclk2p clki  clkb  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice, balances the edges

xpd1n  pdb   PD    VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xpd1p  pdb   PD    VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low off leakage

xcs1n  csmpb CSMP  VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xcs1p  csmpb CSMP  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low off leakage

* Evaluate only with CLK high and PD low
xevna  evalb clki  evn   VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the tail and five reset gates
xevnb  evn   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair of the NAND
xevpa  evalb clki  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ resets within 1 ns
xevpb  evalb pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ resets within 1 ns

* Sampling switch gates, break-before-make against the middle-node tie
* csg = CSMP and not PD, swon = csg and its delayed copy, tie on when csg and swon are low
xsg1n  csg   csmpb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, NOR of csmpb and PD
xsg2n  csg   PD    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsg1p  sgp   csmpb VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NOR
xsg2p  csg   PD    sgp   VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NOR
xsg3n  csgb  csg   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsg3p  csgb  csg   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdl1n  dl1   csg   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xdl1p  dl1   csg   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xdl2n  dl2   dl1   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xdl2p  dl2   dl1   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xswna  swonb csg   swn   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xswnb  swn   dl2   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xswpa  swonb csg   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xswpb  swonb dl2   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xswin  swon  swonb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two small gates to drive
xswip  swon  swonb VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the edges
xsfn   swoff swon  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tie waits for swon to fall
xsfp   swoff swon  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtg1n  tieb  csgb  tgn   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, tieb = nand(csgb, swoff)
xtg2n  tgn   swoff VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xtg1p  tieb  csgb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtg2p  tieb  swoff VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Ccal sampling T-switch
* ------------------------------------------------------------------------------
* The middle node is tied to VDDA while the switch is open, so xsw2 holds its gate at
* least 0.3 V below Ccal and passes no channel current. xsw1 then stands off VDDA
* against NRC and is long to keep its drain-induced leakage into NRC small.
xsw1   NRC   swon  mid   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, drain-induced leakage into NRC under 20 pA
xsw2   mid   swon  ccal  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 holds an empty Ccal against VDDA
xtie   mid   tieb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long hvt, off-current in pA at every corner; the ss model passes uA at L 0.5

* Junction leakage balance on Ccal
* The p+ junctions of this dummy, gate and diffusions on Ccal, leak into Ccal what the
* n+ junction of xsw2 leaks out of it; areas set at ff_hot from the kit's junction model.
xcmpn  ccal  ccal  ccal  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.0773 as=0.0773 pd=0.9  ps=0.9  $ p+ area 1.27 times the n+ area of xsw2

* Ccal, 4 pF
xccal1 ccal  VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit as in the network array
xccal2 ccal  VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit as in the network array

* ------------------------------------------------------------------------------
* StrongARM latch, PMOS input
* ------------------------------------------------------------------------------
xtail  tail  evalb VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=2    l=1.5  ad=0.58   as=0.58   pd=4.58 ps=4.58 $ about 35 uA at ff_hot and 5 uA at ss_cold; hvt for low off leakage
xina   xa    NRC   tail  VDDA sky130_fd_pr__pfet_01v8     w=40   l=0.5  ad=11.6   as=11.6   pd=80.6 ps=80.6 $ weak inversion for gm/Id near 20, area for matching
xinb   xb    ccal  tail  VDDA sky130_fd_pr__pfet_01v8     w=40   l=0.5  ad=11.6   as=11.6   pd=80.6 ps=80.6 $ matches xina

* Integration capacitors
xcia   xa    VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, integration noise near 40 uV rms at ff_hot
xcib   xb    VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ matches xcia

* Regeneration
* lvt pairs: the latch engages once xa or xb passes Vtp + Vtn, which with standard
* devices is near 1.45 V at ss_cold and costs microseconds of slow charging
xcpa   oa    ob    xa    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ minimum lvt length, small output load
xcpb   ob    oa    xb    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches xcpa
xcna   oa    ob    VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ fast regeneration
xcnb   ob    oa    VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches xcna

* Reset to VSSA while CLK is low
* The tail is reset too, because a floating tail drifts with NRC and couples into Ccal.
xrtl   tail  evalb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small node
xrxa   xa    evalb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ clears 2 pF in a few ns
xrxb   xb    evalb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches xrxa
xroa   oa    evalb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small node
xrob   ob    evalb VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xroa

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------
* ob high means NRC above Ccal and sets Q
xnan   na    oa    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal load on oa and ob
xnap   na    oa    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnbn   nb    ob    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal load on oa and ob
xnbp   nb    ob    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Set side, ql = nand(nb, qlb)
xsna   ql    nb    sn    VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xsnb   sn    qlb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xspa   ql    nb    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xspb   ql    qlb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Reset side, qlb = nand(na, ql, pdb), so Q is low in power-down
xrna   qlb   na    rn1   VSSA sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three, three times minimum
xrnb   rn1   ql    rn2   VSSA sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three
xrnc   rn2   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three
xrpa   qlb   na    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrpb   qlb   ql    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrpc   qlb   pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Output driver
xqn    Q     qlb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the route to the sequencer
xqp    Q     qlb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ balances xqn

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
cwclk  clki  VSSA 2f
cwev   evalb VSSA 4f
cwsw   swon  VSSA 2f
cwtie  tieb  VSSA 1f
cwmid  mid   VSSA 2f
cwcc   ccal  VSSA 5f
cwtl   tail  VSSA 3f
cwxa   xa    VSSA 3f
cwxb   xb    VSSA 3f
cwoa   oa    VSSA 2f
cwob   ob    VSSA 2f
cwq    Q     VSSA 5f
.ends redac_comp
