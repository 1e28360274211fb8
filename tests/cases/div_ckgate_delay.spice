* test stand-in for ckgate: CKG is CK after an ideal line of tg while GATE is high; ma holds GATE at VREG;
* between tdrop1 and tdrop2 (both in CK low phases) CKG is held low: one CK pulse dropped
.subckt ckgate VREG VSS CK GATE CKG params: tg=30p tdrop1=0 tdrop2=0
BIN a VSS V = V(CK,VSS)*(V(GATE,VSS) > 0.6 ? 1 : 0)*((time > {tdrop1}) && (time < {tdrop2}) ? 0 : 1)
T1 a VSS b VSS Z0=50 TD={tg}
RT b VSS 50
BOUT CKG VSS V = V(b,VSS)
BMA mai VSS V = V(GATE,VSS) > 0.6 ? V(VREG,VSS) : 0
RMA mai ma 1k
.ends ckgate
