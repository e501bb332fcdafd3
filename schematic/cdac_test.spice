* cdac_test, written by awatile.capacitor_array.netlist from its weight table, do not edit
.subckt cdac_test TOP BOT3 BOT2 BOT1 BOT0 VSS
XCBOT3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8
XCBOT2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4
XCBOT1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2
XCBOT0 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends cdac_test
