* outbuf: cml-to-cmos output buffer from the tank to the clock spine
.subckt outbuf VDD VSS IB2 TP TN OUT

* bias
XMPB IB2 IB2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2     ; diode for IB2: 5 uA/um keeps the IB2 pin near 0.6 V, the sink saturated
XMPT vt  IB2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1     ; 1:2 mirror: 10 uA tail sets the corrector's gain (loop gain ~2)

* tank coupling and self-biased input inverters; TN drives an equal dummy
XCCP TP gp cap_cmim w=8u l=8u        ; ~100 fF: ~6x the input gate, 0.88 of the tank swing reaches it
XCCN TN gn cap_cmim w=8u l=8u        ; same on the other tank side
XIPN ip gp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3      ; 3 um: full swing on ip at ss from +-0.3 V at the gate (2 um stalls the chain at ss 1.14 V)
XIPP ip gp VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3      ; PMOS 2x (half the current per um): trip point near VDD/2; 1 um N / 2 um P fingers in every stage
XINN in gn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3      ; dummy input inverter, TN side
XINP in gn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3      ; same
XRFP gp mp VSS rppd w=0.5u l=80u     ; self-bias in two ~42 kohm halves: input at the trip point; corner ~40 MHz with the MIM
XRFQ mp ip VSS rppd w=0.5u l=80u     ; second half: the corrector's current into mp offsets the gate by I x 42 kohm
XCMP mp VSS cap_cmim w=6u l=6u       ; 54 fF: mp ripple ~1/40 of ip's swing; 2 ns, above the corrector's crossover
XRFN gn mn VSS rppd w=0.5u l=80u     ; same on the dummy side (equal tank load)
XRFO mn in VSS rppd w=0.5u l=80u     ; same
XCMN mn VSS cap_cmim w=6u l=6u       ; same
XD2N d2 in VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; dummy stage 2: same Miller load on in as on ip
XD2P d2 in VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; same

* chain to the spine, four inversions
XS2N s2 ip VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; stage 2: fan-out 1.3 from the input inverter, so ip keeps its swing
XS2P s2 ip VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4      ; same
XS3N s3 s2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12    ; stage 3: 3x stage 2
XS3P s3 s2 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14    ; P/N 2.3: the driver's slow edge is the rise
XS4N OUT s3 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=26   ; spine driver: ~30 ohm, the far end's 10-90 % at ~90 ps; larger costs current past 3 mA
XS4P OUT s3 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32   ; PMOS 2.5x: equal 10-90 % rise and fall at FAR

* duty corrector: mean of OUT against VDD/2, error current into mp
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
XMA3 da da VSS VSS sg13_lv_nmos w=1u l=2u ng=1         ; mirror diode: long and narrow, so da sits near mp (~0.6 V): no Vds error
XMA4 mp da VSS VSS sg13_lv_nmos w=1u l=2u ng=1         ; mirror output: sinks from mp when the mean of OUT is high
.ends outbuf
