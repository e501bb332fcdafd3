* pmos current mirror 1:4, reference 2 fingers of 2/2 um, output 8
.subckt pmos_mirror IN OUT VDD VSS
XA IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=2
XB OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=8
.ends
