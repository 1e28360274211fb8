* test stand-in for lshift as a load only: Y is A above VREG/2, at VDD, without delay
.subckt lshift VDD VREG VSS A Y
BOUT Y VSS V = 0.5*V(VDD,VSS)*(1 + tanh(10*(V(A,VSS) - 0.5*V(VREG,VSS))/V(VREG,VSS)))
.ends lshift
