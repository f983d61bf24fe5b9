* ------------------------------------------------------------------------------
* redac_rcnet.sp  Relaxation RC network, 16 segments and MIM
* ------------------------------------------------------------------------------
.subckt redac_rcnet XDRV NRC VSSA

* Resistor, 16 series segments of res_high_po
* w 0.69 um: narrowest width with the full contact row, least Cpar per ohm
* l 107.3 um each: tau0 = 25.0 us at tt on the extracted network with the driver.
* Extraction adds 1.4 pF on NRC (Magic counts metal4 over metal3 inside each MIM
* unit), so this schematic alone gives 23.8 us
xr1  XDRV n1  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr2  n1   n2  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr3  n2   n3  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr4  n3   n4  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr5  n4   n5  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr6  n5   n6  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr7  n6   n7  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr8  n7   n8  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr9  n8   n9  VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr10 n9   n10 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr11 n10  n11 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr12 n11  n12 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr13 n12  n13 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr14 n13  n14 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr15 n14  n15 VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3
xr16 n15  NRC VSSA sky130_fd_pr__res_high_po w=0.69 l=107.3

* Capacitor, 16 MIM units in parallel
* 30 x 30 um each, the generator's largest unit: 1.82 pF, 29.2 pF in all
xc1  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The drawn network carries its wiring in the extraction, so no estimate is added here
.ends redac_rcnet
