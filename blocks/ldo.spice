* ldo: PMOS-pass regulator, VREG 1.0 V from VREF 0.9 V
* The error amplifier's output X drives an NMOS common-source stage (MD) into a PMOS diode (MG,
* the pass / 12) and a resistor at the pass gate, so X sits at MD's VGS (0.28-0.68 V), inside the
* amplifier's output devices' range at every corner and at VDD 1.12 V. A small NMOS (MNF) whose
* gate follows VDD takes from X a current that rises with VDD, so that the pass gate rises a
* little more than VDD and cancels part of the ripple the pass device's output conductance lets
* through (feed-forward). The output capacitor's pole is dominant; a lag network (R_Z, C_Z) at X
* gives the loop its dc gain.
.subckt ldo VDD VSS EN VREF VREG

* enable
XMI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ logic inverter, minimum size
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic inverter, minimum size
XMEG GATE EN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  $ EN low: pass gate to VDD (VREG off); 10 um: pulls 6 pF up in ns
XMEN NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: amplifier tail off
XMEZ Z ENB X0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ EN low: lag node held at the replica's X0
XMDS SD EN VSS VSS sg13_lv_nmos w=160u l=0.13u ng=16  $ EN low: opens MD's source (no current through MD while X is preset); 160 um: 3 ohm, 2 % off MD's gm at 1 mA

* bias from VREF: I = (VREF - VGS)/RS, about 10 uA
XMB0 PB VREF SB VSS sg13_lv_nmos w=4u l=1u ng=1  $ VREF-referenced V-to-I; VREF is quiet (filtered in bias)
XRS SB VSS VSS rppd w=0.5u l=95u  $ 49 kohm: 10 uA at VGS 0.4 V
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ PMOS diode of the bias line PB
XMPN NBD PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ 10 uA to the NMOS diode
XMNB NBD NBD VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ NMOS diode
XMNG NB EN NBD VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN high: tail gate NB = NBD

* error amplifier: current-mirror OTA, 20 uA a side, output mirrors 1 : 1. FB on the D1 side
* (FB up -> X down -> MD less -> GATE up -> pass less on), the inversion of the common-source stage
XMA1 D1 FB TL VSS sg13_lv_nmos w=40u l=2u ng=4  $ FB input; W/L 20: VGS high enough that the pair keeps 0.1 V at VDD 1.12 V; 80 um2 (its flicker is not the amplifier's largest)
XMA2 D2 VREF TL VSS sg13_lv_nmos w=40u l=2u ng=4  $ VREF input, as XMA1
XMAT TL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4  $ tail 40 uA
XMP1 D1 D1 VDD VDD sg13_lv_pmos w=34u l=0.7u ng=4  $ diode load, FB side: W/L 48 for a low VSG (headroom of the pair at 1.12 V); 24 um2 against flicker, D1 pole near 150 MHz
XMP2 D2 D2 VDD VDD sg13_lv_pmos w=34u l=0.7u ng=4  $ diode load, VREF side
XMP3 X D2 VDD VDD sg13_lv_pmos w=34u l=0.7u ng=4  $ sources I(VREF side) into X, 1 : 1 (G_m = gm of the pair, about 0.3 mS)
XMP4 D4 D1 VDD VDD sg13_lv_pmos w=34u l=0.7u ng=4  $ copies I(FB side), 1 : 1
XMN5 D4 D4 VSS VSS sg13_lv_nmos w=8u l=1u ng=1  $ NMOS diode, 20 uA; 8 um2: D4 pole near 250 MHz
XMN6 X D4 VSS VSS sg13_lv_nmos w=8u l=1u ng=1  $ sinks I(FB side) from X; vdss 0.13-0.19 V under X's lowest 0.28 V (ss, no load)
* lag network: dc gain from X's output resistance, gain G_m R_Z (about 2.5) above its zero
XRZ X Z VSS rsil w=0.5u l=550u  $ 7.4 kohm at tt (5.1 k ff -40 C, 11 k ss 125 C): silicided poly, +3100 ppm/K, so that G_m R_Z holds over corners (G_m falls as 1/T)
XMCZ VSS Z VSS VSS sg13_lv_pmos w=50u l=4u ng=5 m=60  $ C_Z 33-68 pF (Z at 0.28-0.7 V), 12000 um2 of PMOS gate over its well on VSS (no VDD ripple into X): zero near 500 kHz, under the no-load unity gain

* gate drive: NMOS common source into a PMOS diode (pass / 12) and a resistor
XMD GATE X SD VSS sg13_lv_nmos w=32u l=0.13u ng=4  $ 10 uA (no load) to 1 mA (12 mA at 1.12 V, pass in triode) with X at 0.28-0.68 V; gain to the gate about 0.55
XMG GATE GATE VDD VDD sg13_lv_pmos w=330u l=0.13u ng=33  $ diode, pass / 12: the gate node's conductance follows the load, so its pole (about 5 pF) stays 3-5 x above the unity gain
XRG VDD GATE VSS rppd w=0.5u l=78u  $ 40 kohm: least gate conductance at no load (gate pole near 3 MHz) and 6 uA of least current in MD
* supply feed-forward: MNF takes from X a current rising with VDD (its gate PF follows VDD), so
* MD's current falls and the gate rises by about gds/gm of the pass more than VDD
XMNF X PF VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1  $ gm about 20 uS (tt), 2-8 uA: set for the ripple's cancellation at the loop's draw at tt and ff; 2.4 um2 against flicker
XMFB PF PF VDD VDD sg13_lv_pmos w=2u l=2u ng=1  $ PMOS diode: PF = VDD - VSG, follows VDD (0.86 of it), independent of VREF
XRFB PF RFE VSS rhigh w=0.5u l=150u  $ 490 kohm: 1.4 uA into the diode
XMFE RFE EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: no current in XRFB

* pass device, divider, output cap
XMP VREG GATE VDD VDD sg13_lv_pmos w=4000u l=0.13u ng=400  $ 12 mA at VSD 0.12 V with the gate at 0.6 V (ss, 125 C); minimum length: gm/gds 3.5 there, longer gates gain little
XR1 VREG FB VSS rppd w=1u l=17.96u  $ 4.6 kohm: FB = 0.884 VREG, VREG centred in its window over corners, loads and supply (VREF 0.887-0.915 V, the load's 1-2 %)
XCF VREG FB cap_cmim w=70u l=70u  $ 7.4 pF across R1 against the FB gate's capacitance (R1 C_F about R2 C_in): no pole at FB near the unity gain
XR2 FB VSS VSS rppd w=1u l=138.2u  $ 35.7 kohm: 25 uA of divider current, the least pass current with IB1's consumer
XCO VREG VSS cap_cmim w=70u l=70u m=108  $ 108 x 7.35 pF = 794 pF, 0.53 mm2: dominant output pole, takes the supply ripple above the loop's reach

* start-up preset of Z: replica of MD at the 6 mA current density, on only while EN is low
XMR1 R1D PB VDD VDD sg13_lv_pmos w=80u l=1u ng=8  $ 20 x the bias line: 200 uA, charges C_Z in about 0.2 us once VREF is up; 10 um a finger (wider PMOS fingers lose current in the kit's model)
XMR2 X0 EN R1D VDD sg13_lv_pmos w=10u l=0.13u ng=1  $ EN high: replica off (no quiescent cost)
XMRD X0 X0 VSS VSS sg13_lv_nmos w=12.8u l=0.13u ng=2  $ MD / 2.5 at 200 uA: X0 = MD's VGS at 6 mA (0.5 mA in MD)
.ends ldo
