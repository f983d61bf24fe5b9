* ------------------------------------------------------------------------------
* redac_top.sp  Relaxation DAC macro, analog top level
* ------------------------------------------------------------------------------
.subckt redac_top VDDA VSSA VREF OUT DRVH DRVL PREG PRER TRK HLD CSMP CMPCLK PDA OEN XCH CMPQ

* Bias and output path
xbias   VDDA VSSA IBP PDA                                  redac_bias
xbuffer VDDA VSSA BIN BOUT BOUT IBP PDA XCH                redac_buffer
xsh     VDDA VSSA NRC BIN BOUT OUT TRK HLD OEN PDA         redac_sh

* Core: driver, preset switches and RC network
xdriver VDDA VSSA VREF XDRV NRC DRVH DRVL PREG PRER PDA    redac_driver
xrcnet  XDRV NRC VSSA                                      redac_rcnet

* Calibration comparator
xcomp   VDDA VSSA NRC CSMP CMPCLK CMPQ PDA                 redac_comp

* Wiring between blocks
cw_nrc  NRC  VSSA 10f
cw_xdrv XDRV VSSA 5f
cw_out  OUT  VSSA 20f
cw_bin  BIN  VSSA 0.5f
cw_bout BOUT VSSA 5f
.ends redac_top
