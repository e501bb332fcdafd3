* stand-in for the kit's MIM unit, 2 fF per square micron with no edge term
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
.temp 27
