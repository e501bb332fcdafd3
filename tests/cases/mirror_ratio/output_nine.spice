* pmos_mirror with one output finger gained
.subckt pmos_mirror IN OUT VDD VSS
XA1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XA2 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB1 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB2 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB3 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB4 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB5 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB6 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB7 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB8 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XB9 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends
