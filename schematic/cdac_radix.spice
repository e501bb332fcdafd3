* cdac_radix, written by awatile.capacitor_array.netlist from its weight table, do not edit
.subckt cdac_radix TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS
XCB8 TOP B8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=110
XCB7 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=61
XCB6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=34
XCB5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=19
XCB4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=10
XCB3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=6
XCB2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=3
XCB1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2
XCB0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends cdac_radix
