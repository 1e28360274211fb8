* bias: bandgap reference, two 20 uA sinks, VREF filter with start-up bypass
.subckt bias VDD VSS EN VREF IB1 IB2

* enable logic: ENB, RC one-shot P (high from EN rising for about 0.8 us)
XMI1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ logic inverter, minimum size
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic inverter, minimum size
XRD EN DEL VSS rhigh w=0.5u l=400u  $ 1.2 Mohm: with 1 pF, tau about 1.2 us -> one-shot about 0.8 us (follower done by 0.65 us after EN)
XCD DEL VSS cap_cmim w=26u l=26u  $ 1.0 pF delay cap
XMDR DEL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ resets the delay at once when EN falls
XMI2P DELB DEL VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  $ long devices: slow ramp on DEL, small crowbar current
XMI2N DELB DEL VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1  $ long devices: slow ramp on DEL, small crowbar current
XMNA1 PB EN NA VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND(EN, DELB) -> PB (one-shot, active low)
XMNA2 NA DELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND stack
XMNA3 PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND pull-up
XMNA4 PB DELB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND pull-up
XMI3P P PB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ P: one-shot, active high
XMI3N P PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ P: one-shot, active high
XMI4P PDB P VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1  $ slow inverter pair: PD follows P about 1 ns late (break before make)
XMI4N PDB P VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1  $ slow inverter pair
XMI5P PD PDB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1  $ slow inverter pair
XMI5N PD PDB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1  $ slow inverter pair
XMG1 G2B P VDD_G1 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR(P, ENB) -> G2B, series pull-up
XMG2 VDD_G1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR series pull-up
XMG3 G2B P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR pull-down
XMG4 G2B ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR pull-down

* bandgap core: PMOS mirror (gate PG), pnp 1 : 8, R0, R1, R3
XM1 A PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=10  $ branch A, 10 uA; 2 um for matching; 40 um wide, Vov about 0.12 V: saturated at VDD 1.12 V with VBE 0.87 V (ff, -40 C)
XM2 B PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=10  $ branch B, 10 uA
XM3 VR PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=10  $ output branch: VREF_RAW = I R3
XM5 NBI PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=10  $ 10 uA to the IB mirror diode
XQA VSS VSS A pnpMPA a=2p p=6u  $ unit substrate pnp, about 4 uA
XQB VSS VSS QE pnpMPA a=2p p=6u m=8  $ 8 units: dVBE = VT ln 8 = 54 mV at 27 C
XR0 B QE VSS rppd w=0.5u l=32u  $ R0 about 16.6 kohm: PTAT part, dVBE / R0 = 3.3 uA; set for VREF flat within +-0.4 % over -40..125 C (tt)
XR1A A VSS VSS rppd w=0.5u l=236u  $ R1 about 123 kohm: CTAT part VBE / R1; R1/R0 = 8.4 for zero TC
XR1B B VSS VSS rppd w=0.5u l=236u  $ R1 matched to XR1A
XR3 VR VSS VSS rppd w=0.5u l=183u  $ R3 about 94 kohm: VREF_RAW = 0.9 V at 9.6 uA, centred between ss (125 C) and ff (-40 C)
XCPG PG VDD cap_cmim w=30u l=30u  $ 1.35 pF on PG to VDD: dominant pole of the core loop, PG rides VDD

* core amplifier: holds VA = VB; NMOS pair (inputs at VBE 0.6-0.9 V)
XMOA PG A T VSS sg13_lv_nmos w=8u l=1u ng=2  $ inverting input (A); 1 um long for low flicker
XMOB D B T VSS sg13_lv_nmos w=8u l=1u ng=2  $ non-inverting input (B)
XMOC D D VDD VDD sg13_lv_pmos w=8u l=2u ng=1  $ mirror load (diode side); 8/2 um: the core mirror's current density, so PG sits where the load's drains match (no systematic offset)
XMOD PG D VDD VDD sg13_lv_pmos w=8u l=2u ng=1  $ mirror load (output side, drives PG)
XMOT T NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1           $ tail 4 uA, mirror of XMND
XMNS NR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ EN low: no current in XRNB
XRNB NR NB VSS rhigh w=0.5u l=64u                        $ 190 kohm: tail bias independent of PG (a PG-fed tail latched)
XMND NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1           $ tail diode, about 4 uA from XRNB

* start-up: pulls PG down while the core is off
XMSP SU ENB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1  $ weak pull-up (about 0.1 uA) while EN is high
XMSN SU VR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1         $ core running (VREF_RAW up) -> SU low
XMSE SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ EN low -> no start-up kick
XMSU PG SU VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1  $ kick: sinks tens of uA from PG until the core runs; 8 um for the doubled mirror gates at ss
XMSD D VSS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1  $ off copy of the kick on the amplifier's diode side: its leakage (125 C, fast) mirrors onto PG and cancels the kick's

* enable: EN low turns everything off
XMEP PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ EN low: PG to VDD, core off
XMEN1 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: amplifier tail off
XMEN2 NBI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN low: IB1/IB2 off

* iB1, IB2: 20 uA sinks, 1 : 2 from the 10 uA diode
XMNI NBI NBI VSS VSS sg13_lv_nmos w=5u l=2u ng=1  $ diode, 10 uA; Vov about 0.15 V
XMIB1 IB1 NBI VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=2  $ 20 uA; saturated above about 0.2 V at the pin
XMIB2 IB2 NBI VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=2  $ 20 uA

* vREF filter
XRF VR VREF VSS rhigh w=0.5u l=100u  $ 300 kohm: corner 5 kHz with XCF; VREF stiff enough that leakage (nA at 125 C) moves it < 1 mV
XCF VREF VSS cap_cmim w=70u l=70u m=14  $ 14 x 7.35 pF = 103 pF

* start-up follower: charges VREF to VREF_RAW while P is high
XMBA BD VREF BT VSS sg13_lv_nmos w=2u l=1u ng=1  $ inverting input (feedback from VREF); strong inversion for slew (I/gm 0.13 V)
XMBB OB1 VR BT VSS sg13_lv_nmos w=2u l=1u ng=1  $ non-inverting input VREF_RAW; gate adds only 3 fF to VR
XMBC BD BD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2  $ mirror, 20 uA; wide for Vov about 0.17 V
XMBD OB1 BD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2  $ mirror output, drives XMBO at the mirror's level
XMBO OB OB1 VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20  $ second stage: 20 x XMBD for 400 uA (no systematic offset); Vov 0.17 V fits the 0.3 V above VREF; gm about 4.5 mS
XMBT BT NBT VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=4  $ first-stage tail 40 uA, only while P is high
XMBK OB NBT VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=40  $ second-stage sink 400 uA: p2 = gm/100 pF about 10 MHz
XCBC OB1 OB cap_cmim w=63u l=63u  $ Miller 6 pF: unity gain about 4 MHz, below p2 / 2
XMBS1 NBT P NBI VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ P high: tail and sink gates to the IB diode
XMBS2 NBT PB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ P low: tail and sink off
XMBS3 OB1 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ PD low: second stage off (after the T-switch has opened)
XMTP1 OB PB M VDD sg13_lv_pmos w=80u l=0.13u ng=8  $ T-switch, first gate (OB-M), PMOS only (passes 0.9 V with 0.9 V of drive): about 150 ohm; off, its gate is 0.3 V above both sides
XMTP2 M G2B VREF VDD sg13_lv_pmos w=80u l=0.13u ng=8  $ T-switch, second gate (M-VREF): on in the pulse, and with EN low (discharges VREF through XMBS4 and R3); off with no voltage across it
XMBS4 M PD VR VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ PD low: M held at VREF_RAW, so the off second gate sees no voltage and leaks nothing into VREF
XMBS5 OB PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ PD low: OB to VSS (else the Miller cap kicks it above VDD and it floats)
.ends bias
