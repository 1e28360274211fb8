# tspc_div23: two MMD output pulses per cycle at 2 GHz

Seen: first cut of the cell (next state M+ = Q.MODIN./M, Q+ = /Q + P.MODIN./M,
the flops' dynamic stage-3 nodes used directly as logic inputs), three cells
on an ideal 2.0 GHz CK at tt (debug deck under build/, P = 7): OUT rose twice
per cycle, periods alternating 2.9 and 13.1 CK periods; the stage-3 node /M
sat at 0.25 V instead of 0 and CKOUT of cell 0 had ~200 ps edges.

Cause: (1) that form needs MODIN from the next cell one CK period after
CKOUT rises: two clock-to-outs (cell 0's CKOUT, cell 1's MODOUT) plus a
setup in 500 ps, missed with the slow CKOUT edge, so cell 0 saw MODIN high
in two output periods; (2) the dynamic stage-3 nodes, loaded by six gates,
took coupling and charge sharing and fed mid-levels back into stage 1.

Fix: the cell now raises M on the last LOW period of Q (M+ = /Q.MODIN./M,
Q+ = /Q.(/P + /MODIN + M)), so MODIN is needed two CK periods after CKOUT
rises; every stage-1 input is a static buffered signal and each stage-3 node
drives one inverter; CKOUT is buffered off the toggle loop. benches/mmd.sp,
tt: wrong_moduli = 0 at 2.0 and 1.77 GHz.
