* test stand-in for retime: ckbd and ckd are CKB and CK after ideal lines of tb; Q = D taken on ckbd rising,
* QD = Q taken on ckd rising, ta after each; swap = 1 takes CK for CKB and CKB for CK
.subckt retime VREG VSS D CK CKB Q QD params: tb=20p ta=30p swap=0
.subckt rt_ff D C Q params: td=30p
Bm 0 m I = 1e-2*(V(D)-V(m))*0.5*(1 - tanh(40*(V(C)-0.35)))
Cm m 0 10f
Rm m 0 1e12
Bs 0 s I = 1e-2*(V(m)-V(s))*0.5*(1 + tanh(40*(V(C)-0.5)))
Cs s 0 10f
Rl s 0 1e12
Br a 0 V = 0.5*(1 + tanh(40*(V(s)-0.5)))
T1 a 0 b 0 Z0=50 TD={td}
Rt b 0 50
Bq Q 0 V = V(b)
.ends rt_ff
BB a VSS V = (1 - {swap})*V(CKB,VSS) + {swap}*V(CK,VSS)
T1 a VSS b VSS Z0=50 TD={tb}
RB b VSS 50
BCKBD ckbd VSS V = V(b,VSS)
BC cc VSS V = (1 - {swap})*V(CK,VSS) + {swap}*V(CKB,VSS)
T2 cc VSS dd VSS Z0=50 TD={tb}
RD dd VSS 50
BCKD ckd VSS V = V(dd,VSS)
Bcb cb 0 V = V(ckbd,VSS)/V(VREG,VSS)
Bcd cd 0 V = V(ckd,VSS)/V(VREG,VSS)
Bd dn 0 V = 0.5*(1 + tanh(10*(V(D,VSS)/V(VREG,VSS) - 0.5)))
Xa dn cb qa rt_ff td={ta}
Xb qa cd qb rt_ff td={ta}
BQ  Q  VSS V = V(VREG,VSS)*V(qa)
BQD QD VSS V = V(VREG,VSS)*V(qb)
.ends retime
