* a netlist of some other cell
.subckt other_cell A B
.ends other_cell
