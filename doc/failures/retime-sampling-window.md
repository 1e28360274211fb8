# retime: the MMD output came too late for an unbuffered CKB edge

Seen: ckgate + mmd + retime on an ideal 2.0 GHz CK at tt (debug deck under
build/): OUT rose 224 ps after CK (ckgate ~80 ps, cell 0 ~145 ps) while the
CKB edge that must catch it comes 250 ps after CK; DIV then carried the
full ~230 ps of retime's slow output stage as well. At ss (~1.6x slower
gates) OUT would miss that edge, at 1.77 GHz too.

Cause: retime's flops were clocked straight from CK/CKB, so the setup
margin was CK/2 minus four gate delays, and it shrank with every slow corner.

Fix: each retime flop is clocked through its own four-inverter buffer (CKB
-> ckbd, CK -> ckd; equal chains). The sampling edge moves to CK/2 + d_buf
(~130-170 ps at tt), which tracks the gates it faces over corners; the
window for the MMD delay is then centred near d_buf with about CK/2 of
margin each side. DIV's output chain is tapered (qi -> qib -> Q) so the
stage-3 node drives one small inverter. The buffers also cut retime's load
on CK and CKB to ~2.5 fF each. benches/modreg.sp at tt: see the report.
