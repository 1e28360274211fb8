* mmd and divpath - parents of deslo's divider path (.included by decks, never
* listed as cells; their leaves are tspc_div23, ckgate, retime, mod_reg).
*
* mmd: three tspc_div23 cells, modulus 8 + 4 P2 + 2 P1 + P0 (8 ... 15).
*   Cell 0 (fastest) takes CK; each CKOUT clocks the next cell; each MODOUT is
*   the previous cell's MODIN; the last cell's MODIN is tied high.
*   OUT = cell 0's MODOUT: high for one CK period, rising once per divider
*   cycle, on a CK edge (to retime).
*   S[2:0] = the cells' states (CKOUT of cells 0, 1, 2). With P = 0 they are
*   a ripple DOWN count of CK: each CK rising edge takes S = 4 S2 + 2 S1 + S0
*   to S - 1 (mod 8), and OUT rises on the edge that takes S from 2 to 1
*   (cell equations; seen on transistors at tt with CK at 0.5 GHz).
*   S is a ripple count: S0 settles ~0.23 ns after CK, S1 and S2 each ~0.25 ns
*   later, so S is read only once CK has stopped (gate shut) for >= 1 ns.
*   So for a gate window of E CK edges, E = S_before - S_after (mod 8), and
*   the OUT (and DIV) rising edges in the window count the 2 -> 1 steps:
*   E = 8 q + ((S_before - S_after) mod 8), q = (OUT edges) - 1 when the
*   window's last (E mod 8) edges hold a 2 -> 1 step, else q = (OUT edges).
*   The cells read P2, P1, P0 on the CK edges 6, 2 and 0 periods before OUT
*   rises (P2 and P1 on ripple-delayed edges); the next read is >= 2 CK
*   periods after OUT rises (modulus 8), mod_reg rank 2 changes ~1.3 CK
*   periods after it at tt.

* divpath: ckgate + mmd + retime + mod_reg, with the modulus hand-off of
*   design review R4: DIV = retime.Q (OUT resampled on CKB); mod_reg rank 2
*   clocked by retime.QD (half a CK period after DIV). Wire loads (kit
*   cparasitic, 5 fF: short local nets) on every net between the cells.
*
* Budget (architecture): mmd + retime <= 0.6 mA at tt; 2.0 GHz at ss.
* Status: first cut, simulated at tt only (benches/mmd.sp, benches/modreg.sp).

.subckt mmd VREG VSS CK P0 P1 P2 OUT S0 S1 S2
XD0 VREG VSS CK P0 mo1  S0 OUT tspc_div23
XD1 VREG VSS S0 P1 mo2  S1 mo1 tspc_div23
XD2 VREG VSS S1 P2 VREG S2 mo2 tspc_div23
* wire loads between the cells (short local nets)
XCW1 S0  VSS cparasitic c=5f
XCW2 S1  VSS cparasitic c=5f
XCW3 mo1 VSS cparasitic c=5f
XCW4 mo2 VSS cparasitic c=5f
.ends mmd

.subckt divpath VREG VSS REF CK CKB GATE D0 D1 D2 DIV S0 S1 S2
XG   VREG VSS CK GATE ckg ckgate
XMMD VREG VSS ckg p0 p1 p2 out S0 S1 S2 mmd
XRT  VREG VSS out CK CKB DIV qd retime
XMR  VREG VSS REF qd D0 D1 D2 p0 p1 p2 mod_reg
* wire loads on the nets between the cells (short local nets)
XCW1 ckg VSS cparasitic c=5f
XCW2 out VSS cparasitic c=5f
XCW3 qd  VSS cparasitic c=5f
XCW4 p0  VSS cparasitic c=5f
XCW5 p1  VSS cparasitic c=5f
XCW6 p2  VSS cparasitic c=5f
.ends divpath
