* clock-gated flip-flop: the transmission-gate D flip-flop whose first clock inverter is a NAND2 of CK and EN
* EN may change only while CK is low; with EN low the flip-flop sees no clock edge and holds
.subckt cgff D CK EN Q VDD VSS
* clock gate: ckb = not (CK and EN), CK on the n-channel device at the output
XPE ckb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XPC ckb CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XNC ckb CK x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XNE x EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2 cki ckb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP2 cki ckb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* master: input gate, forward inverter, feedback inverter and feedback gate
XN3 D ckb m VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP3 D cki m VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN4 mb m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP4 mb m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN5 mf mb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP5 mf mb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN6 mf cki m VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP6 mf ckb m VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* slave: input gate, output inverter, feedback inverter and feedback gate
XN7 mb cki s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP7 mb ckb s VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN8 Q s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP8 Q s VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN9 sf Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP9 sf Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN10 sf ckb s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP10 sf cki s VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends
