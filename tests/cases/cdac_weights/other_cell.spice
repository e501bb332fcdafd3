* a netlist without the array
.subckt other_cell A B
R1 A B 1k
.ends other_cell
