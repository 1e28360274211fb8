* ldo - deslo regulator: VREG 1.0 V from VDD 1.2 V (IHP SG13G2)
*
* What it does: a PMOS pass device (2000/0.13 um) drives VREG; a 400 pF MIM
* output cap makes the output pole dominant. The error amplifier is a
* current-mirror OTA (inputs VREF and FB = 0.9 VREG) whose output X carries a
* lag network (R_Z + C_Z to VDD): high gain at dc for regulation, a gain of
* about 1.6 above the zero (about 0.4 MHz), so the loop's unity gain stays
* below the gate pole at 12 mA, where the pass device's gm is 40x its value at
* no load. A PMOS source follower (40 uA) drives the pass gate, putting the gate
* pole near 50 MHz. The gate follows VDD at high frequency (C_Z and the
* follower's bias both sit on VDD), so supply ripple reaches VREG mainly through
* the pass device's output conductance (8 mS at 6 mA with 0.2 V across it).
* Start-up: while EN is low the lag node rests on X0, the follower input that a
* replica (pass device / 250, follower / 2) gives for the nominal 6 mA load; on
* EN the loop starts from there and does not wait for the slow integrator. The
* bias runs from VREF (it stops when the bias block is off); the replica runs
* only while EN is low.
* Budget (architecture row ldo): VREG 1.00 V +-3 % at 0-12 mA with VDD >= 1.14 V;
* settles < 1.5 us after EN; noise <= 35 nV/rtHz 10 kHz-2 MHz (bias included);
* PSRR >= 20 dB to 10 MHz; phase margin >= 45 deg at 0-12 mA; quiescent <= 0.2 mA.
* Status: first cut, simulated at tt only (benches/ldo.sp). Met at tt: VREG,
* settling, phase margin (45.8 deg at 12 mA, at the edge), quiescent. Not met:
* noise below about 1 MHz (171 nV/rtHz at 10 kHz: flicker of the amplifier's
* mirrors, which must stay short for their poles) and PSRR (15 dB: the pass
* device's 8 mS output conductance at 0.2 V headroom against 400 pF); see
* doc/failures/ldo-amplifier-noise.md and ldo-psrr.md.
* Areas: output cap 397 pF cap_cmim, 54 x 70 um x 70 um = 0.26 mm2;
* lag cap C_Z a PMOS gate (inversion, S/D/B on VDD), 1400 um2 (MOS gate: no
* accuracy needed, and a MIM cap of the same value would be 10x larger).
*
.subckt ldo VDD VSS EN VREF VREG

* ---- enable ----
XMI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ logic inverter, minimum size
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic inverter, minimum size
XMEG GATE EN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  $ EN low: pass gate to VDD (VREG off); 10 um: pulls 6 pF up in ns
XMEN NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: amplifier tail off
XMES GATE2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ EN low: follower bias off
XMEZ Z ENB X0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ EN low: lag node held at the replica's X0

* ---- bias from VREF: I = (VREF - VGS) / RS, about 10 uA ----
XMB0 PB VREF SB VSS sg13_lv_nmos w=4u l=1u ng=1  $ VREF-referenced V-to-I; VREF is quiet (filtered in bias)
XRS SB VSS VSS rppd w=0.5u l=95u  $ 49 kohm: 10 uA at VGS 0.4 V
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ PMOS diode of the bias line PB
XMPN NBD PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ 10 uA to the NMOS diode
XMNB NBD NBD VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ NMOS diode
XMNG NB EN NBD VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN high: tail gate NB = NBD

* ---- error amplifier: current-mirror OTA, 20 uA a side, output mirrors 1 : 4 ----
* Noise: the input pair runs in weak inversion (gm 0.6 mS) and every mirror in
* moderate or strong inversion (gm 0.04-0.27 mS) with large gates, so the pair sets the
* white noise; the 1 : 4 output mirrors keep G_m = 0.15 mS for the loop. The
* mirrors are short (0.5-1 um) so their poles stay above 150 MHz: with 1.5-3 um
* gates the margin fell to 24 deg at 12 mA. Their flicker sets the noise below
* 1 MHz (doc/failures/ldo-amplifier-noise.md).
XMA1 D1 VREF TL VSS sg13_lv_nmos w=80u l=2u ng=8  $ VREF input; weak inversion, gm about 0.6 mS; 160 um2 for flicker
XMA2 D2 FB TL VSS sg13_lv_nmos w=80u l=2u ng=8  $ FB input (FB up -> X up -> pass less on)
XMAT TL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4  $ tail 40 uA
XMP1 D1 D1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2  $ diode load, VREF side: Vov about 0.14 V so the pair keeps 0.12 V; 0.5 um: mirror pole about 300 MHz
XMP2 D2 D2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2  $ diode load, FB side
XMP3 X D2 VDD VDD sg13_lv_pmos w=8u l=1u ng=1  $ sources I(FB side) / 4 into X; 8 um2 against flicker, D2 pole stays near 150 MHz
XMP4 D4 D1 VDD VDD sg13_lv_pmos w=8u l=1u ng=1  $ copies I(VREF side) / 4
XMN5 D4 D4 VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1  $ NMOS diode, 5 uA, Vov about 0.18 V; pole about 150 MHz
XMN6 X D4 VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1  $ sinks I(VREF side) / 4 from X: G_m = gm(input) / 4 = 0.15 mS
* lag network: zero at 1/(2 pi RZ CZ), gain above it G_m RZ about 1.6
XRZ X Z VSS rppd w=1u l=42u  $ 11 kohm
XMCZ VDD Z VDD VDD sg13_lv_pmos w=50u l=4u ng=5 m=7  $ C_Z, 1400 um2 of gate in inversion: zero placed for 52 deg at no load; on VDD so X rides VDD

* ---- gate driver: PMOS source follower ----
XMSF VSS X GATE GATE sg13_lv_pmos w=20u l=0.13u ng=4  $ follower, own well (body = source): GATE = X + about 0.4 V
XMSC GATE GATE2 VDD VDD sg13_lv_pmos w=16u l=1u ng=2  $ 40 uA = 4 x PB; gm_sf about 1.3 mS -> gate pole about 50 MHz with 4 pF
XMSG GATE2 EN PB VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN high: GATE2 = PB

* ---- pass device, divider, output cap ----
XMP VREG GATE VDD VDD sg13_lv_pmos w=2000u l=0.13u ng=200  $ 12 mA at VSD 0.14 V (ss); gm 3-135 mS over 0.05-12 mA
XR1 VREG FB VSS rppd w=1u l=7.5u  $ 2 kohm
XR2 FB VSS VSS rppd w=1u l=69.5u  $ 18 kohm: FB = 0.9 VREG; its 50 uA sets the least pass current (gm >= 1.4 mS)
XCO VREG VSS cap_cmim w=70u l=70u m=54  $ 54 x 7.35 pF = 397 pF: dominant output pole; GHz load pulses (3 mA / 1.7 GHz) -> 4 mV

* ---- replica for the start-up preset X0 (nominal 6 mA), on only while EN is low ----
* X0 sits at VSS until VREF exists (weak pull-down); then the replica's
* follower diode pulls it up with a large overdrive, so C_Z is preset within
* tens of ns of VREF arriving.
XMR1 GR GR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1  $ pass / 250: at 24 uA its gate is GATE at 6 mA
XMR2 GR NBD RS1 VSS sg13_lv_nmos w=4.8u l=1u ng=1  $ about 24 uA sink
XMR3 X0 X0 GR GR sg13_lv_pmos w=10u l=0.13u ng=1  $ follower / 2 at 20 uA: X0 = GR - VSG(follower); sources mA while X0 is low
XMR4 X0 NBD RS2 VSS sg13_lv_nmos w=4u l=1u ng=1  $ 20 uA sink
XMR5 RS1 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ replica off while EN is high (no quiescent cost)
XMR6 RS2 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ replica off while EN is high
XMR7 X0 ENB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1  $ weak pull-down (about 0.1 uA): X0 and Z rest at VSS without VREF
.ends ldo
