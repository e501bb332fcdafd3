* four units, BOT3 2 % high and BOT2 1.5 % low
.subckt cdac_case TOP BOT3 BOT2 BOT1 BOT0 VSS
X0 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 l=1.97 w=2
X2 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 TOP BOT3 1.6e-16
.ends cdac_case
