* cdac_array, written by awatile.capacitor_array.netlist from its weight table, do not edit
.subckt cdac_array TOP BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTP BOTH VSS
XCBOT9 TOP BOT9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=237
XCBOT8 TOP BOT8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=128
XCBOT7 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=68
XCBOT6 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=36
XCBOT5 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=20
XCBOT4 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=10
XCBOT3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=6
XCBOT2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=3
XCBOT1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2
XCBOT0 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
XCBOTP TOP BOTP sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16
XCBOTH TOP BOTH sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends cdac_array
