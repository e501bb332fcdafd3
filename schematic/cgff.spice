* clock-gated flip-flop: the transmission-gate D flip-flop clocked by CK AND EN (NAND2, CK on the device at
* the output, and an inverter)
* EN may change only while CK is low; with EN low the flip-flop sees no clock edge and holds
.subckt cgff D CK EN Q VDD VSS
XG EN CK gn VDD VSS nand2
XI gn gck VDD VSS inv
XF D gck Q VDD VSS dff
.ends
