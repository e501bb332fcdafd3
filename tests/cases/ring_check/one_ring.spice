* extracted netlist of the case one_ring, standing in for the one that signoff hands to a bench
.subckt one_ring
.ends one_ring
