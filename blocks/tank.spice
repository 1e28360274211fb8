* tank: the loaded oscillator (parent; .included by decks, never a listed cell).
*
* What it does: vco + coil + cml_div2 (INP = TP, INN = TN; CK, CKB out) +
* outbuf (TP, TN in; OUT) + spine (OUT -> FAR = CLKOUT), with the top
* netlist's wire loads on every net between them. It is the loaded tank of
* design review R5: the oscillator bench (benches/osc.sp, benches/osc_point.sp)
* and the whole loop (blocks/deslo.spice) use this one subcircuit, so the
* fitted f(VCTRL, B) carries the divider's and the buffer's loads.
* Budget: the vco's and coil's rows; cml_div2 <= 20 fF and outbuf <= 30 fF
* on each tank side (their rows).
* Wire loads (kit cparasitic, interfaces): 10 fF on TP, TN, CK, CKB; 5 fF on
* VCTRL, the band bits and OUT.
* Status: first cut; simulated at tt only, with the cml worker's cml_div2 and
* outbuf (benches/osc.sp, benches/osc_point.sp).
*
* Ports: VDD VREG VSS VCTRL B0 B1 B2 B3 IB1 IB2 CK CKB CLKOUT.
.subckt tank VDD VREG VSS VCTRL B0 B1 B2 B3 IB1 IB2 CK CKB CLKOUT
Xvco   VREG VSS VCTRL B0 B1 B2 B3 TP TN vco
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
XCW10 OUT VSS cparasitic c=5f     ; buffer output to the spine
.ends tank
