* linear stand-ins for bias and ldo with known answers (the ldo bench's measurement tests)
.subckt bias VDD VSS EN VREF IB1 IB2
VR VREF VSS 0.9
I1 IB1 VSS 20u
I2 IB2 VSS 20u
.ends bias
.subckt ldo VDD VSS EN VREF VREG
* reference gated by EN, error through two poles (1 kHz, P2), loop gain T0 = 1000 at dc,
* 1 ohm at vi before the loop
BREF r VSS v = v(VREF) * (v(EN) > 0.6 ? 1 : 0)
BE1 VSS x1 i = 1m * (v(r) - v(FB))
GR1 x1 VSS x1 VSS 1m
C1 x1 VSS {1m / (2 * 3.14159265358979 * 1k)}
BE2 VSS x2 i = 1m * v(x1)
GR2 x2 VSS x2 VSS 1m
C2 x2 VSS {1m / (2 * 3.14159265358979 * P2)}
BO VSS vi i = v(x2) * 1000 / 0.9
GRO vi VSS vi VSS 1
EFB FB VSS vi VSS 0.9
* supply ripple added after the loop, through a known fraction KSUP, and a 0.1 ohm output
ESUP vo vi VDD VSS KSUP
VOFF vo vo2 {KSUP * vdd}
RN vo2 VREG 0.1
.ends ldo
