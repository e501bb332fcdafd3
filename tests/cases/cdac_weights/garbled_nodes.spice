* pair array with a line of too few nodes
.subckt cdac_case TOP BOT1 BOT0 VSS
X0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 TOP
.ends cdac_case
