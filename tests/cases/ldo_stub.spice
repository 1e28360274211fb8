* linear stand-ins for bias and ldo with known answers (the ldo bench's measurement tests)
* Placeholders the tests fill in: KSUP, P2, KLOAD, KGAIN, KGREF, XBASE, XSLOPE, RAMP (see below)
.subckt bias VDD VSS EN VREF IB1 IB2
VR VREF VSS 0.9
I1 IB1 VSS 20u
I2 IB2 VSS 20u
.ends bias
.subckt ldo VDD VSS EN VREF VREG
* reference gated by EN, error through two poles (1 kHz, P2), loop gain T0 = 1000 at dc,
* 1 ohm at vi before the loop. The second stage's conductance is 1 mS times
* g = 1 + KGAIN (i_out - KGREF), i_out the cell's output current (ideal sources set it):
* its gain 1 / g and its pole P2 g, so that the phase margin depends on the load
BREF r VSS v = v(VREF) * (v(EN) > 0.6 ? 1 : 0)
BE1 VSS x1 i = 1m * (v(r) - v(FB))
GR1 x1 VSS x1 VSS 1m
C1 x1 VSS {1m / (2 * 3.14159265358979 * 1k)}
BE2 VSS x2 i = 1m * v(x1)
BR2 x2 VSS i = 1m * (1 + KGAIN * (i(VSENS) - KGREF)) * v(x2)
C2 x2 VSS {1m / (2 * 3.14159265358979 * P2)}
BO VSS vi i = v(x2) * 1000 / 0.9
GRO vi VSS vi VSS 1
* FB = 0.9 vi through a noiseless 1 k / 9 k divider (the 0.1 mS it draws moves vi by 1e-4 of itself)
RF1 vi FB 1k noisy=0
RF2 FB VSS 9k noisy=0
* supply ripple added after the loop, through a known fraction KSUP (1 + KLOAD (i_out - 12.02 mA)),
* and a 0.1 ohm output; i_out is read by VSENS
BSUP vo vi v = KSUP * (1 + KLOAD * (i(VSENS) - 12.02e-3)) * (v(VDD) - {vdd})
VSENS vo vo3 0
* a ramp of RAMP volts over the first 1.2 us of every transient (a slow node's drift)
VRAMP vo3 vo2 dc 0 pwl(0 0 1.2u RAMP)
RN vo2 VREG 0.1
* the cell's own supply current: 0.5 mA, and 1 mA more while EN is high
BIDD VDD VSS i = 0.5m + 1m * (v(EN) > 0.6 ? 1 : 0)
* the amplifier's output X and its two output devices, on ideal sources so that their vds are
* known: X = XBASE + XSLOPE i_out + 2 (v(VDD) - 1.2 V); XMN6 from X to VSS (gate 0.55 V),
* XMP3 from a 1.2 V rail to X (gate 0.65 V)
BX X VSS v = XBASE + XSLOPE * i(VSENS) + 2 * (v(VDD) - 1.2)
VGN gn VSS 0.55
XMN6 X gn VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1
VPS ps VSS 1.2
VGP gp VSS 0.65
XMP3 X gp ps ps sg13_lv_pmos w=8u l=1u ng=1
* a pass device on ideal sources: source 1.2 V, gate 0.6 V (node GATE), drain 1.1 V
VGT GATE VSS 0.6
VPD pd VSS 1.1
XMP pd GATE ps ps sg13_lv_pmos w=40u l=0.13u ng=4
.ends ldo
