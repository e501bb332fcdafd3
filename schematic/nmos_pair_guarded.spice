* nmos pair in a p-tap ring and an n-well ring, 8 fingers of 3/1 um a side
.subckt nmos_pair_guarded DA DB GA GB S VDD VSS
XA DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 m=8
XB DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 m=8
.ends
