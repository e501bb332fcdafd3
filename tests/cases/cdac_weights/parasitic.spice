* pair array, 1 % of a unit from TOP to BOT0, and couplings that must not count
.subckt cdac_case TOP BOT1 BOT0 VSS
X0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 TOP BOT0 8e-17
Cw1 BOT1 BOT0 3e-15
Cw2 BOT0 VSS 2e-15
Cw3 TOP VSS 5e-15
Cw4 TOP untied_substrate 1e-15
Rsubstrate untied_substrate 0 1m
.ends cdac_case
