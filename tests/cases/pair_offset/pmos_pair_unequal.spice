* pmos_pair_centroid with 2 fingers on side A against 8 on side B, whose offset lies outside the sweep
.subckt pmos_pair_centroid DA DB GA GB S VDD VSS
XA DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=2
XB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=8
.ends
