* NAND2 cell wired as a NOR2: p-channel devices in series, n-channel devices in parallel
.subckt nand2 A B Y VDD VSS
XPA X A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XPB Y B X VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
