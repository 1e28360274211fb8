* deslo - the whole analog loop

.subckt deslo VDD VSS REF EN_BIAS EN_LDO SEARCH GATE C0 C1 C2 B0 B1 B2 B3
+ DIV S0 S1 S2 LO HI CLKOUT VCTRL

* supplies
Xbias  VDD VSS EN_BIAS vref ib1 ib2 bias
Xldo   VDD VSS EN_LDO vref vreg ldo

* oscillator, coil, /2, output buffer and spine
Xtank  VDD vreg VSS VCTRL B0 B1 B2 B3 ib1 ib2 vref SEARCH ck ckb CLKOUT tank

* divider path
Xdiv   vreg VSS REF ck ckb GATE C0 C1 C2 divr s0r s1r s2r divpath

* detector, filter, window comparator
Xpfd   vreg VSS REF divr SEARCH up pfd
Xlpf   up VCTRL VSS lpf
Xvwin  VDD VSS REF vreg VCTRL LO HI vwin

* divider edge and count to the logic, 1.0 V to 1.2 V
Xls_div VDD vreg VSS divr DIV lshift
Xls_s0  VDD vreg VSS s0r S0 lshift
Xls_s1  VDD vreg VSS s1r S1 lshift
Xls_s2  VDD vreg VSS s2r S2 lshift

* wire loads: 20 fF to the logic or across the macro, 10 fF the /2's clocks, 5 fF local
* (UP has none: the drawn detector's extraction carries its wire, the driver at the edge facing the filter)
XCW_ref   REF     VSS cparasitic c=20f
XCW_enb   EN_BIAS VSS cparasitic c=20f
XCW_enl   EN_LDO  VSS cparasitic c=20f
XCW_srch  SEARCH  VSS cparasitic c=20f
XCW_gate  GATE    VSS cparasitic c=20f
XCW_c0    C0      VSS cparasitic c=20f
XCW_c1    C1      VSS cparasitic c=20f
XCW_c2    C2      VSS cparasitic c=20f
XCW_b0    B0      VSS cparasitic c=20f
XCW_b1    B1      VSS cparasitic c=20f
XCW_b2    B2      VSS cparasitic c=20f
XCW_b3    B3      VSS cparasitic c=20f
XCW_div   DIV     VSS cparasitic c=20f
XCW_s0    S0      VSS cparasitic c=20f
XCW_s1    S1      VSS cparasitic c=20f
XCW_s2    S2      VSS cparasitic c=20f
XCW_lo    LO      VSS cparasitic c=20f
XCW_hi    HI      VSS cparasitic c=20f
XCW_vref  vref    VSS cparasitic c=20f
XCW_ib1   ib1     VSS cparasitic c=20f
XCW_ib2   ib2     VSS cparasitic c=20f
XCW_ck    ck      VSS cparasitic c=10f
XCW_ckb   ckb     VSS cparasitic c=10f
XCW_divr  divr    VSS cparasitic c=5f
XCW_s0r   s0r     VSS cparasitic c=5f
XCW_s1r   s1r     VSS cparasitic c=5f
XCW_s2r   s2r     VSS cparasitic c=5f
XCW_vc    VCTRL   VSS cparasitic c=5f

.ends deslo
