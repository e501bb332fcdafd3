* common-centroid pmos pair, 8 fingers of 5/1 um a side, each finger its own instance
.subckt pmos_pair_centroid DA DB GA GB S VDD VSS
XA1 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA2 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA3 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA4 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA5 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA6 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA7 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XA8 DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB1 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB2 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB3 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB4 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB5 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB6 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB7 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XB8 DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends
