* inverter cell wired as a buffer: two inverters in series
.subckt inv A Y VDD VSS
XN1 ab A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1 ab A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN2 Y ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP2 Y ab VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
