* the ports of the registers, with a body that the stand-in simulator never reads
.subckt register_case CLK START CMP B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X0 B0 CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends register_case
