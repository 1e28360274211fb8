* divpath - ckgate, mmd, retime and mod_reg: rank 2 on retime's QD, half a CK after DIV

.subckt divpath VREG VSS REF CK CKB GATE D0 D1 D2 DIV S0 S1 S2
XG   VREG VSS CK GATE ckg ckgate
XMMD VREG VSS ckg p0 p1 p2 out S0 S1 S2 mmd
XRT  VREG VSS out CK CKB DIV qd retime
XMR  VREG VSS REF qd D0 D1 D2 p0 p1 p2 mod_reg
XCW1 ckg VSS cparasitic c=5f                $ wire, gate to cell 0
XCW2 out VSS cparasitic c=5f                $ wire, cell 0 to retime
XCW3 qd  VSS cparasitic c=5f                $ wire, retime to rank 2
XCW4 p0  VSS cparasitic c=5f                $ wire, rank 2 to cell 0
XCW5 p1  VSS cparasitic c=5f                $ wire, rank 2 to cell 1
XCW6 p2  VSS cparasitic c=5f                $ wire, rank 2 to cell 2
.ends divpath
