* tank: vco + coil + cml_div2 + outbuf + spine with the top netlist's wire loads (parent, .included)
.subckt tank VDD VREG VSS VCTRL B0 B1 B2 B3 IB1 IB2 VREF SEARCH CK CKB CLKOUT
Xvco   VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH vco
Xcoil  TP TN VSS coil
Xdiv   VREG VSS IB1 TP TN CK CKB cml_div2
Xbuf   VDD VSS IB2 TP TN OUT outbuf
Xspine OUT CLKOUT VSS spine
XCW1 TP VSS cparasitic c=10f      ; tank node TP: coil, vco, divider and buffer inputs
XCW2 TN VSS cparasitic c=10f      ; tank node TN
XCW3 CK VSS cparasitic c=10f      ; /2 output to the divider path
XCW4 CKB VSS cparasitic c=10f     ; /2 output, other phase
XCW5 VCTRL VSS cparasitic c=5f    ; control from the loop filter
XCW6 B0 VSS cparasitic c=5f       ; band bit from the logic
XCW7 B1 VSS cparasitic c=5f       ; band bit
XCW8 B2 VSS cparasitic c=5f       ; band bit
XCW9 B3 VSS cparasitic c=5f       ; band bit
XCW11 SEARCH VSS cparasitic c=5f  ; the tail gate's switch, from the logic
XCW10 OUT VSS cparasitic c=5f     ; buffer output to the spine
.ends tank
