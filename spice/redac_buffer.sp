* ------------------------------------------------------------------------------
* redac_buffer.sp  Output buffer, exchanged folded cascode and Miller stage
* ------------------------------------------------------------------------------
.subckt redac_buffer VDDA VSSA BIN FB OUT IBP PD XCH

* ---- Control inverters --------------------------------------------------------
* minimum width, L 0.5 um: a 0.15 um device leaks ten times more at 125 C
xpdi1p power_up   PD         VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi1n power_up   PD         VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi2p power_down power_up   VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi2n power_down power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- Bias distribution -------------------------------------------------------
* IBP diode, 1 uA into redac_bias; 4/2 um unit in weak to moderate inversion
xbp0   IBP        IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6

* sink bias, 1 uA; diode is one third of a sink
xbn0p  bias_n     IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xbn0   bias_n     bias_n     bias_n_s  VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
* switch at the sink's current density, so the drops match
xbn0s  bias_n_s   power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1.33 l=0.5 ad=0.39 as=0.39 pd=3.3  ps=3.3

* NMOS cascode bias, 1 uA
* The diode is half a cascode at half its current, so the fold nodes sit at
* 1 uA times the resistor. The resistor has the length of the core resistor in
* redac_bias, so the fold voltage follows kT/q, as the sinks' saturation does.
xbc0p  cascode_n  IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xbc0   cascode_n  cascode_n  casn_r    VSSA sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.6  ps=8.6
xrf    casn_r     casn_s     VSSA           sky130_fd_pr__res_high_po   w=0.69 l=300
* branch switches, 1/0.5 um, a few mV at 1 uA
xbc0s  casn_s     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6

* PMOS cascode bias, 0.5 uA from half the sink-bias diode. The long diode sets
* 0.28 to 0.69 V across the top mirror (ss_cold to ff_hot). At 0.15 V the mirror
* sat at the edge of triode, where the mismatch of the PMOS cascodes, which are
* not exchanged, reaches the offset.
xbc1   cascode_p  cascode_p  VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=19  ad=0.12 as=0.12 pd=1.4  ps=1.4
xbc1n  cascode_p  bias_n     casp_s    VSSA sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.6  ps=4.6
xbc1s  casp_s     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6

* ---- Exchange control --------------------------------------------------------
* XCH = 1 exchanges the pair inputs and the branches; crossed follows it only
* while powered up
xxi1p  xch_b      XCH        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxi1n  xch_b      XCH        VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxi2p  xch_t      xch_b      VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxi2n  xch_t      xch_b      VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4

* The exchange into hold waits about 10 ns, until the hold capacitor is off OUT;
* the exchange back is immediate. XCH rises on the same clock edge as TRK falls,
* and an exchange before the hold capacitor is released samples the wrong offset.
xxdp   xch_late   xch_b      VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.4  ps=1.4
xxdn   xch_late   xch_b      VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxdc   VDDA       xch_late   VDDA      VDDA sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.6  ps=4.6

* crossed_b = not (XCH and delayed XCH and power_up)
xxn1n  crossed_b  xch_t      xn1       VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxn2n  xn1        xch_late   xn2       VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxn3n  xn2        power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxn1p  crossed_b  xch_t      VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxn2p  crossed_b  xch_late   VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xxn3p  crossed_b  power_up   VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4

* switch gate drivers, twice the pin inverter for about 10 fF each
xxc1p  crossed    crossed_b  VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxc1n  crossed    crossed_b  VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxc2p  straight   crossed    VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xxc2n  straight   crossed    VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3

* Well timer, about 10 nA from IBP into 100 fF, runs from XCH falling
xwtp   ramp       IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=19  ad=0.12 as=0.12 pd=1.4  ps=1.4
xwtc   VDDA       ramp       VDDA      VDDA sky130_fd_pr__pfet_01v8     w=6    l=2   ad=1.74 as=1.74 pd=12.6 ps=12.6
* Reset in hold and in power-down. The hold reset follows crossed, not XCH, so
* that the well does not drop to VSSA for the 10 ns of the exchange delay.
xwtr1  ramp       crossed    VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xwtr2  ramp       power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
* long inverter, little crowbar current on the slow ramp
xwti1p ramp_b     ramp       VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.4  ps=1.4
xwti1n ramp_b     ramp       VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.4  ps=1.4

* well_high = crossed or ramp done
xwn1n  well_high  crossed_b  wn1       VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xwn2n  wn1        ramp_b     VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3  ps=2.3
xwn1p  well_high  crossed_b  VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xwn2p  well_high  ramp_b     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xwi1p  well_low   well_high  VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xwi1n  well_low   well_high  VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- Input exchange ------------------------------------------------------------
* One NMOS row in an isolated p-well: FB, gate_b, BIN, gate_a, FB. BIN and gate_a
* are single diffusions, each shared by two gates, so that in hold two junctions
* and two off channels leak into the held node, all at the offset voltage.
xgbf   gate_b     crossed    FB        input_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0     as=0.12 pd=0    ps=1.4
xgbb   gate_b     straight   BIN       input_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12 pd=1.4  ps=1.4
xgab   gate_a     crossed    BIN       input_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0    pd=1.4  ps=0
xgaf   gate_a     straight   FB        input_well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0     as=0.12 pd=0    ps=1.4

* The well sits on FB, so that the held node's junctions see only the offset and
* add no capacitance to BIN at the end of track. For about 2 us after XCH falls it
* sits on VSSA instead, because OUT is still at the old code while the track step
* slews, and a falling step would forward-bias the BIN junctions from OUT into the
* network.
xwlo   input_well well_low   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xwhi   input_well well_high  FB        VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Well junctions, 3 x 5 um over deep n-well on VDDA
cjw    input_well VDDA       4f
xddn   VSSA       VDDA       sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=16

* ---- First stage ---------------------------------------------------------------
* tail 2 uA, two units
xtail1 tail       IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xtail2 tail       IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6

* Input pair, wells on VDDA. The body effect raises the gate-source voltage at
* low input, which leaves room for the pair and the sinks at 12.5 mV at ff_hot.
* 4/0.5 um keeps the gate-body charge at BIN near 3 fF.
xina   fold_a     gate_a     tail      VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xinb   fold_b     gate_b     tail      VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6

* Folding sinks, 3 uA each, more than the tail, so neither cascode branch cuts
* off while the pair slews
xsinka fold_a     bias_n     sink_a    VSSA sky130_fd_pr__nfet_01v8     w=12   l=2   ad=3.48 as=3.48 pd=24.6 ps=24.6
xsinkb fold_b     bias_n     sink_b    VSSA sky130_fd_pr__nfet_01v8     w=12   l=2   ad=3.48 as=3.48 pd=24.6 ps=24.6
* switches 4/0.5 um, about 2 mV at 3 uA
xswa   sink_a     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xswb   sink_b     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6

* NMOS cascodes, 2 uA; L 4 um for output resistance
xcasna drain_a    cascode_n  fold_a    VSSA sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6
xcasnb drain_b    cascode_n  fold_b    VSSA sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6

* Branch exchange above the NMOS cascodes, so that the cascodes are exchanged
* with the pair and the sinks. Each switch is in series with a cascode output and
* carries 2 uA; 1/0.15 um drops a few mV.
xdam   drain_a    straight   mirror    VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdbs   drain_b    straight   stage1    VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdas   drain_a    crossed    stage1    VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdbm   drain_b    crossed    mirror    VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* PMOS cascode mirror load, 2 uA a side; 8/2 um, long enough to hold its share
* of the offset down, short enough to keep the mirror pole high
xtopa  top_a      mirror     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.6 ps=16.6
xtopb  top_b      mirror     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.6 ps=16.6

* Mirror exchange. Top a is the diode when straight and feeds the stage when
* crossed. 1/0.15 um, a few mV at 2 uA.
xtam   top_a      crossed    pcas_m    VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xtbs   top_b      crossed    pcas_s    VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xtas   top_a      straight   pcas_s    VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xtbm   top_b      straight   pcas_m    VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* cascodes 4/1 um, half the mirror width to keep the mirror node light
xcaspm mirror     cascode_p  pcas_m    VDDA sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.6  ps=8.6
xcasps stage1     cascode_p  pcas_s    VDDA sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.6  ps=8.6

* ---- Second stage ------------------------------------------------------------
* source 20 uA, 20 units, about 1.3 V/us into 14 pF; hvt switch 4/0.5 um drops
* about 30 mV
xoutsw out_s      power_down VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xoutp  OUT        IBP        out_s     VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6  m=20

* 40/0.5 um: weak inversion, so 12.5 mV at OUT costs little gate swing
xoutn  OUT        stage1     VSSA      VSSA sky130_fd_pr__nfet_01v8     w=5    l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=8

* Miller capacitor about 1.1 pF, 22 um square. The 37 kOhm zero resistor puts
* the zero near the output pole into 14 pF, which buys back the phase of the
* smaller capacitor and shortens the step.
xrz    stage1     comp       VSSA           sky130_fd_pr__res_high_po   w=0.69 l=80
xcc    comp       OUT                       sky130_fd_pr__cap_mim_m3_1  w=22   l=22

* ---- Power-down clamps -------------------------------------------------------
* minimum-current clamps, L 0.5 um for low leakage while off
xclbp  IBP        power_up   VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xclbn  bias_n     power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xclcn  cascode_n  power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xcls1  stage1     power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
* 2/0.5 um discharges 14 pF in well under 1 us
xclout OUT        power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Wiring estimate -----------------------------------------------------------
cw1  tail       VSSA 3f
cw2  fold_a     VSSA 3f
cw3  fold_b     VSSA 3f
cw4  mirror     VSSA 3f
cw5  stage1     VSSA 5f
cw6  IBP        VSSA 5f
cw7  bias_n     VSSA 3f
cw8  OUT        VSSA 10f
cw9  gate_a     VSSA 0.5f
cw10 gate_b     VSSA 0.3f
cw11 drain_a    VSSA 2f
cw12 drain_b    VSSA 2f
cw13 pcas_m     VSSA 2f
cw14 pcas_s     VSSA 2f
cw15 crossed    VSSA 3f
cw16 straight   VSSA 3f
cw17 input_well VSSA 1f
.ends redac_buffer
