* test stand-in for ckgate: a bare AND of CK and GATE, no latch (cuts CK pulses when GATE moves while CK is high)
.subckt ckgate VREG VSS CK GATE CKG
BAND cx VSS V = V(CK,VSS) * (V(GATE,VSS) > 0.6 ? 1 : 0)
RD cx CKG 2k
CD CKG VSS 20f
.ends ckgate
