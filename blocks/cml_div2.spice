* cml_div2: cml divide-by-2 from the tank with cmos-level outputs
.subckt cml_div2 VREG VSS IB1 INP INN CK CKB

* bias
XMPB IB1 IB1 VREG VREG sg13_lv_pmos w=4u l=0.5u ng=2    ; diode for IB1: 5 uA/um puts the IB1 pin near 0.4 V, the bias sink stays saturated
XMPM vbn IB1 VREG VREG sg13_lv_pmos w=8u l=0.5u ng=4    ; x2 mirror: 40 uA into the NMOS diode
XMNB vbn vbn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; 40 uA at 50 uA/um: clock devices (3 um) idle at ~110 uA each (their Vds is low)
XCB vbn VSS cap_cmim w=10u l=10u                         ; 150 fF: holds VBN against the clock feedthrough of the bias resistors

* tank coupling
XCCP INP gp cap_cmim w=9u l=9u       ; 122 fF: ~10x the two gates, 0.9 of the tank swing reaches them, ~10 fF seen by the tank
XCCN INN gn cap_cmim w=9u l=9u       ; same on the other tank side
XRBP vbn gp VSS rppd w=0.5u l=40u    ; ~21 kohm: with 130 fF, 60 MHz corner, far below 3 GHz
XRBN vbn gn VSS rppd w=0.5u l=40u    ; same

* master latch, transparent while INP is high
XMCT xmt gp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; track clock: ~110 uA idle, ~0.4 mA peak; 3 um keeps the tank load near 10 fF
XMCH xmh gn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; hold clock: same as track, so the two phases are balanced
XMD1 mb sb xmt VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; track pair: 4 um steers the latch current fully with the ~0.45 V swing
XMD2 m  s  xmt VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; track pair, other side
XMH1 mb m  xmh VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; hold pair: gm*RL ~ 2 regenerates in the hold phase
XMH2 m  mb xmh VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; hold pair, other side
XRM1 VREG m  VSS rppd w=1u l=7.5u                     ; ~2 kohm load: ~0.45 V swing at ~0.25 mA; RC ~ 50 ps with 25 fF
XRM2 VREG mb VSS rppd w=1u l=7.6u                     ; 1.3 % above XRM1: a designed offset, so the divider leaves its balanced state at once

* slave latch, transparent while INN is high
XSCT xst gn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; track clock on the opposite phase
XSCH xsh gp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; hold clock
XSD1 sb m  xst VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; track pair
XSD2 s  mb xst VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; track pair, other side
XSH1 sb s  xsh VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; hold pair
XSH2 s  sb xsh VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; hold pair, other side
XRS1 VREG s  VSS rppd w=1u l=7.5u                     ; ~2 kohm load, as the master
XRS2 VREG sb VSS rppd w=1u l=7.5u                     ; same

* cml to cmos: ck follows s through three inversions
XCOP sb ai cap_cmim w=9u l=9u    ; 122 fF: 6x the first gate, 85 % of the latch swing reaches it
XCON s  bi cap_cmim w=9u l=9u    ; same, CKB side
XIAN ao ai VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4     ; first inverter: 4 um for gain at its trip point at ss -40 C (2 um left ck at 0.67-1.03 V there)
XIAP ao ai VREG VREG sg13_lv_pmos w=8u l=0.13u ng=4   ; PMOS 2x (half the current per um) for a mid-rail trip point
XIBN bo bi VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4     ; same, CKB side
XIBP bo bi VREG VREG sg13_lv_pmos w=8u l=0.13u ng=4   ; same
XRFA ai ao VSS rppd w=0.5u l=60u     ; ~31 kohm self-bias: input at the inverter's own trip point
XRFB bi bo VSS rppd w=0.5u l=60u     ; same
XXAN bo ao VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1   ; weak cross-coupled pair (1/5 of the inverter): holds ao/bo in antiphase
XXAP bo ao VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same
XXBN ao bo VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1   ; same, other direction
XXBP ao bo VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1 ; same
XJAN a2 ao VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2     ; second inverter: restores full swing, fan-out 1.5 to the driver
XJAP a2 ao VREG VREG sg13_lv_pmos w=4u l=0.13u ng=2   ; same
XJBN b2 bo VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2     ; same, CKB side
XJBP b2 bo VREG VREG sg13_lv_pmos w=4u l=0.13u ng=2   ; same
XDAN CK a2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2     ; driver: 20 fF load plus own drains, ~25 ps edges
XDAP CK a2 VREG VREG sg13_lv_pmos w=6u l=0.13u ng=2   ; PMOS 2x for equal rise and fall
XDBN CKB b2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; driver of CKB
XDBP CKB b2 VREG VREG sg13_lv_pmos w=6u l=0.13u ng=2  ; same
.ends cml_div2
