* mmd - three tspc_div23 cells, modulus 8 + 4 P2 + 2 P1 + P0

.subckt mmd VREG VSS CK P0 P1 P2 OUT S0 S1 S2
XD0 VREG VSS CK P0 mo1  S0 OUT tspc_div23   $ cell 0 on CK: its MODOUT is OUT
XD1 VREG VSS S0 P1 mo2  S1 mo1 tspc_div23   $ clocked by cell 0's state
XD2 VREG VSS S1 P2 VREG S2 mo2 tspc_div23   $ last cell: MODIN tied high
XCW1 S0  VSS cparasitic c=5f                $ wire, cell 0 to cell 1 and the pin
XCW2 S1  VSS cparasitic c=5f                $ wire, cell 1 to cell 2 and the pin
XCW3 mo1 VSS cparasitic c=5f                $ wire, cell 1 back to cell 0
XCW4 mo2 VSS cparasitic c=5f                $ wire, cell 2 back to cell 1
.ends mmd
