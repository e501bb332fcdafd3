* inverter without its output port
.subckt inv A VDD VSS
XN yi A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP yi A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
