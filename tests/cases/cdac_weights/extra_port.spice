* pair array with a port outside the table
.subckt cdac_case TOP BOT1 BOT0 VSS SUB
X0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 TOP SUB 1e-15
.ends cdac_case
