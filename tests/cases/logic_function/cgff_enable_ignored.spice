* clock-gated flip-flop whose NAND2 takes VDD in place of EN, so that EN is ignored; uses inv, nand2 and dff of record
.subckt cgff D CK EN Q VDD VSS
XG VDD CK gn VDD VSS nand2
XI gn gck VDD VSS inv
XF D gck Q VDD VSS dff
.ends
