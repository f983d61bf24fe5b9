* ------------------------------------------------------------------------------
* redac_buffer.sp  Output buffer, folded cascode and Miller stage
* ------------------------------------------------------------------------------
.subckt redac_buffer VDDA VSSA BIN FB OUT IBP PD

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

* PMOS cascode bias, 0.5 uA from half the sink-bias diode; the long diode sets
* about 0.3 V across the top mirror
xbc1   cascode_p  cascode_p  VDDA      VDDA sky130_fd_pr__pfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.6  ps=2.6
xbc1n  cascode_p  bias_n     casp_s    VSSA sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.6  ps=4.6
xbc1s  casp_s     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6

* ---- First stage ---------------------------------------------------------------
* tail 2 uA, two units
xtail1 tail       IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xtail2 tail       IBP        VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6

* Input pair, wells on VDDA. The body effect raises the gate-source voltage at
* low input, which leaves room for the pair and the sinks at 12.5 mV at ff_hot.
* 4/0.5 um keeps the gate-body charge at BIN near 3 fF.
xina   fold_a     FB         tail      VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xinb   fold_b     BIN        tail      VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6

* Folding sinks, 3 uA each, more than the tail, so neither cascode branch cuts
* off while the pair slews
xsinka fold_a     bias_n     sink_a    VSSA sky130_fd_pr__nfet_01v8     w=12   l=2   ad=3.48 as=3.48 pd=24.6 ps=24.6
xsinkb fold_b     bias_n     sink_b    VSSA sky130_fd_pr__nfet_01v8     w=12   l=2   ad=3.48 as=3.48 pd=24.6 ps=24.6
* switches 4/0.5 um, about 2 mV at 3 uA
xswa   sink_a     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xswb   sink_b     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6

* NMOS cascodes, 2 uA; L 4 um for output resistance
xcasna mirror     cascode_n  fold_a    VSSA sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6
xcasnb stage1     cascode_n  fold_b    VSSA sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6

* PMOS cascode mirror load, 2 uA a side; 8/2 um, long enough to hold its share
* of the offset down, short enough to keep the mirror pole high
xtopa  top_a      mirror     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.6 ps=16.6
xtopb  top_b      mirror     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.6 ps=16.6
* cascodes 4/1 um, half the mirror width to keep the mirror node light
xcaspa mirror     cascode_p  top_a     VDDA sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.6  ps=8.6
xcaspb stage1     cascode_p  top_b     VDDA sky130_fd_pr__pfet_01v8     w=4    l=1   ad=1.16 as=1.16 pd=8.6  ps=8.6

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
cw1 tail      VSSA 3f
cw2 fold_a    VSSA 3f
cw3 fold_b    VSSA 3f
cw4 mirror    VSSA 3f
cw5 stage1    VSSA 5f
cw6 IBP       VSSA 5f
cw7 bias_n    VSSA 3f
cw8 OUT       VSSA 10f
.ends redac_buffer
