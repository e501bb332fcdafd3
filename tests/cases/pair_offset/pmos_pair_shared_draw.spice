* pmos_pair_centroid with one kit instance of m=8 a side, so each side gets a single mismatch draw
.subckt pmos_pair_centroid DA DB GA GB S VDD VSS
XA DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=8
XB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 m=8
.ends
