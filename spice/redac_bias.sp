* ------------------------------------------------------------------------------
* redac_bias.sp  Constant-gm bias with start-up and power-down
* ------------------------------------------------------------------------------
.subckt redac_bias VDDA VSSA IBP PD

* ---- Control inverters --------------------------------------------------------
* minimum width, L 0.5 um: a 0.15 um device leaks ten times more at 125 C
xpdi1p power_up   PD         VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi1n power_up   PD         VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi2p power_down power_up   VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4
xpdi2n power_down power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ---- Core ----------------------------------------------------------------------
* PMOS mirror, 0.5 uA a branch; 4/2 um units as in the buffer
xmp1   core_n     core_p     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmp2   core_p     core_p     VDDA      VDDA sky130_fd_pr__pfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6

* NMOS pair 1:8, 4/2 um units in weak inversion, separate for matching
xmn1   core_n     core_n     sw_1      VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2a  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2b  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2c  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2d  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2e  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2f  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2g  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xmn2h  core_p     core_n     rb_top    VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6

* 139 kOhm: n kT/q ln 8, about 74 mV at 27 C, across it sets 0.5 uA
xrb    rb_top     rb_bot     VSSA           sky130_fd_pr__res_high_po   w=0.69 l=300

* series switches at the foot of each branch, 4/0.5 um, a few mV at 0.5 uA
xsw1   sw_1       power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6
xsw2   rb_bot     power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.6  ps=8.6

* ---- Output --------------------------------------------------------------------
* IBP sinks 1 uA, two units of the core diode, switch at the same density
xout1  IBP        core_n     out_s     VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xout2  IBP        core_n     out_s     VSSA sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.6  ps=8.6
xswo   out_s      power_up   VSSA      VSSA sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- Start-up ----------------------------------------------------------------
* The pull-up gate is on core_n, so the pull-up weakens to 40 nA (tt) once the
* core runs. 0.42/19 um is the longest device the models accept at ss_cold.
xst0   kick_s     power_down VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xst1a  kick_m     core_n     kick_s    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=19  ad=0.12 as=0.12 pd=1.4  ps=1.4
xst1b  kick       core_n     kick_m    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=19  ad=0.12 as=0.12 pd=1.4  ps=1.4

* detector, 2/1 um outdraws the pull-up as soon as core_n rises
xst2   kick       core_n     VSSA      VSSA sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58 as=0.58 pd=4.6  ps=4.6

* start-up device, 1/1 um, pulls core_p down into core_n while kick is high
xst3   core_p     kick       core_n    VSSA sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.6  ps=2.6

* ---- Power-down clamps -------------------------------------------------------
* minimum-current clamps, L 0.5 um for low leakage while off
xclp   core_p     power_up   VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xcln   core_n     power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6
xclk   kick       power_down VSSA      VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.6  ps=2.6

* ---- Wiring estimate -----------------------------------------------------------
cw1 core_n VSSA 5f
cw2 core_p VSSA 5f
cw3 rb_top VSSA 5f
cw4 kick   VSSA 2f
.ends redac_bias
