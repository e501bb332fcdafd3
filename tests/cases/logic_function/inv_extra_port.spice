* inverter with a separate body port
.subckt inv A Y VDD VSS SUB
XN Y A VSS SUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
