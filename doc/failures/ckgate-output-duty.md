# ckgate: CKG lost its low phase above 2.5 GHz

Seen: ckgate + mmd + retime on an ideal CK at tt (debug deck under build/):
at 2.5 GHz the MMD divided by 16 instead of 8; CKG's low dips were ~100 ps
wide and did not reach 0 V, and cell 0's precharged nodes never fully rose.

Cause: the NAND2's pmos on CK (0.8u) and the output nmos (1.5u) were sized
for a fast rising CKG only; the falling CKG edge was three times slower, so
the TSPC cells got too short a precharge (low) phase.

Fix: NAND2 pmos on CK 2u, output nmos 3u against the 4u output pmos:
balanced edges. With the TSPC precharge pmos raised to 1.2u the path then
divides correctly at 3.3 GHz at tt (8, 10 and 15 tried).
