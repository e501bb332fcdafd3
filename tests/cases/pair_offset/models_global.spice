* Matching constants.
* sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 9.9e-02 in a comment
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
VALUE_LINE
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor
