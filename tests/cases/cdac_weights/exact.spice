* pair array with exact weights, ports out of the usual order, after another cell
.subckt other_cell A B
R1 A B 1k
.ends other_cell

.subckt cdac_case BOT0 VSS
+ TOP BOT1
X0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends cdac_case
