* test stand-in for lshift: Y is A above VREG/2, at VDD, through an ideal line of tl
.subckt lshift VDD VREG VSS A Y params: tl=50p
BIN ya VSS V = 0.5*V(VDD,VSS)*(1 + tanh(10*(V(A,VSS) - 0.5*V(VREG,VSS))/V(VREG,VSS)))
T1 ya VSS yb VSS Z0=50 TD={tl}
RT yb VSS 50
BOUT Y VSS V = V(yb,VSS)
.ends lshift
