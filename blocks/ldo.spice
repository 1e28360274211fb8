* ldo: PMOS-pass regulator, VREG 1.0 V from VREF 0.9 V
.subckt ldo VDD VSS EN VREF VREG

* enable
XMI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ logic inverter, minimum size
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic inverter, minimum size
XMEG GATE EN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  $ EN low: pass gate to VDD (VREG off); 10 um: pulls 12 pF up in ns
XMEN NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: amplifier tail off
XMES GATE2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ EN low: follower bias off
XMEZ Z ENB X0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ EN low: lag node held at the replica's X0

* bias from VREF: I = (VREF - VGS) / RS, about 10 uA
XMB0 PB VREF SB VSS sg13_lv_nmos w=4u l=1u ng=1  $ VREF-referenced V-to-I; VREF is quiet (filtered in bias)
XRS SB VSS VSS rppd w=0.5u l=95u  $ 49 kohm: 10 uA at VGS 0.4 V
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ PMOS diode of the bias line PB
XMPN NBD PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ 10 uA to the NMOS diode
XMNB NBD NBD VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ NMOS diode
XMNG NB EN NBD VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN high: tail gate NB = NBD

* error amplifier: current-mirror OTA, 20 uA a side, output mirrors 1 : 4
XMA1 D1 VREF TL VSS sg13_lv_nmos w=80u l=2u ng=8  $ VREF input; weak inversion, gm about 0.6 mS; 160 um2 for flicker
XMA2 D2 FB TL VSS sg13_lv_nmos w=80u l=2u ng=8  $ FB input (FB up -> X up -> pass less on)
XMAT TL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4  $ tail 40 uA
XMP1 D1 D1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2  $ diode load, VREF side: Vov about 0.14 V so the pair keeps 0.12 V; 0.5 um: mirror pole about 300 MHz
XMP2 D2 D2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2  $ diode load, FB side
XMP3 X D2 VDD VDD sg13_lv_pmos w=8u l=1u ng=1  $ sources I(FB side) / 4 into X; 8 um2 against flicker, D2 pole stays near 150 MHz
XMP4 D4 D1 VDD VDD sg13_lv_pmos w=8u l=1u ng=1  $ copies I(VREF side) / 4
XMN5 D4 D4 VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1  $ NMOS diode, 5 uA, Vov about 0.18 V; pole about 150 MHz
XMN6 X D4 VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1  $ sinks I(VREF side) / 4 from X: G_m = gm(input) / 4 = 0.15 mS
* lag network: gain G_m RZ about 1.6 above its zero
XRZ X Z VSS rppd w=1u l=42u  $ 11 kohm
XMCZ VDD Z VDD VDD sg13_lv_pmos w=50u l=4u ng=5 m=20  $ C_Z, 4000 um2 of gate in inversion: zero (about 280 kHz) below the no-load unity gain; on VDD so X rides VDD

* gate driver: PMOS source follower
XMSF VSS X GATE GATE sg13_lv_pmos w=20u l=0.13u ng=4  $ follower, own well (body = source): GATE = X + about 0.4 V
XMSC GATE GATE2 VDD VDD sg13_lv_pmos w=16u l=1u ng=2  $ 40 uA = 4 x PB; gm_sf about 1.3 mS -> gate pole about 50 MHz with 4 pF
XMSG GATE2 EN PB VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN high: GATE2 = PB

* pass device, divider, output cap
XMP VREG GATE VDD VDD sg13_lv_pmos w=4000u l=0.13u ng=400  $ 12 mA at VSD 0.12 V with the gate at 0.6 V (ss, 125 C); minimum length: gm/gds 3.5 there, longer gates gain little
XR1 VREG FB VSS rppd w=1u l=7.5u  $ 2 kohm
XR2 FB VSS VSS rppd w=1u l=69.5u  $ 18 kohm: FB = 0.9 VREG; its 50 uA sets the least pass current
XCO VREG VSS cap_cmim w=70u l=70u m=108  $ 108 x 7.35 pF = 794 pF, 0.53 mm2: dominant output pole, takes the supply ripple above the loop's reach

* replica for the start-up preset X0 (nominal 6 mA), on only while EN is low
XMR1 GR GR VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2  $ pass / 250: at 24 uA its gate is GATE at 6 mA
XMR2 GR NBD RS1 VSS sg13_lv_nmos w=4.8u l=1u ng=1  $ about 24 uA sink
XMR3 X0 X0 GR GR sg13_lv_pmos w=10u l=0.13u ng=1  $ follower / 2 at 20 uA: X0 = GR - VSG(follower); sources mA while X0 is low
XMR4 X0 NBD RS2 VSS sg13_lv_nmos w=4u l=1u ng=1  $ 20 uA sink
XMR5 RS1 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ replica off while EN is high (no quiescent cost)
XMR6 RS2 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ replica off while EN is high
XMR7 X0 ENB VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1  $ weak pull-down (about 0.1 uA): X0 and Z rest at VSS without VREF
.ends ldo
