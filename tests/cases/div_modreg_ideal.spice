* test stand-in for mod_reg: rank 1, three ideal flops on REF rising (REF and D at 1.2 V), r1_k t1 after REF;
* rank 2, three on DIVCK rising, Q t2 after DIVCK, holding C = 3 at the start (the benches' .ic);
* r1fall = 1 clocks rank 1 on REF falling, late = 1 puts one more DIVCK flop before rank 2
.subckt mod_reg VREG VSS REF DIVCK D0 D1 D2 Q0 Q1 Q2 params: t1=60p t2=40p r1fall=0 late=0
.subckt mr_ff D C S Q params: td=40p si=0
* master follows D while C is below 0.35, S follows the master while C is above 0.5 (no overlap)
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
.ends mr_ff
Bcr cr 0 V = {r1fall} + (1 - 2*{r1fall})*V(REF,VSS)/1.2
Bcd cd 0 V = V(DIVCK,VSS)/V(VREG,VSS)
Bd0 d0n 0 V = 0.5*(1 + tanh(10*(V(D0,VSS)/1.2 - 0.5)))
Bd1 d1n 0 V = 0.5*(1 + tanh(10*(V(D1,VSS)/1.2 - 0.5)))
Bd2 d2n 0 V = 0.5*(1 + tanh(10*(V(D2,VSS)/1.2 - 0.5)))
Xr0 d0n cr s10 r0 mr_ff td={t1} si=1
Xr1 d1n cr s11 r1 mr_ff td={t1} si=1
Xr2 d2n cr s12 r2 mr_ff td={t1} si=0
Br0 r1_0 VSS V = V(VREG,VSS)*V(r0)
Br1 r1_1 VSS V = V(VREG,VSS)*V(r1)
Br2 r1_2 VSS V = V(VREG,VSS)*V(r2)
Xe0 r0 cd se0 e0 mr_ff td=20p si=1
Xe1 r1 cd se1 e1 mr_ff td=20p si=1
Xe2 r2 cd se2 e2 mr_ff td=20p si=0
Bi0 i0 0 V = (1 - {late})*V(r0) + {late}*V(e0)
Bi1 i1 0 V = (1 - {late})*V(r1) + {late}*V(e1)
Bi2 i2 0 V = (1 - {late})*V(r2) + {late}*V(e2)
Xs0 i0 cd s20 q0 mr_ff td={t2} si=1
Xs1 i1 cd s21 q1 mr_ff td={t2} si=1
Xs2 i2 cd s22 q2 mr_ff td={t2} si=0
* outputs behind 10 ohm: the benches' .ic names P
BQ0 q0o VSS V = V(VREG,VSS)*V(q0)
BQ1 q1o VSS V = V(VREG,VSS)*V(q1)
BQ2 q2o VSS V = V(VREG,VSS)*V(q2)
RQ0 q0o Q0 10
RQ1 q1o Q1 10
RQ2 q2o Q2 10
.ends mod_reg
