* test stand-in for tspc_div23: M+ = /Q.MODIN./M, Q+ = /Q.(/P + /MODIN + M) in two ideal flops on CKIN rising,
* CKOUT = Q and MODOUT = M tcq after CKIN; qn = /Q and mn = /M are the flops' held nodes (the benches' .ic);
* pforce = 1 reads P as 1 (modulus 15 whatever P), dead = 1 holds both outputs low
.subckt tspc_div23 VREG VSS CKIN P MODIN CKOUT MODOUT params: tcq=40p pforce=0 dead=0
.subckt tspc_ff D C S Q QB params: td=40p si=0
* master follows D while C is below 0.35, S follows the master while C is above 0.5 (no overlap); Q = S after an ideal line of td
Bm 0 m I = 1e-2*(V(D)-V(m))*0.5*(1 - tanh(40*(V(C)-0.35)))
Cm m 0 10f
Rm m i 1e12
Bs 0 S I = 1e-2*(V(m)-V(S))*0.5*(1 + tanh(40*(V(C)-0.5)))
Cs S 0 10f
Rl S i 1e12
Vi i 0 {si}
Br a 0 V = 0.5*(1 + tanh(40*(V(S)-0.5)))
T1 a 0 b 0 Z0=50 TD={td}
Rt b 0 50
Bq Q 0 V = V(b)
Bqb QB 0 V = 1 - V(b)
.ends tspc_ff
Bc c 0 V = V(CKIN,VSS)/V(VREG,VSS)
Bp pl 0 V = 1 - (1 - {pforce})*0.5*(1 - tanh(10*(V(P,VSS)/V(VREG,VSS) - 0.5)))
Bmi mi 0 V = 0.5*(1 + tanh(10*(V(MODIN,VSS)/V(VREG,VSS) - 0.5)))
Bdq dqn 0 V = 1 - (1 - V(q))*(1 - V(pl)*V(mi)*(1 - V(m)))
Bdm dmn 0 V = 1 - (1 - V(q))*V(mi)*(1 - V(m))
Xq dqn c qn qb q tspc_ff td={tcq} si=1
Xm dmn c mn mb m tspc_ff td={tcq} si=1
BQ CKOUT VSS V = (1 - {dead})*V(VREG,VSS)*V(q)
BM MODOUT VSS V = (1 - {dead})*V(VREG,VSS)*V(m)
.ends tspc_div23
