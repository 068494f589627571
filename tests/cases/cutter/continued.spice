* pinv_dec_0 written by us, in capitals, with a device split over lines
.SUBCKT PINV_DEC_0 a z VDD GND
* pull-up
XPINV_PMOS Z A VDD VDD sky130_fd_pr__pfet_01v8
+ m=1 w=7.0
+ l=0.15
* pull-down
Xpinv_nmos z a
* a comment between a device and its continuation is skipped
+ gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=7.0 l=0.15
.ENDS PINV_DEC_0
