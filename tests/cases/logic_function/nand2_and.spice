* NAND2 cell wired as an AND2: the NAND followed by an inverter
.subckt nand2 A B Y VDD VSS
XPA yn A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XPB yn B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNB yn B X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XNA X A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN Y yn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP Y yn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
