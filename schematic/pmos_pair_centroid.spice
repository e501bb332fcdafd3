* common-centroid pmos pair, 8 fingers of 5/1 um a side
.subckt pmos_pair_centroid DA DB GA GB S VDD VSS
XA DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=8
XB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=8
.ends
