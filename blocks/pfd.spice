* pfd - deslo linear Up-only phase detector (after the linear PFD of Choppa,
* Kong, Razavi, section IV.C), with a REF/2 mode for the band search.
*
*   REF -> buffer -> edge pulse SB/S (0.16 ns) -\
*                                               SR latch (pulled from both
*   DIV -> buffer -> edge pulse RB/R (0.16 ns) -/ sides at once) -> Q
*   REF.SEARCH -> static master-slave toggle flop -> T  (REF/2, 50 % duty)
*   UP = SEARCH ? T : Q   (NAND-NAND mux, pre-driver, driver into lpf's R1)
*
* What it does: UP rises on REF's rising edge and falls on DIV's rising edge,
* so UP's width is the phase error and its dc is (error / T) x VREG. Both edges
* come from identical pulse generators and set or reset the latch through a
* fixed path: the reset time never depends on the error (no charge sharing as
* in a TSPC PFD). Each pulse (0.16 ns at tt) is twice the time the latch
* needs to hold its new state (0.08 ns), and under half of 5 % of T (333 ps),
* so set and reset pulses never overlap inside the 5-95 % range (at tt the
* detector works from 3 % to 97 %). No Down path. SEARCH high (1.2 V logic) selects a
* toggle on REF: UP = REF/2, 50 % duty, holding the filter at VREG/2.
* Budget (architecture.md, row pfd): UP dc = (phase error / T) VREG, linear
* within 1 % of T over 5-95 % of T; no missed or double pulse; <= 0.1 mA.
* First-cut status: tt simulated (benches/pfd.sp) with lpf as the load:
* linear to 0.16 % of T, gain +0.6 %, 92 uA at 50 % (62 uA of it is lpf's
* R1); ss/ff not run. REF->UP 0.55 ns, DIV->UP 0.53 ns. Supply VREG; REF may swing to VDD (1.2 V) and SEARCH is 1.2 V
* logic: both only drive gates here.
*
* Ports: VREG VSS REF DIV SEARCH UP
.subckt pfd VREG VSS REF DIV SEARCH UP

* ---- input buffers: small, so REF and DIV see ~2 fF each
* 0.5/1 um: p twice n for a mid-rail threshold; minimum load on REF
XMRI1N REFB REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRI1P REFB REF VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n: mid-rail threshold
* 1/2 um: drives the pulse NAND, the delay chain and the search clock gate
XMRI2N REFI REFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRI2P REFI REFB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n: mid-rail threshold
* DIV buffer: the same two sizes, so both paths have the same delay
XMDI1N DIVB DIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDI1P DIVB DIV VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRI1P: same delay as the REF path
XMDI2N DIVI DIVB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRI2N: same delay as the REF path
XMDI2P DIVI DIVB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMRI2P: same delay as the REF path

* ---- REF edge pulse: SB = NAND(REFI, delayed inverted REFI), low 0.16 ns
* delay chain of three inverters at l=0.18u: 0.16 ns in all, 2x the latch's
* hold time; gates of the same kind set both, so the ratio holds over
* corners (a NAND latch needed 0.15 ns against 0.14 ns pulses:
* doc/failures/pfd-latch-pulse-margin.md)
XMRD1N RD1 REFI VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1
XMRD1P RD1 REFI VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n, l=0.18u: slow stage of the delay
XMRD2N RD2 RD1 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ n 0.5u, l=0.18u: second delay stage
XMRD2P RD2 RD1 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n, l=0.18u: second delay stage
XMRD3N RD3 RD2 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ n 0.5u, l=0.18u: third delay stage
XMRD3P RD3 RD2 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n, l=0.18u: third delay stage
* pulse NAND: 1 um stacked n pair, 1 um p; drives one latch gate
XMRPN1 SB REFI RPX VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRPN2 RPX RD3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ lower n of the NAND stack, same 1u
XMRPP1 SB REFI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND p, 1u: pull-up for one latch gate
XMRPP2 SB RD3 VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND p, 1u: pull-up for one latch gate

* ---- DIV edge pulse: RB, the same circuit and sizes as the REF pulse
XMDD1N DD1 DIVI VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1
XMDD1P DD1 DIVI VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD1P: DIV pulse equals REF pulse
XMDD2N DD2 DD1 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ as XMRD2N
XMDD2P DD2 DD1 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD2P
XMDD3N DD3 DD2 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ as XMRD3N
XMDD3P DD3 DD2 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD3P
XMDPN1 RB DIVI DPX VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRPN1: DIV NAND upper n
XMDPN2 DPX DD3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRPN2: DIV NAND lower n
XMDPP1 RB DIVI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRPP1
XMDPP2 RB DD3 VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRPP2

* ---- SR latch: a weak cross-coupled inverter pair, flipped from both sides
* at once by the pulses (set: S pulls QB down while SB pulls Q up; reset:
* R pulls Q down while RB pulls QB up), so it is self-sustaining about one
* gate delay after a pulse starts (0.08 ns), well inside the 0.16 ns pulse
* pulse inverters 1/2 um: S = not SB, R = not RB (one gate, both paths alike)
XMSIN S SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSIP S SB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n: mid-rail threshold
XMRIN R RB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ n 1u, as XMSIN: both paths alike
XMRIP R RB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n, as XMSIP
* pull devices 1.5 um n / 2 um p: 3-4x the keepers they overpower
XMSN QB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMSP Q SB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2u: overpowers the 0.5u keeper p
XMRN Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ n 1.5u: overpowers the 0.3u keeper n
XMRP QB RB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2u, as XMSP
* keepers 0.3/0.5 um: hold the state between pulses, easily overpowered
XMK1N Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMK1P Q QB VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ keeper p 0.5u: weak
XMK2N QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper n 0.3u: weak
XMK2P QB Q VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ keeper p 0.5u: weak
* isolation inverter 0.5/1 um on QB: QI = Q, and the mux does not load the
* latch's loop
XMLIN QI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLIP QI QB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n: mid-rail threshold

* ---- SEARCH (1.2 V logic) into the VREG domain
* small: SEARCH is static; a gate input at 1.2 V on a 1.0 V supply is safe
XMSI1N SRB SEARCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSI1P SRB SEARCH VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n: static input
XMSI2N SRI SRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ second stage, minimum
XMSI2P SRI SRB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n

* ---- toggle flop clock: CKB = NAND(REFI, SRI), CK = not CKB; the flop is
* still (no power) while SEARCH is low
* 1 um stacked n pair, 1 um p: drives the CK inverter and four TG gates
XMCGN1 CKB REFI CGX VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCGN2 CGX SRI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ lower n of the NAND stack, same 1u
XMCGP1 CKB REFI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND p 1u
XMCGP2 CKB SRI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND p 1u
XMCKN CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ CK inverter n 0.5u: four TG gates
XMCKP CK CKB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n

* ---- static master-slave toggle flop, D = F3 (= not T): T toggles on REF
* every device 0.3/0.6 um: 150 MHz needs no speed; minimum clock load
* master: TG1 (on while CK low) writes F1; INV F1->F2; feedback F2->INV->TG2
XMT1N F3 CKB F1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT1P F3 CK F1 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ TG1 p 0.3u: minimum
XMF2N F2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master inverter n 0.3u
XMF2P F2 F1 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMF2BN F2B F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master feedback inverter n 0.3u
XMF2BP F2B F2 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMT2N F2B CK F1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ TG2 n 0.3u: minimum
XMT2P F2B CKB F1 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ TG2 p 0.3u: minimum
* slave: TG3 (on while CK high) writes F3; INV F3->T; feedback T->INV->TG4
XMT3N F2 CK F3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT3P F2 CKB F3 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ TG3 p 0.3u: minimum
XMF4N T F3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave inverter n 0.3u
XMF4P T F3 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMF4BN F4B T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave feedback inverter n 0.3u
XMF4BP F4B T VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMT4N F4B CKB F3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ TG4 n 0.3u: minimum
XMT4P F4B CK F3 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ TG4 p 0.3u: minimum

* ---- output mux: M = NAND(NAND(QI, SRB), NAND(T, SRI)) = SEARCH ? T : Q
* 1 um input NANDs: one gate of load each; 2 um output NAND drives the
* pre-driver at fan-out ~2.5
XMMAN1 MA QI MAX VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMMAN2 MAX SRB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ lower n of NAND A, 1u
XMMAP1 MA QI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND A p 1u
XMMAP2 MA SRB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND A p 1u
XMMBN1 MB T MBX VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND B upper n 1u
XMMBN2 MBX SRI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND B lower n 1u
XMMBP1 MB T VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND B p 1u
XMMBP2 MB SRI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND B p 1u
XMMON1 M MA MOX VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ output NAND upper n 2u: drives the pre-driver
XMMON2 MOX MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ output NAND lower n 2u
XMMOP1 M MA VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ output NAND p 2u
XMMOP2 M MB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ output NAND p 2u

* ---- UP driver into lpf's R1 (4k): UP = M (= Q in lock).
* Sharp edges into the driver keep its delay independent of the load current
* (which moves with VCTRL: 0.24 mA at the range's ends); driven straight from
* the mux, the delays moved by 30 ps over 5-95 % and the gain read +1 %
* (doc/failures/pfd-driver-load-sensitivity.md); now +0.6 %.
* pre-driver 3/7 um: fan-out 2 into the driver
XMO1N MD M VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMO1P MD M VREG VREG sg13_lv_pmos w=7u l=0.13u ng=2  $ p 7u (2 fingers): ~2.3x n for equal edges
* driver 4 um n / 10 um p (2 fingers each): on-resistance ~0.2k each way,
* p matched to n so UP's levels sag alike high and low (the sags' mismatch
* bows the transfer by D(1-D) dR/R1; 8 um p gave a 0.25 % bow, 10 um 0.07 %)
XMO2N UP MD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMO2P UP MD VREG VREG sg13_lv_pmos w=10u l=0.13u ng=2  $ p 10u (2 fingers): matched to the n driver
.ends pfd
