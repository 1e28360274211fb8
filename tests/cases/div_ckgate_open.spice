* test stand-in for ckgate: CKG follows CK whatever GATE does (every CK pulse passes: strays, no runt)
.subckt ckgate VREG VSS CK GATE CKG
BBUF cx VSS V = V(CK,VSS)
RD cx CKG 2k
CD CKG VSS 20f
.ends ckgate
