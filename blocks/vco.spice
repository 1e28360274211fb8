* vco: complementary cross-coupled LC oscillator core, 4-bit binary cap_cmim
* band bank and MOS varactors in two staggered-bias sections. The coil is a
* separate model (blocks/coil.spice) between TP and TN.
*
* Budget (architecture, row vco; design review R2, R5):
*   16 bands, step 0.75-1.0 %; each band >= step + 1.2 % over VCTRL 15-85 %
*   of VREG; Kvco 85-120 MHz/V at every lock point, max/mean <= 1.25;
*   pushing <= 0.25 Kvco; <= 3.5 mA from VREG; L(1 MHz) <= -112 dBc/Hz.
*   Code B = 8 B3 + 4 B2 + 2 B1 + B0: a 1 bit switches its cap in (higher
*   code = lower frequency); VCTRL higher = higher frequency.
*
* Design (tt, L = 2 nH differential, tank about 2.1 pF per side at 3.47 GHz):
*   Core: no tail; at VREG = 1.0 V the pair's Vgs at the 0.49 V common mode
*   is near threshold, so the widths set the current (1.8 mA oscillating)
*   and the swing is voltage-limited (1.72 V pp differential).
*   Bank: per side an LSB of about 35.8 fF = 1.97 % of the top band's C, so
*   the step is 0.97 % at the top and 0.77 % at the bottom (a binary bank's
*   step falls as 1/C: 0.75-1.0 % leaves a 1.33 ratio for 15 LSBs).
*   Varactor: sg13_lv_nmos rfmode=1 with source and drain on VCTRL, bulk on
*   VSS, gate ac-coupled to the tank by MIM and biased through rppd. Its C
*   falls as VCTRL rises (Vgs = Vgate - VCTRL). Section H has its gate at
*   VREG (edge near VCTRL = 0.63 V), section L at 0.25 VREG; each is smeared
*   by the gate's swing. Sized on each section's slope profile measured
*   alone in the loaded tank, the sum gives Kvco max/mean 1.09-1.12 within a
*   band. Taps scale with VREG, as VCTRL does in the loop. Gate-bias time
*   constants are 3 ns (see the resistors).
*   Measured, tt (benches/osc.sp): 3.242-3.759 GHz; step 0.77-0.97 %; least
*   overlap 1.065 %; Kvco at the lock bands 88.7-119.6 MHz/V; 1.82 mA.
*   Misses: span >= step + 1.2 % in bands 8-14 (doc/failures/
*   vco-band-span-vs-kvco.md).
*   Seen at VCTRL with the tank running (band 8): about 500, 330 and 130 fF
*   at 15, 50 and 85 % of VREG; dc current a few nA.
*
* First-cut status: sized and simulated at tt only (benches/osc.sp,
* benches/osc_point.sp on the loaded tank). ss/ff, cap_cmim spread,
* pushing and phase noise have not been run.
*
* Ports: VREG VSS VCTRL B0 B1 B2 B3 TP TN (architecture order).
.subckt vco VREG VSS VCTRL B0 B1 B2 B3 TP TN

* ---- core: complementary cross-coupled pairs (differential -R = -2/(gmn+gmp))
XMN1 TP TN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20    ; 40 um: gm about 5 mS at the 0.49 V common mode, 1.6x start-up margin with the PMOS against the 440 ohm tank
XMN2 TN TP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20    ; matched to XMN1
XMP1 TP TN VREG VREG sg13_lv_pmos w=64u l=0.13u ng=32  ; 64 um: same current as the NMOS at 0.51 V Vsg (PMOS carries 0.7x per um)
XMP2 TN TP VREG VREG sg13_lv_pmos w=64u l=0.13u ng=32  ; matched to XMP1

* ---- fixed tank capacitance across the coil
XCF TP TN cap_cmim w=20.7u l=20.7u    ; 0.65 pF differential (1.3 pF per side): puts band 0 at 3.7 GHz with 2 nH

* ---- band bank: per bit, TP-C-switch-C-TN; the switch's mid node is a virtual ground.
* Off: PMOS pull-ups hold both plates' inner nodes at VREG, so the tank swing
* there (about 0.35 V) never turns the switch on or forward-biases a junction.
* On: the switch (gate at 1.2 V logic) and NMOS pull-downs hold them at VSS.
* Each bit doubles the cap length and the switch width: about 35 fF per LSB side.
XC0P TP xp0 cap_cmim w=6u l=4.54u     ; bit 0: 41 fF plate per side, 35.8 fF effective: step 0.98 % at band 0 (measured 37.1 fF at 4.7u)
XC0N TN xn0 cap_cmim w=6u l=4.54u     ; bit 0, TN side
XS0 xp0 B0 xn0 VSS sg13_lv_nmos w=10u l=0.13u ng=4     ; 10 um: about 40 ohm on, Q of the 42 fF branch about 30 at 3.5 GHz
XD0P xp0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down: DC path to VSS when on
XD0N xn0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down, TN side
XU0P xp0 B0 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up (long L): little tank loss when off
XU0N xn0 B0 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up, TN side
XC1P TP xp1 cap_cmim w=6u l=8.89u     ; bit 1: 2x bit 0 effective (trimmed 5 % for the switch's fixed parasitics)
XC1N TN xn1 cap_cmim w=6u l=8.89u     ; bit 1, TN side
XS1 xp1 B1 xn1 VSS sg13_lv_nmos w=20u l=0.13u ng=8     ; 2x bit 0: same branch Q
XD1P xp1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD1N xn1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU1P xp1 B1 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU1N xn1 B1 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XC2P TP xp2 cap_cmim w=6u l=17.61u    ; bit 2: 4x bit 0 effective (trimmed 6 %)
XC2N TN xn2 cap_cmim w=6u l=17.61u    ; bit 2, TN side
XS2 xp2 B2 xn2 VSS sg13_lv_nmos w=40u l=0.13u ng=16    ; 4x bit 0
XD2P xp2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD2N xn2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU2P xp2 B2 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU2N xn2 B2 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XC3P TP xp3 cap_cmim w=6u l=35.03u    ; bit 3: 8x bit 0 effective (trimmed 7 %)
XC3N TN xn3 cap_cmim w=6u l=35.03u    ; bit 3, TN side
XS3 xp3 B3 xn3 VSS sg13_lv_nmos w=80u l=0.13u ng=32    ; 8x bit 0
XD3P xp3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XD3N xn3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down
XU3P xp3 B3 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up
XU3N xn3 B3 VREG VREG sg13_lv_pmos w=0.5u l=0.5u       ; weak pull-up

* ---- varactor bias: section H at VREG, section L at 0.25 VREG (20 uA divider)
XRTA VREG tl VSS rppd w=0.5u l=73.7u  ; 37.5 kohm upper leg of the 0.25 VREG tap
XRTB tl VSS VSS rppd w=0.5u l=24.5u   ; 12.5 kohm lower leg: 20 uA in all
XCTL tl VSS cap_cmim w=26u l=26u      ; 1 pF: filters the divider's noise at the tap (pole 15 kHz)

* ---- section H: gate at VREG, C edge near VCTRL = 0.63 V, wide smear (coupling 4x Cox)
XCHP TP ghp cap_cmim w=19u l=19u      ; 542 fF = 4x the varactor's Cox: 0.87 of the tank swing reaches the gate
XCHN TN ghn cap_cmim w=19u l=19u      ; same, TN side
XRHP ghp VREG VSS rppd w=0.5u l=9.6u  ; 4.9 kohm: gate bias time constant 3 ns (with 630 fF), so the VCTRL-to-f doublet sits near 50 MHz, 5x above the filter's p2; costs 3 % of the tank's Q
XRHN ghn VREG VSS rppd w=0.5u l=9.6u  ; same, TN side
XVHP VCTRL ghp VCTRL VSS sg13_lv_nmos w=8.2u l=1u ng=4 rfmode=1   ; 8.2 um2 (Cox 135 fF): L = 1 um for the lowest threshold; with L, sets the slope for Kvco 85-115 MHz/V at 3.41-3.54 GHz
XVHN VCTRL ghn VCTRL VSS sg13_lv_nmos w=8.2u l=1u ng=4 rfmode=1   ; same, TN side

* ---- section L: gate at 0.25 VREG, C edge below VCTRL = 0.1 V, fills the low half (coupling 2x Cox)
XCLP TP glp cap_cmim w=17u l=17u      ; 434 fF = 2x the varactor's Cox
XCLN TN gln cap_cmim w=17u l=17u         ; same, TN side
XRLP glp tl VSS rppd w=0.5u l=11.5u   ; 5.9 kohm: the same 3 ns as section H (with 500 fF); 2 % of the tank's Q
XRLN gln tl VSS rppd w=0.5u l=11.5u    ; same, TN side
XVLP VCTRL glp VCTRL VSS sg13_lv_nmos w=13.1u l=1u ng=5 rfmode=1  ; 13.1 um2 (Cox 216 fF): sized with H from the sections' measured slope profiles in the loaded tank
XVLN VCTRL gln VCTRL VSS sg13_lv_nmos w=13.1u l=1u ng=5 rfmode=1   ; same, TN side
.ends vco
