* inverter whose n-channel device names a model that the kit does not have
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_nokit w=0.42 l=0.5
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
