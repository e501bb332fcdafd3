* shielded_route: the driver's drain reaches the load's gate through a shielded route
.subckt shielded_route IN MID OUT AGG VSS
XDRIVER MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XLOAD OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends shielded_route
