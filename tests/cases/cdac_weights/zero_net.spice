* pair array whose BOT0 unit sits between BOT0 and VSS
.subckt cdac_case TOP BOT1 BOT0 VSS
X0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 VSS BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends cdac_case
