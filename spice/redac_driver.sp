* ------------------------------------------------------------------------------
* redac_driver.sp  Three-state driver, preset switches, input buffers
* ------------------------------------------------------------------------------
.subckt redac_driver VDDA VSSA VREF XDRV NRC DRVH DRVL PREG PRER PD

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* First inverters, minimum gates keep each pin near 2 fF
xnin1     drvh_n         DRVH           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, light load on the pin
xpin1     drvh_n         DRVH           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt pull-up, low power-down leakage
xnin2     drvl_n         DRVL           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, light load on the pin
xpin2     drvl_n         DRVL           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt pull-up, low power-down leakage
xnin3     prer_n         PRER           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, light load on the pin
xpin3     prer_n         PRER           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt pull-up, low power-down leakage
xnin4     preg_n         PREG           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, light load on the pin
xpin4     preg_n         PREG           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt pull-up, low power-down leakage
xnin5     pd_n           PD             VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, light load on the pin
xpin5     pd_n           PD             VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt pull-up, low power-down leakage

* Second inverters
xnbf1     drvh_b         drvh_n         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; drives one NAND input
xpbf1     drvh_b         drvh_n         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt pull-up, low power-down leakage
xnbf2     drvl_b         drvl_n         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; drives one NAND input
xpbf2     drvl_b         drvl_n         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt pull-up, low power-down leakage
xnbf3     prer_b         prer_n         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; drives one NAND input
xpbf3     prer_b         prer_n         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt pull-up, low power-down leakage
xnbf4     preg_b         preg_n         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; drives the PREG stack gates
xpbf4     preg_b         preg_n         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; hvt pull-up, low power-down leakage

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------

xnnha     enb_high       drvh_b         nh_s1          VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair
xnnhb     nh_s1          pd_n           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair
xpnha     enb_high       drvh_b         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xpnhb     enb_high       pd_n           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xneh      en_high        enb_high       VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; drives the bootstrap control gates
xpeh      en_high        enb_high       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; hvt pull-up, low power-down leakage

xnnla     enb_low        drvl_b         nl_s1          VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair
xnnlb     nl_s1          pd_n           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair
xpnla     enb_low        drvl_b         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xpnlb     enb_low        pd_n           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xnel      en_low         enb_low        VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; drives the bootstrap control gates
xpel      en_low         enb_low        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; hvt pull-up, low power-down leakage

xnnra     enb_ref        prer_b         nr_s1          VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair
xnnrb     nr_s1          pd_n           VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; series pair
xpnra     enb_ref        prer_b         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xpnrb     enb_ref        pd_n           VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; hvt, low power-down leakage
xner      en_ref         enb_ref        VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; drives the bootstrap control gates
xper      en_ref         enb_ref        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; hvt pull-up, low power-down leakage

* Late copy of enb_ref, so that the preset switch releases its bottom plate from
* NRC before the plate and the gate are pulled down
xndl1     enb_ref_d      enb_ref        VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, part of the delay
xpdl1     enb_ref_d      enb_ref        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt, part of the delay
xndl2     enb_ref_late   enb_ref_d      VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; long L, slow fall holds the plate at turn-on
xpdl2     enb_ref_late   enb_ref_d      VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; hvt, part of the delay

* ------------------------------------------------------------------------------
* High side, NMOS bootstrapped to VREF
* ------------------------------------------------------------------------------

* Bootstrap capacitor, charged to VDDA while off
xcb_high  top_high bot_high sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 390 fF, more drive narrows the body-effect spread of R_H - R_L

* Precharge and gate switches, n-wells on the boosted top plate
xpc_high  top_high       gate_high      VDDA           top_high  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; recharges the capacitor between bits, L 0.8, the ss model passes nA at L 0.5
xpg_high  gate_high      ctl_high       top_high       top_high  sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; connects the capacitor to the gate, sets the turn-on time

* Control of the gate switch, tied to the bottom plate while on so that its
* oxide sees only the boost. The gate switch closes only once the low-side sense
* reports its gate off, which makes the break-before-make a single stage
xcu_high  ctl_high       en_high        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; opens the gate switch quickly at turn-off
xcv_high  ctl_high       off_low        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, holds the switch open while the low side is on
xci_high  ctl_high       off_low        cs_high        VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; late input next to the output
xcd_high  cs_high        en_high        bot_high       VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair, sized for the gap

* Bottom plate to VSSA while off and to VREF while on
xbd_high  bot_high       enb_high       VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; fast bottom-plate discharge at turn-off
xbh_high  bot_high       off_high       VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; holds the plate until the sense sees the gate up, sets the turn-on time
xbr_high  bot_high       gate_high      VREF           VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; boosted gate, lifts the bottom plate in 0.1 ns

* Gate discharge, cascoded because the gate goes above VDDA. The keeper holds
* the middle node at VDDA while the gate is up, so that the pull-down never sees
* more than VDDA
xgc_high  gate_high      VDDA           casc_high      VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; cascode, wide so that the pull-down sets the speed
xgd_high  casc_high      enb_high       VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; turn-off time against leakage that droops the held gate
xgk_high  casc_high      off_high       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; weak, long L keeps the hvt leakage low at ss

* Output switch, two in series against leakage. The middle diffusion is
* uncontacted and the XDRV diffusion is shared with the low side. The shared
* diffusion (0.4013 um2, 3.23 um) is split evenly, as the extraction does
xs1_high  VREF           gate_high      mid_high       VSSA      sky130_fd_pr__nfet_01v8      w=1.29 l=0.18 ad=0.3741 as=0.1355 pd=3.16  ps=1.5   ; 1.23 times the low side, balances the body effect at 1.62 and 1.98 V
xs2_high  mid_high       gate_high      XDRV           VSSA      sky130_fd_pr__nfet_01v8      w=1.29 l=0.18 ad=0.1355 as=0.2006 pd=1.5   ps=1.615 ; same as the rail device; L 0.18 leaks a fifth of L 0.15 at ff_hot

* Gate sense. The lvt cascode at VDDA hands the gate to a thin inverter once it
* falls below about VDDA - 0.5 V, which is under the switch threshold with the
* source at VREF at every corner. The restorer lifts the cascode node to VDDA
* while the gate is up.
xsa_high  gate_high      VDDA           sense_high     VSSA      sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; narrow, light load on the boosted gate
xsn_high  off_high       sense_high     VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, skews the trip up
xsp_high  off_high       sense_high     VDDA           VDDA      sky130_fd_pr__pfet_01v8      w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; standard Vt, fast rise into the low-side control at ss
xsr_high  sense_high     off_high       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; weak restorer, yields to the cascode

* ------------------------------------------------------------------------------
* Low side, the same circuit with its bottom plate on VSSA
* ------------------------------------------------------------------------------

* Bootstrap capacitor, charged to VDDA while off
xcb_low   top_low VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 390 fF, the same boost as the high side

* Precharge and gate switches, n-wells on VDDA because the top plate stays below it
xpc_low   top_low        gate_low       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; recharges the capacitor between bits, L 0.8, the ss model passes nA at L 0.5
xpg_low   gate_low       ctl_low        top_low        VDDA      sky130_fd_pr__pfet_01v8_hvt  w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; connects the capacitor to the gate, sets the turn-on time

* Control of the gate switch, closed only once the high-side sense reports its
* gate off
xcu_low   ctl_low        en_low         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; opens the gate switch quickly at turn-off
xcv_low   ctl_low        off_high       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, holds the switch open while the high side is on
xci_low   ctl_low        off_high       cs_low         VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; late input next to the output
xcd_low   cs_low         en_low         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; series pair, sized for the gap

* Gate discharge and keeper, as on the high side
xgc_low   gate_low       VDDA           casc_low       VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; cascode, wide so that the pull-down sets the speed
xgd_low   casc_low       enb_low        VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; turn-off time against leakage that droops the held gate
xgk_low   casc_low       off_low        VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; weak, long L keeps the hvt leakage low at ss

* Output switch, two in series against leakage. The middle diffusion is
* uncontacted and the XDRV diffusion is shared with the high side
xs1_low   VSSA           gate_low       mid_low        VSSA      sky130_fd_pr__nfet_01v8      w=1.05 l=0.18 ad=0.3045 as=0.1103 pd=2.68  ps=1.26  ; on-resistance, R_H - R_L within 0.15 kOhm at every corner
xs2_low   mid_low        gate_low       XDRV           VSSA      sky130_fd_pr__nfet_01v8      w=1.05 l=0.18 ad=0.1103 as=0.2006 pd=1.26  ps=1.615 ; same as the rail device; L 0.18 leaks a fifth of L 0.15 at ff_hot

* Gate sense, thin oxide because this gate stays below VDDA
xsn_low   off_low        gate_low       VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; keeps the trip point near the switch threshold
xsp_low   off_low        gate_low       VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; hvt, off while the gate is held 8 % below VDDA; wide for the rise at ss

* ------------------------------------------------------------------------------
* Preset to reference, NMOS bootstrapped from NRC
* ------------------------------------------------------------------------------

* The bottom plate follows NRC, so the gate-source voltage never exceeds the boost
* while NRC is still low

* Bootstrap capacitor, charged to VDDA while off
xcb_ref   top_ref bot_ref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, keeps 92 % of VDDA on the gate

* Precharge and gate switches, n-wells on the boosted top plate
xpc_ref   top_ref        gate_ref       VDDA           top_ref   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; recharges the capacitor between bits, L 0.8, the ss model passes nA at L 0.5
xpg_ref   gate_ref       ctl_ref        top_ref        top_ref   sky130_fd_pr__pfet_01v8_hvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; connects the capacitor to the gate, sets the turn-on time

* Control of the gate switch, tied to the bottom plate while on so that its
* oxide sees only the boost
xcu_ref   ctl_ref        en_ref         VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; opens the gate switch quickly at turn-off
xcd_ref   ctl_ref        en_ref         bot_ref        VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; minimum, only follows the bottom plate

* Bottom plate to NRC through a switch that opens on en_ref, ahead of the late
* enable, so that no plate charge reaches NRC at release. It has no PMOS in
* parallel, because gate-induced drain leakage would flow into NRC at low codes
xtn1_ref  bot_ref        en_ref         mid_tn         VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.1218 as=0.0441 pd=1.42  ps=0.63  ; minimum, carries only the plate charge
xtn2_ref  mid_tn         en_ref         NRC            VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.0441 as=0.1218 pd=0.63  ps=1.42  ; second in series, cuts leakage from NRC
xbd_ref   bot_ref        enb_ref_late   VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; bottom-plate discharge after the gate opens

* Gate discharge, cascoded because the gate goes above VDDA
xgc_ref   gate_ref       VDDA           casc_ref       VSSA      sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; cascode, wide so that the pull-down sets the speed
xgd_ref   casc_ref       enb_ref_late   VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; turn-off time against leakage that droops the held gate
xgk_ref   casc_ref       enb_ref_late   VDDA           VDDA      sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; keeper, on only once the late enable has fallen

* Output switch, two in series against leakage. The middle diffusion is
* uncontacted and the NRC diffusion is shared with the preset to ground
xs1_ref   VREF           gate_ref       mid_ref        VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.1218 as=0.0441 pd=1.42  ps=0.63  ; minimum, leakage; settles 32 pF in well under 10 us
xs2_ref   mid_ref        gate_ref       NRC            VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.0441 as=0.0609 pd=0.63  ps=0.71  ; same as the rail device; L 0.18 leaks a fifth of L 0.15 at ff_hot

* Dummy on NRC, a PMOS capacitor with its gate on NRC and its diffusions and
* n-well on the late enable. It inverts as the late enable rises past NRC + Vtp,
* which cancels the channel and overlap charge that the opening switch draws
* from NRC. NRC sees only the gate, so the dummy adds no junction leakage
xdm_ref   enb_ref_late   NRC            enb_ref_late   enb_ref_late sky130_fd_pr__pfet_01v8   w=1.1  l=0.18 ad=0.319  as=0.319  pd=2.78  ps=2.78  ; sized on the extraction, whose NRC route couples to en_ref and the plate

* ------------------------------------------------------------------------------
* Preset to ground
* ------------------------------------------------------------------------------

* NRC diffusion shared with the preset to reference
xpg1      NRC            preg_b         mid_preg       VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.0609 as=0.0441 pd=0.71  ps=0.63  ; minimum, leakage; the 5 kOhm stack empties 32 pF in 2 us
xpg2      mid_preg       preg_b         VSSA           VSSA      sky130_fd_pr__nfet_01v8      w=0.42 l=0.18 ad=0.0441 as=0.1218 pd=0.63  ps=1.42  ; minimum, second of the stack cuts leakage

.ends redac_driver
