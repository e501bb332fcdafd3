* one n-channel device driving a wire, with round sizes
.subckt count_case A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 Y VSS 10f
C1 A Y 2e-15
.ends count_case
