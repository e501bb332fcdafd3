* two-input NAND, 3.3 V logic in 5 V devices; A drives the lower n-channel device of the stack
.subckt nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNB Y B X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XNA X A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
