* nmos pair in a p-tap ring and an n-well ring, 8 fingers of 3/1 um a side, each finger its own instance
.subckt nmos_pair_guarded DA DB GA GB S VDD VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA2 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA3 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA4 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA5 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA6 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA7 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XA8 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB1 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB2 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB3 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB4 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB5 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB6 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB7 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
XB8 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
.ends
