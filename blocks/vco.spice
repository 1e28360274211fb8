* vco: lc oscillator core fed by a tail current, 4-bit mim band bank, mos varactors
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH

* bias: a reference current from VREF that does not follow VREG, and vbp
XF x VREF pd VSS sg13_lv_nmos w=4u l=4u ng=1            ; follower from VREF (gate only): x = VREF - vgs, 0.34 V at tt; its drain senses the current
XRF x VSS VSS rppd w=0.5u l=43u                         ; 22 kohm: 15 uA from x; degenerates XF, so pd's ripple hardly reaches the current
XD1 pd pd VREG VREG sg13_lv_pmos w=80u l=2u ng=10       ; weak inversion: low vsg leaves XF saturated at VREG 0.97 V
XP2 nd pd VREG VREG sg13_lv_pmos w=80u l=2u ng=10       ; copy of XD1; its vds near XD1's
XN3 nd nd VSS VSS sg13_lv_nmos w=60u l=3u ng=10         ; nmos diode of the copy; l = 3 um for the copies' output resistance
XN4 pt nd VSS VSS sg13_lv_nmos w=60u l=3u ng=10         ; 1:1 with XN3, sinks the reference current from the tail's mirror
XB7 r pt VREG VREG sg13_lv_pmos w=10.9u l=0.6u ng=4     ; tail mirror input, 1/110 of XMT, its drain at r
XR pt vbp r r sg13_lv_pmos w=2.7u l=0.13u ng=1          ; replica of XMP1 at XB7's current: r sits where s does, so XB7 and XMT share vsg and vds at any VREG
XN5 pv nd VSS VSS sg13_lv_nmos w=60u l=3u ng=10         ; 1:1 with XN3: the reference current through XRV
XRV VREG pv VSS rppd w=0.5u l=90u                       ; 46 kohm: vbp = VREG - 0.7 V: s follows VREG, leaving the pmos pair headroom for the swing's top
XRVF pv vbp VSS rppd w=0.5u l=9.6u                      ; 4.9 kohm with XCV: filters vbp
* core: nmos pair cross-coupled, pmos pair ac-coupled, both fed by the tail
XMT s ptf VREG VREG sg13_lv_pmos w=1200u l=0.6u ng=240  ; tail, 110x XB7: 2.0 mA at tt; l = 0.6 um as XB7, which the replica holds at the same vds; its gate at the filtered ptf
* the tail's gate filtered (SEARCH low, in lock): the noise of XB7 and of the reference behind it,
* copied 110 times, is cut above 2.2 kHz; bypassed by XSG while SEARCH is high (start-up, band search)
XRG pt ptf VREG rhigh w=0.5u l=340u     ; 1.0 Mohm (0.75-1.25 over rhigh's corners), body on VREG: with 73 pF at ptf a corner of 2.2 kHz, 3.2 kHz at R's and the MIM's low ends (under the 4 kHz the jitter band needs); XMT's gate leakage (0.6-4 nA, ss-ff, the same at -40 and 125 C) sets ptf 0.6-2.7 mV above pt in lock (2 Mohm gave 1.3-5.3 mV and an 11 MHz rise after lock at ff)
XCG1 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, top plate on ptf, bottom on VREG: ptf follows VREG at 5 MHz (about 1 % of its ripple on XMT's vsg), and R C^2 sets the resistor's own noise in the jitter band (held at the 2 Mohm / 46 pF value)
XCG2 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1 (nine make 68 pF; XMT's gate adds 5 pF)
XCG3 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG4 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG5 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG6 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG7 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG8 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XCG9 ptf VREG cap_cmim w=70u l=70u      ; 7.6 pF, as XCG1
XSG pt SEARCH ptf VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; bypass while SEARCH is high: about 1 kohm at 0.6-0.8 V vgs (SEARCH 1.2 V, pt 0.41-0.58 V); off, its vds is the leakage offset; about 1 fC onto 73 pF when SEARCH falls
* the tail gate's start: XCG1-XCG9 carry ptf up with VREG as the regulator starts, and XN4's
* reference current alone would pull it down to its bias in 2-4 us. While SEARCH is high a
* comparator (XB8 against XN6) sees XMT's own gate drive at ptf, and while that is short of its
* bias it pulls pt, and ptf through XSG, down; it lets go near the bias, where XB7's diode takes over
XB8 e ptf VREG VREG sg13_lv_pmos w=5.45u l=0.6u ng=2     ; half of XB7, its gate at ptf: XMT's gate drive, copied
XN6 e nd VSS VSS sg13_lv_nmos w=24u l=3u ng=4            ; 0.4 of XN3: sinks 0.8 of XB8's share, so e falls while ptf is more than about 10 mV short of its bias
XIP eb e VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1        ; inverter on VREG: eb high while XMT is starved; minimum size: its load is XH1's gate alone
XIN eb e VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; inverter, pull-down; minimum size, holds eb at VSS in lock
XH1 pt eb h VSS sg13_lv_nmos w=4u l=0.13u ng=2           ; pull-down: 0.28-0.54 mA (ss-ff, ptf at 0.8 V) against XB7's 36-85 uA, so ptf falls about 3 mV/ns through XSG; on pt, whose off-state leak the diode takes (on ptf a leak of nA would move the filtered gate by mV)
XH2 h SEARCH VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; in series: the pull-down only while SEARCH is high, never in lock
XCS s VSS cap_cmim w=30u l=30u                         ; 1.4 pF: holds s at the tank's 2f
XMN1 TP TN VSS VSS sg13_lv_nmos w=150u l=0.13u ng=75   ; 150 um: 1 mA a side near a 0.5 V common mode, loop gain >= 2 at start-up at ss
XMN2 TN TP VSS VSS sg13_lv_nmos w=150u l=0.13u ng=75   ; matched to XMN1
XMP1 TP gp1 s s sg13_lv_pmos w=150u l=0.13u ng=75      ; 150 um: 1 mA at 0.55 V vsg with its gate held at vbp
XMP2 TN gp2 s s sg13_lv_pmos w=150u l=0.13u ng=75      ; matched to XMP1
XKP1 TN gp1 cap_cmim w=26u l=26u                       ; 1 pF: about 6x the pmos gate, 0.8 of the swing reaches it
XKP2 TP gp2 cap_cmim w=26u l=26u                       ; same, other side
XRP1 gp1 vbp VSS rppd w=0.5u l=10u                     ; 5.1 kohm: pmos gate bias settles in 5 ns, 2 % of the tank's loss
XRP2 gp2 vbp VSS rppd w=0.5u l=10u                     ; same
XCV vbp VSS cap_cmim w=14.2u l=14.2u                   ; 0.3 pF: quiet vbp, settles in 3 ns

XCF TP TN cap_cmim w=16.7u l=16.7u                     ; fixed tank capacitance: band 0 at 3.66 GHz (tt, 50 %) with 2 nH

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

* varactors: source and drain on VCTRL, gates ac-coupled to the tank; taps th at VREF and tl at x
XRTH VREF th VSS rppd w=0.5u l=98u    ; 50 kohm: keeps the gates' 2f current off VREF; no dc current
XCTH th VSS cap_cmim w=14.2u l=14.2u  ; 0.3 pF: quiet tap
XRTL x tl VSS rppd w=0.5u l=39u       ; 20 kohm: keeps the gates' 2f current off x
XCTL tl VSS cap_cmim w=14.2u l=14.2u  ; 0.3 pF: quiet tap
XCHP TP ghp cap_cmim w=21.7u l=21.7u  ; 0.71 pF = 4x the varactor's cox: 0.87 of the swing reaches the gate
XCHN TN ghn cap_cmim w=21.7u l=21.7u     ; same, TN side
XRHP ghp th VSS rppd w=0.5u l=9.6u  ; 4.9 kohm from th: gate bias settles in 3 ns
XRHN ghn th VSS rppd w=0.5u l=9.6u  ; same, TN side
XVHP VCTRL ghp VCTRL VSS sg13_lv_nmos w=10.6u l=1u ng=5 rfmode=1  ; section h, 10.6 um2, centred near 50 % with its gate at VREF: l = 1 um for the lowest threshold
XVHN VCTRL ghn VCTRL VSS sg13_lv_nmos w=10.6u l=1u ng=5 rfmode=1  ; same, TN side
XCLP TP glp cap_cmim w=9.4u l=9.4u    ; 134 fF = 2x the varactor's cox
XCLN TN gln cap_cmim w=9.4u l=9.4u       ; same, TN side
XRLP glp tl VSS rppd w=0.5u l=11.5u   ; 5.9 kohm from tl: the same 3 ns as section h
XRLN gln tl VSS rppd w=0.5u l=11.5u   ; same, TN side
XVLP VCTRL glp VCTRL VSS sg13_lv_nmos w=4u l=1u ng=2 rfmode=1    ; section l, 4 um2, fills the low half of VCTRL
XVLN VCTRL gln VCTRL VSS sg13_lv_nmos w=4u l=1u ng=2 rfmode=1    ; same, TN side
.ends vco
