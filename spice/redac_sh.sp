* ------------------------------------------------------------------------------
* redac_sh.sp  Sampling T-switch, hold capacitor and output switch
* ------------------------------------------------------------------------------
.subckt redac_sh VDDA VSSA NRC BIN BOUT OUT TRK HLD OEN PD

* ------------------------------------------------------------------------------
* Control input buffers
* ------------------------------------------------------------------------------
* hvt pull-ups throughout the logic: an off pfet_01v8 leaks about 0.2 uA/um at ff_hot
xitn   trkb  TRK   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xitp   trkb  TRK   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low off leakage
xihn   hldb  HLD   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xihp   hldb  HLD   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xipn   pdb   PD    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xipp   pdb   PD    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhin   hldi  hldb  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhip   hldi  hldb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xiqn   pdi   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xiqp   pdi   pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xion   oenb  OEN   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pin load near 2 fF
xiop   oenb  OEN   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Track enable, ten = TRK or PD
xten1n ten   trkb  tn1   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xten2n tn1   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xten1p ten   trkb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xten2p ten   pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtenin tenb  ten   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtenip tenb  ten   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Well timing
* ------------------------------------------------------------------------------
* The wells of the BIN and Ch switches go to the rails when HLD falls, before the
* track switches close, and stay there for about 1.2 us, until BOUT has slewed to the
* new code. A well left on the old BOUT forward-biases the switch junctions, first
* when the opening hold switch kicks BIN down and then during the slew, and pours
* charge into the floating network.
* The delay runs from HLD low, so the wells are back on BOUT before TRK falls and do
* not step again when Ch is sampled.
xrm1   dly   hldi  rm1   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, a weak pull-up for the slow ramp
xrm2   rm1   hldi  rm2   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series
xrm3   rm2   hldi  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series
xrmn   dly   hldi  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the delay node at once
xcdly  VSSA  dly   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=8    l=7    ad=2.32   as=2.32   pd=16.6 ps=16.6 $ gate capacitor, about 0.5 pF, sets 1.2 us with xrm1 to xrm3
xdsn   dsb   dly   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar current on the slow ramp
xdsp   dsb   dly   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5  l=1    ad=0.435  as=0.435  pd=4.58 ps=4.58 $ wide against xdsn, threshold near mid-supply

* Wells at rails, wr = not HLD and not delayed
xwr1n  wrb   hldb  wn1   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xwr2n  wn1   dsb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair of the NAND
xwr1p  wrb   hldb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwr2p  wrb   dsb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwrin  wr    wrb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the three well-switch gates
xwrip  wr    wrb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ balances the edges

* ------------------------------------------------------------------------------
* Switch timing, break-before-make
* ------------------------------------------------------------------------------
* Track switches close a few ns after ten, a margin for the wells if TRK rises early
xta1n  ta1   ten   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xta1p  ta1   ten   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xta2n  tb    ta1   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xta2p  tb    ta1   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, delay stage
xta3n  tbb   tb    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xta3p  tbb   tb    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the edges

* T-switch follows the Ch switch by one more stage, so Ch is sampled first
xtc1n  tc    tbb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtc1p  tc    tbb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the edges
xtc2n  tcb   tc    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtc2p  tcb   tc    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the edges

* Middle-node tie, on in power-down or when TRK and the T-switch are both off
xtx1n  tx    trkb  tx1   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, tx = nand(trkb, tcb)
xtx2n  tx1   tcb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xtx1p  tx    trkb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtx2p  tx    tcb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xty1n  tie   tx    ty1   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, tie = nand(tx, pdb)
xty2n  ty1   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xty1p  tie   tx    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xty2p  tie   pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Hold switch, s3 = HLD and not tb and not PD
xs3an  s3    hldb  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three-input NOR
xs3bn  s3    tb    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs3cn  s3    pdi   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs3ap  s3p1  hldb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three
xs3bp  s3p2  tb    s3p1  VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three
xs3cp  s3    pdi   s3p2  VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series three

* Output switch, closed on OEN or PD, so that power-down clears OUT through it
xoe1n  oe    oenb  oe1   VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, oe = nand(oenb, pdb)
xoe2n  oe1   pdb   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xoe1p  oe    oenb  VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoe2p  oe    pdb   VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoein  oeb   oe    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoeip  oeb   oe    VDDA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the edges

* ------------------------------------------------------------------------------
* Well switches
* ------------------------------------------------------------------------------
* pwo: isolated p-well of the BIN and Ch switches, over deep n-well on VDDA
xpwr   pwo   wr    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, well capacitance only
xpwon  pwo   wrb   BOUT  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries junction leakage only
xpwop  pwo   wr    BOUT  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, upper half of the range

* Well junctions
* The well capacitance is a plain estimate: the kit's pw2dn diode on a moving well stalls
* the ngspice time step, and its leakage flows into BOUT, not into BIN or Ch.
cjpw   pwo   VDDA 15f
xddn   VSSA  VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=50 perim=28 $ deep n-well under pwo, 5 x 10 um

* ------------------------------------------------------------------------------
* Signal switches
* ------------------------------------------------------------------------------
* T-switch, NRC half in the plain wells
xsan   NRC   tc    mt    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charge sharing with NRC
xsap   NRC   tcb   mt    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the top of the range
xtie   mt    tie   BOUT  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mt at BOUT against leakage

* BIN and Ch switches, one NMOS row in pwo: mt, BIN, Ch, BOUT
* NMOS only, and BIN and Ch each a single diffusion shared by two gates, so that
* two junctions leak into the hold node. With the well on BOUT there is no body
* effect at 0.8 V; in the first 1.2 us of a rising track the row is slower.
xsbn   mt    tc    BIN   pwo  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charge sharing with NRC, carries the BIN diffusion
xs3    BIN   s3    ch    pwo  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0      as=0      pd=0    ps=0    $ minimum, both diffusions shared with xsbn and xs2n
xs2n   ch    tb    BOUT  pwo  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least injection onto Ch, carries the Ch diffusion

* Output switch, transmission gate from BOUT and series resistor to OUT. Plain
* wells: a well on BOUT would forward-bias the OUT-side junctions while BOUT slews
* in track. The nfet and pfet junctions on ox leak in opposite directions.
xon    BOUT  oe    ox    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge onto OUT
xop    BOUT  oeb   ox    VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ lvt, 1 um: 130 kOhm at 0.7 V at ss_cold; 2 um doubles the pedestal at ff_hot

* The resistor holds the charging current of the 10 pF below the 20 uA source of
* the buffer after a full-scale step. With the switch alone the buffer slews and
* overshoots by about 90 mV when OEN rises.
xro    ox    OUT   VSSA sky130_fd_pr__res_high_po w=0.69 l=108 $ 50 kOhm, 0.6 us with 10 pF at tt

* Hold capacitor
* 4 pF: with 2 mV of buffer offset the hold node leaks about 1 pA at ff_hot, under
* 78 uV in a 245 us hold
xch1   ch    VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit as in the network array
xch2   ch    VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit as in the network array

* Power-down discharge of BOUT; OUT, mt, BIN, Ch and NRC follow through the closed switches
xdis   BOUT  pdi   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ clears BOUT and OUT, and NRC through the switches, within a few us

* ------------------------------------------------------------------------------
* Wiring estimate
* ------------------------------------------------------------------------------
* mt and BIN stay short: their capacitance is shared with the network on every track
cwmt   mt    VSSA 0.5f
cwbin  BIN   VSSA 1f
cwch   ch    VSSA 2f
cwpw   pwo   VSSA 1f
cwtc   tc    VSSA 1f
cwtcb  tcb   VSSA 1f
cwtb   tb    VSSA 1f
cwtbb  tbb   VSSA 1f
cwwr   wr    VSSA 2f
cwwrb  wrb   VSSA 2f
cwoe   oe    VSSA 1f
cwoeb  oeb   VSSA 1f
cwbout BOUT  VSSA 2f
cwox   ox    VSSA 1f
cwout  OUT   VSSA 2f
.ends redac_sh
