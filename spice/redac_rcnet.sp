* ------------------------------------------------------------------------------
* redac_rcnet.sp  Relaxation RC network, 16 segments and MIM
* ------------------------------------------------------------------------------
.subckt redac_rcnet XDRV NRC VSSA

* Resistor, 16 series segments of res_high_po
* w 0.69 um: narrowest width with the full contact row, least Cpar per ohm
* l 105.13 um each: tau0 = 25.0 us at tt with the 32 pF array and the driver
xr1  XDRV n1  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr2  n1   n2  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr3  n2   n3  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr4  n3   n4  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr5  n4   n5  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr6  n5   n6  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr7  n6   n7  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr8  n7   n8  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr9  n8   n9  VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr10 n9   n10 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr11 n10  n11 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr12 n11  n12 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr13 n12  n13 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr14 n13  n14 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr15 n14  n15 VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13
xr16 n15  NRC VSSA sky130_fd_pr__res_high_po w=0.69 l=105.13

* Capacitor, 16 MIM units in parallel
* 31 x 31 um each: about 2.0 pF a unit, 32 pF in all
xc1  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc2  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc3  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc4  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc5  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc6  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc7  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc8  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc9  NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc10 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc11 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc12 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc13 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc14 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc15 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xc16 NRC VSSA sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Wiring estimate, metal routing between segments and to the array
cw1 XDRV VSSA 5f
cw2 NRC  VSSA 20f
.ends redac_rcnet
