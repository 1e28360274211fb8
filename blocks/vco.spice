* vco: lc oscillator core fed by a tail current, 4-bit mim band bank, mos varactors
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN

* bias: constant-gm reference in weak inversion, about 15 uA
XB1 pb pb VREG VREG sg13_lv_pmos w=20u l=1u ng=10      ; reference diode: 0.5 V vsg leaves XB2 and XB4 saturated at VREG 0.97 V
XB2 nb pb VREG VREG sg13_lv_pmos w=20u l=1u ng=10      ; 1:1 with XB1
XB3 nb nb VSS VSS sg13_lv_nmos w=20u l=1u ng=10        ; unit nmos, weak inversion at 15 uA
XB4 pb nb rb VSS sg13_lv_nmos w=160u l=1u ng=80        ; 8x XB3: n vt ln 8 across XRB
XRB rb VSS VSS rppd w=1u l=22u                         ; 5.6 kohm: sets 15 uA; the current moves 25-30 %/V with VREG
XBS nb VSS VREG VREG sg13_lv_pmos w=0.15u l=30u        ; start-up leak, about 0.1 uA into nb: little supply dependence
XB6 pt nb VSS VSS sg13_lv_nmos w=20u l=1u ng=10        ; copy of the reference for the tail
XB7 pt pt VREG VREG sg13_lv_pmos w=2.5u l=0.3u ng=2    ; tail mirror diode, same l as XMT

* core: nmos pair cross-coupled, pmos pair ac-coupled, both fed by the tail
XMT s pt VREG VREG sg13_lv_pmos w=390u l=0.3u ng=156   ; tail, 156x XB7: 2.3 mA, 1.5 V differential swing for the varactors' smear; l = 0.3 um saturates at 0.2 V
XCS s VSS cap_cmim w=30u l=30u                         ; 1.4 pF: holds s at the tank's 2f
XMN1 TP TN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60   ; 120 um: 1.1 mA a side near a 0.45 V common mode, loop gain >= 2 at start-up at ss
XMN2 TN TP VSS VSS sg13_lv_nmos w=120u l=0.13u ng=60   ; matched to XMN1
XMP1 TP gp1 s s sg13_lv_pmos w=120u l=0.13u ng=60      ; 120 um: 1.1 mA at 0.55 V vsg, saturated with its gate held at vbp
XMP2 TN gp2 s s sg13_lv_pmos w=120u l=0.13u ng=60      ; matched to XMP1
XKP1 TN gp1 cap_cmim w=26u l=26u                       ; 1 pF: about 6x the pmos gate, 0.8 of the swing reaches it
XKP2 TP gp2 cap_cmim w=26u l=26u                       ; same, other side
XRP1 gp1 vbp VSS rppd w=0.5u l=10u                     ; 5.1 kohm: pmos gate bias settles in 5 ns, 2 % of the tank's loss
XRP2 gp2 vbp VSS rppd w=0.5u l=10u                     ; same
XB5 vbp pb VREG VREG sg13_lv_pmos w=20u l=1u ng=10     ; reference copy into XRV
XRV vbp VSS VSS rppd w=1u l=40u                        ; 10 kohm: vbp about 0.2 V, so the pmos pair saturates
XCV vbp VSS cap_cmim w=14.2u l=14.2u                   ; 0.3 pF: quiet vbp, settles in 3 ns

XCF TP TN cap_cmim w=18.15u l=18.15u                   ; fixed tank capacitance: band 0 at 3.63 GHz (tt, 50 %) with 2 nH; the plan covers 3.41-3.54 GHz with ff devices and wcs mim

* band bank: per bit TP-C-switch-C-TN; off, weak pull-ups hold the plates at VREG
XC0P TP xp0 cap_cmim w=6u l=3.84u     ; bit 0: about 31 fF effective per side, a 0.78 % step at band 0
XC0N TN xn0 cap_cmim w=6u l=3.84u     ; bit 0, TN side
XS0 xp0 B0 xn0 VSS sg13_lv_nmos w=8.8u l=0.13u ng=4    ; 8.8 um: about 45 ohm on, branch Q about 30 at 3.5 GHz
XD0P xp0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down: holds the plate at VSS when on
XD0N xn0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down, TN side
XU0P xp0 B0 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up (long l): little tank loss when off
XU0N xn0 B0 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up, TN side
XC1P TP xp1 cap_cmim w=6u l=7.75u     ; bit 1: 2x bit 0 effective, trimmed on the measured steps
XC1N TN xn1 cap_cmim w=6u l=7.75u     ; bit 1, TN side
XS1 xp1 B1 xn1 VSS sg13_lv_nmos w=17.6u l=0.13u ng=8   ; 2x bit 0: same branch Q
XD1P xp1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD1N xn1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU1P xp1 B1 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU1N xn1 B1 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XC2P TP xp2 cap_cmim w=6u l=15.56u    ; bit 2: 4x bit 0 effective
XC2N TN xn2 cap_cmim w=6u l=15.56u    ; bit 2, TN side
XS2 xp2 B2 xn2 VSS sg13_lv_nmos w=35.2u l=0.13u ng=16  ; 4x bit 0
XD2P xp2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD2N xn2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU2P xp2 B2 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU2N xn2 B2 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XC3P TP xp3 cap_cmim w=6u l=30.85u    ; bit 3: 8x bit 0 effective
XC3N TN xn3 cap_cmim w=6u l=30.85u    ; bit 3, TN side
XS3 xp3 B3 xn3 VSS sg13_lv_nmos w=70.4u l=0.13u ng=32  ; 8x bit 0
XD3P xp3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD3N xn3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU3P xp3 B3 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU3N xn3 B3 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up

* varactors: source and drain on VCTRL, gates ac-coupled to the tank; taps at VREG and 0.33 VREG
XRTA VREG tl VSS rppd w=0.5u l=65.7u  ; 33.5 kohm upper leg of the 0.33 VREG tap
XRTB tl VSS VSS rppd w=0.5u l=32.5u   ; 16.5 kohm lower leg: 20 uA in all
XCTL tl VSS cap_cmim w=14.2u l=14.2u  ; 0.3 pF: quiet tap, settles in 3 ns
XCHP TP ghp cap_cmim w=19u l=19u      ; 542 fF = 4x the varactor's cox: 0.87 of the swing reaches the gate
XCHN TN ghn cap_cmim w=19u l=19u      ; same, TN side
XRHP ghp VREG VSS rppd w=0.5u l=9.6u  ; 4.9 kohm from VREG: gate bias settles in 3 ns
XRHN ghn VREG VSS rppd w=0.5u l=9.6u  ; same, TN side
XVHP VCTRL ghp VCTRL VSS sg13_lv_nmos w=8.2u l=1u ng=4 rfmode=1   ; section h, 8.2 um2: l = 1 um for the lowest threshold
XVHN VCTRL ghn VCTRL VSS sg13_lv_nmos w=8.2u l=1u ng=4 rfmode=1   ; same, TN side
XCLP TP glp cap_cmim w=17u l=17u      ; 434 fF = 2x the varactor's cox
XCLN TN gln cap_cmim w=17u l=17u      ; same, TN side
XRLP glp tl VSS rppd w=0.5u l=11.5u   ; 5.9 kohm from tl: the same 3 ns as section h
XRLN gln tl VSS rppd w=0.5u l=11.5u   ; same, TN side
XVLP VCTRL glp VCTRL VSS sg13_lv_nmos w=13.1u l=1u ng=5 rfmode=1  ; section l, 13.1 um2, fills the low half of VCTRL
XVLN VCTRL gln VCTRL VSS sg13_lv_nmos w=13.1u l=1u ng=5 rfmode=1  ; same, TN side
.ends vco
