* a netlist with devices but no subcircuit
X0 A B C D sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
