* pfd - linear up-only phase detector with a ref/2 search mode
.subckt pfd VREG VSS REF DIV SEARCH UP

* input buffers
XMRI1N REFB REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small: ~2 fF on REF
XMRI1P REFB REF VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n: mid-rail threshold
XMRI2N REFI REFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the pulse nand, delay chain and clock gate
XMRI2P REFI REFB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
XMDI1N DIVB DIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMRI1N: same delay as the ref path
XMDI1P DIVB DIV VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRI1P
XMDI2N DIVI DIVB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRI2N
XMDI2P DIVI DIVB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMRI2P

* ref edge pulse SB, low 0.16 ns: nand of REFI and REFI through three slow inverters
XMRD1N RD1 REFI VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ l 0.18u: pulse 2x the latch's hold time
XMRD1P RD1 REFI VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n
XMRD2N RD2 RD1 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ second delay stage
XMRD2P RD2 RD1 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n
XMRD3N RD3 RD2 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ third delay stage
XMRD3P RD3 RD2 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ p 2x n
XMRPN1 SB REFI RPX VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ nand stack 1u: drives one latch gate
XMRPN2 RPX RD3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ nand stack, lower
XMRPP1 SB REFI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ nand p 1u
XMRPP2 SB RD3 VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ nand p 1u

* div edge pulse RB: the same circuit and sizes
XMDD1N DD1 DIVI VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ as XMRD1N: div pulse equals ref pulse
XMDD1P DD1 DIVI VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD1P
XMDD2N DD2 DD1 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ as XMRD2N
XMDD2P DD2 DD1 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD2P
XMDD3N DD3 DD2 VSS VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  $ as XMRD3N
XMDD3P DD3 DD2 VREG VREG sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMRD3P
XMDPN1 RB DIVI DPX VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRPN1
XMDPN2 DPX DD3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMRPN2
XMDPP1 RB DIVI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRPP1
XMDPP2 RB DD3 VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMRPP2

* sr latch flipped from both sides at once: set pulls QB down and Q up, reset the reverse
XMSIN S SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ S = not SB
XMSIP S SB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
XMRIN R RB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ R = not RB, as XMSIN
XMRIP R RB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMSIP
XMSN QB S VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ 1.5u: 5x the keeper n it overpowers
XMSP Q SB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ 2u: 4x the keeper p
XMRN Q R VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ as XMSN
XMRP QB RB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMSP
XMK1N Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper: weak, holds between pulses
XMK1P Q QB VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ keeper p
XMK2N QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper n
XMK2P QB Q VREG VREG sg13_lv_pmos w=0.5u l=0.13u ng=1  $ keeper p
XMLIN QI QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ QI = Q: the mux does not load the latch; 1u drives the mux nand and its drawn wire
XMLIP QI QB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n

* search (1.2 V logic) into the vreg domain
XMSI1N SRB SEARCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small: static input
XMSI1P SRB SEARCH VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMSI2N SRI SRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMSI2P SRI SRB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n

* toggle clock CKB = nand(REFI, SRI), still while search is low
XMCGN1 CKB REFI CGX VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ 1u: drives the ck inverter and four tg gates
XMCGN2 CGX SRI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ nand stack, lower
XMCGP1 CKB REFI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ nand p 1u
XMCGP2 CKB SRI VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ nand p 1u
XMCKN CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ four tg gates
XMCKP CK CKB VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n

* static master-slave toggle flop, T = ref/2; minimum devices: 150 MHz needs no speed
XMT1N F3 CKB F1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ tg1, on while ck low
XMT1P F3 CK F1 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tg1 p
XMF2N F2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master inverter
XMF2P F2 F1 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMF2BN F2B F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master feedback
XMF2BP F2B F2 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMT2N F2B CK F1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ tg2, on while ck high
XMT2P F2B CKB F1 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tg2 p
XMT3N F2 CK F3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ tg3, on while ck high
XMT3P F2 CKB F3 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tg3 p
XMF4N T F3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave inverter
XMF4P T F3 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMF4BN F4B T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave feedback
XMF4BP F4B T VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ p 2x n
XMT4N F4B CKB F3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ tg4, on while ck low
XMT4P F4B CK F3 VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tg4 p

* mux M = search ? T : Q, as nand(nand(QI, SRB), nand(T, SRI))
XMMAN1 MA QI MAX VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 2u: drives the output nand and ~6 fF of drawn wire; 1u passed no 5 % pulse at ss
XMMAN2 MAX SRB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ nand a stack, lower
XMMAP1 MA QI VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ nand a p
XMMAP2 MA SRB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ nand a p
XMMBN1 MB T MBX VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ nand b, as nand a
XMMBN2 MBX SRI VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ nand b stack, lower
XMMBP1 MB T VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ nand b p
XMMBP2 MB SRI VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ nand b p
XMMON1 M MA MOX VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 2u: drives the pre-driver at fan-out ~3
XMMON2 MOX MB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ output nand stack, lower
XMMOP1 M MA VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ output nand p
XMMOP2 M MB VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1  $ output nand p

* up driver into the filter's r1: its on-resistance is in series with r1 and spreads with the mos corner
XMO1N MD M VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ pre-driver: fan-out 2.5 into the driver, sharp edges
XMO1P MD M VREG VREG sg13_lv_pmos w=9u l=0.13u ng=5  $ p ~2.3x n: equal edges; 5 fingers of 1.8u fit the drawn row
XMO2N UP MD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ 8u: ~0.12k on, 6 % of r1
XMO2P UP MD VREG VREG sg13_lv_pmos w=20u l=0.13u ng=10  $ 20u: matched to the n, so UP sags alike high and low; 10 fingers of 2u fit the drawn row
.ends pfd
