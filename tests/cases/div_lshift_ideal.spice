* test stand-in for lshift: Y is A above VREG/2, at VDD, after an ideal line of tl;
* inv = 1 gives Y = /A, dead = 1 holds Y low
.subckt lshift VDD VREG VSS A Y params: tl=50p inv=0 dead=0
BIN ya VSS V = (1 - {dead})*0.5*V(VDD,VSS)*(1 + (1 - 2*{inv})*tanh(10*(V(A,VSS) - 0.5*V(VREG,VSS))/V(VREG,VSS)))
T1 ya VSS yb VSS Z0=50 TD={tl}
RT yb VSS 50
BOUT Y VSS V = V(yb,VSS)
.ends lshift
