* vwin - deslo window comparator on VCTRL: LO when VCTRL is below 25 % of
* VREG, HI when above 75 %, decided on every REF rising edge and held.
*
*   VREG -R-+-R-+-R-+-R- VSS      rppd ladder, taps T75 and T25
*           T75     T25
*   HI: NMOS preamp (VCTRL vs T75) -> NMOS StrongARM -> inverters -> NOR SR
*       latch -> HI
*   LO: PMOS preamp (VCTRL vs T25) -> PMOS StrongARM -> inverters -> NAND SR
*       latch -> LO
*
* What it does: tells the sequencer whether the loop's lock point lies inside
* the 25-75 % window (design review R1). A static, cascoded, resistor-loaded
* preamp (gain ~5) sits between VCTRL and each StrongARM: the clocked nodes
* never touch VCTRL, so the kick-back into the filter is 0.04 fC a cycle, and
* it holds no memory of the last decision (an RC-isolated StrongARM had
* 19 mV of hysteresis: doc/failures/vwin-kickback-memory.md). The HI side
* (0.75 V inputs) uses an NMOS pair, the LO side (0.25 V inputs) a PMOS pair,
* each with ~0.3 V of headroom at its threshold; each preamp's output
* common mode (0.85 V, 0.27 V) suits its StrongARM's input pair. The
* StrongARM outputs drive equal inverters, not the latch, so its load does
* not depend on the held state (doc/failures/vwin-latch-load-hysteresis.md).
* Budget (architecture.md, row vwin): thresholds within +-1 % of VREG;
* outputs at 1.2 V (VDD) logic levels, held between decisions; kick-back into
* VCTRL small (charge per REF cycle and its step on the last C reported).
* First-cut status: tt simulated (benches/vwin.sp): thresholds 25.00 % and
* 75.00 %, hysteresis < 0.6 mV (the bench ramp's step), kick 0.037 fC a
* cycle, 32 uA from VDD, 5 uA from VREG; ss/ff and
* mismatch not run (preamp pairs 1 and 4 um2: offset sigma of a few mV
* expected, not checked).
* Load on VCTRL: two preamp gates, 20-27 fF over 25-75 % of VREG (37 fF at
* 15 %); REF input ~2 fF.
*
* Ports: VDD VSS REF VREG VCTRL LO HI
.subckt vwin VDD VSS REF VREG VCTRL LO HI

* ---- tap ladder: 4 x 50k rppd (5 uA from VREG); equal devices, so the
* taps are 25 % and 75 % by ratio; 0.5 um wide, 96 um long each
XRL1 VREG T75 VSS rppd w=0.5u l=96u
XRL2 T75 TM VSS rppd w=0.5u l=96u  $ equal to XRL1: ratio sets the taps
XRL3 TM T25 VSS rppd w=0.5u l=96u  $ equal to XRL1
XRL4 T25 VSS VSS rppd w=0.5u l=96u  $ equal to XRL1

* tap caps 100 fF (8.1 um squares): hold the taps against what the preamps'
* gates couple back
XCT75 T75 VSS cap_cmim w=8.1u l=8.1u
XCT25 T25 VSS cap_cmim w=8.1u l=8.1u  $ as XCT75

* ---- HI preamp: NMOS pair, tail and loads rppd; ~5 uA a side at 0.75 V in
* pair 2/0.5 um: near weak inversion; 1 um2 for offset; small gate load on
* VCTRL
XMP1 HPC1 VCTRL HPS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMP2 HPC2 T75 HPS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ reference side of the pair, same 2/0.5 um
* cascodes 2 um, gate at VDD: the StrongARM's kicks on HPO1/2 stop at their
* sources (~0.75 V, low impedance) instead of reaching VCTRL through the
* pair's Cgd
XMP3 HPO1 VDD HPC1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP4 HPO2 VDD HPC2 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ cascode 2u, as XMP3
* tail 30k: source sits ~0.3 V above VSS -> ~10 uA
XRHT HPS VSS VSS rppd w=0.5u l=57u
* loads 60k to VDD: gain 4.9, output common mode ~0.85 V
XRHL1 VDD HPO1 VSS rppd w=0.5u l=115u
XRHL2 VDD HPO2 VSS rppd w=0.5u l=115u  $ load 60k, as XRHL1

* ---- LO preamp: PMOS pair, tail and loads rppd; ~5 uA a side at 0.25 V in
* pair 8/0.5 um p: deeper in weak inversion for gm at the p's lower mobility
XMQ1 LPC1 VCTRL LPS VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMQ2 LPC2 T25 LPS VDD sg13_lv_pmos w=8u l=0.5u ng=2  $ reference side of the pair, same 8/0.5 um
* cascodes 4 um p, gate at VSS (sources ~0.5 V): as on the HI side
XMQ3 LPO1 VSS LPC1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMQ4 LPO2 VSS LPC2 VDD sg13_lv_pmos w=4u l=0.13u ng=1  $ cascode 4u p, as XMQ3
* tail 45k from VDD: source sits ~0.75 V -> ~10 uA
XRLT VDD LPS VSS rppd w=0.5u l=86u
* loads 60k to VSS: gain 4.8, output common mode ~0.27 V, 0.25 V below the
* cascodes' sources, so the StrongARM's kicks never turn a cascode round (at
* 90k, 0.45 V, they did, and the kick reached VCTRL: 0.23 fC, 0.36 mV)
XRLL1 LPO1 VSS VSS rppd w=0.5u l=115u
XRLL2 LPO2 VSS VSS rppd w=0.5u l=115u  $ load 60k, as XRLL1

* ---- clock buffer: REF sees one small inverter
* 0.5/1 um input, 1/2 um second stage (drives both comparators' clocks)
XMC1N CKB REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC1P CKB REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n: mid-rail threshold
XMC2N CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ second stage n 1u
XMC2P CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n

* ==== HI: NMOS StrongARM, HPO2 (+) against HPO1 (-): VCTRL > T75 makes
* HPO1 < HPO2; evaluates while CK high
* tail 1 um: decides within ~1 ns at 3 mV in (preamp out 16 mV), inside the
* 3.3 ns evaluation half-cycle
XMHT HS CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* input pair 1/0.13 um: small, so it kicks the preamp's outputs little; its
* offset is divided by the preamp's gain
XMH1 HDP HPO2 HS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH2 HDN HPO1 HS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ input pair, as XMH1
* cross-coupled pair, 1 um each: regeneration
XMH3 HOP HON HDP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH4 HON HOP HDN VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ cross-coupled n 1u, as XMH3
XMH5 HOP HON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ cross-coupled p 1u
XMH6 HON HOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ cross-coupled p 1u
* precharge to VDD while CK low, 0.5 um: outputs and the pair's drains
XMH7 HOP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH8 HON CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge 0.5u, as XMH7
XMH9 HDP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge 0.5u, as XMH7
XMH10 HDN CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge 0.5u, as XMH7
* output inverters 0.5/1 um, the same on both sides: the StrongARM sees a
* fixed load whatever the latch holds (driving the latch directly, its
* state-dependent Miller load gave 11 mV of hysteresis:
* doc/failures/vwin-latch-load-hysteresis.md)
XMHI1N HOPB HOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHI1P HOPB HOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMHI2N HONB HON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as XMHI1N: symmetric load
XMHI2P HONB HON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
* NOR SR latch: HOPB rises when HPO2 > HPO1 (VCTRL > T75) -> HQB = 0,
* HQ = 1; holds while both are low. n 0.5 um, p 1 um stacked
XMHL1 HQB HOPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHL2 HQB HQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR n 0.5u
XMHL3 HQB HOPB HLX1 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR stacked p 1u
XMHL4 HLX1 HQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR stacked p 1u
XMHL5 HQ HONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR n 0.5u
XMHL6 HQ HQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR n 0.5u
XMHL7 HQ HONB HLX2 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR stacked p 1u
XMHL8 HLX2 HQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ NOR stacked p 1u
* output: HI = not HQB = HQ; 1/2 um drives the logic's 20 fF wire
XMHON HI HQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHOP HI HQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
* dummy load on HQ, the same inverter, keeps the latch symmetric
XMHDN HQD HQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMHDP HQD HQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n, as XMHOP

* ==== LO: PMOS StrongARM, LPO2 (+) against LPO1 (-): VCTRL < T25 makes
* LPO1 > LPO2; evaluates while CK high
* tail 2 um p (gate CKB low while CK high): the n tail's drive at the p's
* mobility
XMLT LS CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* input pair 1/0.13 um p: minimum-ish, for little kick on the preamp's
* outputs; its offset is divided by the preamp's gain
XML1 LDP LPO2 LS VDD sg13_lv_pmos w=1u l=0.13u ng=1
XML2 LDN LPO1 LS VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ input pair, as XML1
* cross-coupled pair: p 2 um, n 0.5 um
XML3 LOP LON LDP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XML4 LON LOP LDN VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ cross-coupled p 2u, as XML3
XML5 LOP LON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ cross-coupled n 0.5u
XML6 LON LOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ cross-coupled n 0.5u
* discharge to VSS while CK low (CKB high), 0.5 um n
XML7 LOP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XML8 LON CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ discharge 0.5u, as XML7
XML9 LDP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ discharge 0.5u, as XML7
XML10 LDN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ discharge 0.5u, as XML7
* output inverters 0.5/1 um, as on the HI side
XMLI1N LOPB LOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLI1P LOPB LOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMLI2N LONB LON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ same as XMLI1N: symmetric load
XMLI2P LONB LON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
* NAND SR latch: LOPB falls when LPO2 < LPO1 (VCTRL < T25) -> LQ = 1;
* holds while both are high. 0.5/0.5 um
XMLL1 LQ LOPB LLX1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLL2 LLX1 LQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NAND stacked n 0.5u
XMLL3 LQ LOPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ NAND p 0.5u
XMLL4 LQ LQB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ NAND p 0.5u
XMLL5 LQB LONB LLX2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NAND stacked n 0.5u
XMLL6 LLX2 LQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NAND stacked n 0.5u
XMLL7 LQB LONB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ NAND p 0.5u
XMLL8 LQB LQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ NAND p 0.5u
* output: LO = not LQB = LQ; 1/2 um drives the logic's 20 fF wire
XMLON LO LQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLOP LO LQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
* dummy load on LQ keeps the latch symmetric
XMLDN LQD LQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLDP LQD LQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n, as XMLOP
.ends vwin
