* interdigitated nmos pair, 8 fingers of 2/1 um a side
.subckt nmos_pair_interdigitated DA DB GA GB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8
XB DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=8
.ends
