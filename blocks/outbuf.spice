* outbuf: CML-to-CMOS output buffer from the LC tank, supplied from VDD
* (1.2 V), driving the clock spine (OUT -> spine -> FAR).
*
* Budget (architecture row outbuf, design review R9): at the spine's far end
* duty 45-55 %, 10-90 % edges <= 90 ps; <= 3 mA from VDD; <= 30 fF on each
* tank side; bias from IB2 (the bias block sinks 20 uA out of the IB2 pin).
*
* Topology. The tank (common mode ~0.5 V, 0.2-0.5 V peak a side) is
* ac-coupled (MIM) into a self-biased inverter: its input sits at its own
* trip point through a feedback rppd, so the tank's common mode does not
* matter. TP drives a tapered chain (fan-out ~2.5) to the spine driver; TN
* drives an equal dummy, so both tank sides see the same load. Four
* inversions from TP to OUT. A duty-cycle corrector, the one user of IB2,
* compares the mean of OUT (the spine passes dc, so this is FAR's mean) with
* VDD/2 and offsets the input gate from its trip point by a current into the
* midpoint of the feedback rppd; it takes out the chain's rise/fall skew.
* The spine sets the edge: at 3.41-3.54 GHz its far end never settles, and
* its 10-90 % time (of its own swing) is 80-81 ps even behind an ideal 0 ohm
* driver, 86-88 ps behind 20 ohm, 89-93 ps behind 40 ohm. The driver here is
* where the 90 ps edge and the 3 mA budgets meet (~2.9 mA); a 30 % larger one
* takes 3.2 mA and gains < 1 ps (doc/failures/outbuf-edge-budget.md).
*
* Works (tt, benches/outbuf.sp) from 0.3 to 0.5 V peak a side at 3.41 and
* 3.54 GHz; at 0.25 V it misses edges at 3.54 GHz and at 0.2 V it stops
* (doc/failures/outbuf-low-swing.md).
*
* Status: first cut, simulated at tt only (the corrector is meant to hold
* the duty at ss and ff too; not yet run there); edges at the budget's
* limit at 3.41 GHz.
*
* Ports: VDD VSS IB2 TP TN OUT (architecture order).
.subckt outbuf VDD VSS IB2 TP TN OUT

* ---- bias: IB2 (20 uA sunk by bias) -> PMOS diode; a 1:1 PMOS mirror is the
* tail of the duty-cycle amplifier
XMPB IB2 IB2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2     ; diode for IB2: 5 uA/um keeps the IB2 pin near 0.6 V, the sink saturated
XMPT vt  IB2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1     ; 1:2 mirror: 10 uA tail sets the corrector's gain (loop gain ~2); range +-10 uA x 42 kohm

* ---- tank coupling into the self-biased input inverters (TP drives the chain,
* TN an equal dummy so both tank sides see the same load)
XCCP TP gp cap_cmim w=7u l=7u        ; 74 fF: ~7x the input gate, 0.87 of the tank swing reaches it
XCCN TN gn cap_cmim w=7u l=7u        ; same on the other tank side
XIPN ip gp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; input inverter: +-0.3 V at the gate switches it; 1 um N / 2 um P fingers in every stage keep the trip points equal
XIPP ip gp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; PMOS 2x (half the current per um): trip point near VDD/2
XINN in gn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; dummy input inverter, TN side
XINP in gn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; same
XRFP gp mp VSS rppd w=0.5u l=80u     ; self-bias in two ~42 kohm halves: input at the trip point; corner ~50 MHz with the MIM
XRFQ mp ip VSS rppd w=0.5u l=80u     ; second half: the corrector's current into mp offsets the gate by I x 42 kohm
XCMP mp VSS cap_cmim w=6u l=6u       ; 54 fF: mp ripple ~1/40 of ip's swing; 2 ns, well above the corrector's crossover
XRFN gn mn VSS rppd w=0.5u l=80u     ; same on the dummy side (equal tank load)
XRFO mn in VSS rppd w=0.5u l=80u     ; same
XCMN mn VSS cap_cmim w=6u l=6u       ; same
XD2N d2 in VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; dummy stage 2: same load on in as on ip, so both tank sides see the same Miller load
XD2P d2 in VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; same

* ---- chain to the spine (TP side), fan-out ~2.5 a stage, four inversions
XS2N s2 ip VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; stage 2: 2x the input inverter
XS2P s2 ip VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; same
XS3N s3 s2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12    ; stage 3: 3x stage 2
XS3P s3 s2 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14    ; P/N 2.3: the driver's slow edge is the rise
XS4N OUT s3 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=26   ; spine driver: ~0.8 VDD swing at FAR at 3.5 GHz; 2.2x stage 3
XS4P OUT s3 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32   ; PMOS 2.5x: equal 10-90 % rise and fall at FAR

* ---- duty-cycle corrector: the mean of OUT (= the mean at FAR: the spine
* passes dc) against VDD/2, both halved to suit a PMOS pair; the error
* current, into the midpoint mp of the self-bias resistor, offsets the input
* gate from its trip point (~+-50 mV moves the duty ~+-5 % at 0.3 V tank
* swing). Loop gain ~2 at 0.35 V tank swing (~3.5 at 0.2 V: the duty's
* slope grows as the swing falls), dominant pole at the 80 ns sense filter,
* crossover 4-7 MHz, next poles at gp (~5 ns) and mp (2 ns). Settles within
* ~130 ns of the tank's start.
XRS1 OUT sa VSS rppd w=0.5u l=192u   ; 100 kohm: OUT/2 through a 50 kohm source
XRS2 sa VSS VSS rppd w=0.5u l=192u   ; 100 kohm
XCS  sa VSS cap_cmim w=33u l=33u     ; 1.6 pF: 80 ns with 50 kohm, the corrector's dominant pole; 3.5 GHz ripple < 1 mV
XRR1 VDD r1 VSS rppd w=0.5u l=96u    ; VDD/4 reference: 3 x 50 kohm over 50 kohm (6 uA)
XRR2 r1 r2 VSS rppd w=0.5u l=96u     ; same
XRR3 r2 sb VSS rppd w=0.5u l=96u     ; same
XRR4 sb VSS VSS rppd w=0.5u l=96u    ; same
XCR  sb VSS cap_cmim w=12u l=12u     ; 0.2 pF: keeps VDD noise off the reference
XMA1 da sb vt VDD sg13_lv_pmos w=20u l=0.5u ng=4       ; pair on the reference: 5 uA each, weak inversion; output gm ~0.1 mS
XMA2 mp sa vt VDD sg13_lv_pmos w=20u l=0.5u ng=4       ; pair on the mean of OUT; its drain is the corrector's output, at mp
XMA3 da da VSS VSS sg13_lv_nmos w=1u l=2u ng=1         ; mirror diode: long and narrow, so da sits near mp (~0.6 V) and the mirror has no Vds error
XMA4 mp da VSS VSS sg13_lv_nmos w=1u l=2u ng=1         ; mirror output: sinks from mp when the mean of OUT is high
.ends outbuf
