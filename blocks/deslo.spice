* deslo: the whole analog loop (parent; .included by decks, never a listed cell)
*
* Every block of the architecture's block diagram, as the kit's transistors,
* with a wire load (kit cparasitic) on every net between blocks. The wire
* loads stand for routing until a block is drawn; the extracted view then
* replaces them. Wire loads of the tank's own nets (TP, TN, CK, CKB, VCTRL,
* OUT) are in the tank parent, so that the oscillator bench of design review
* R5 sees the same loads as this loop.
*
* Needs (included by the deck): blocks/tank.spice, blocks/mmd.spice, and the
* listed cells. The control logic (deslo_ctrl, SystemVerilog) sits outside:
* it drives EN_BIAS, EN_LDO, SEARCH, GATE, C[2:0] and B[3:0] at 1.2 V and reads
* DIV, S[2:0], LO and HI at 1.2 V.
*
* Ports:
*   VDD VSS        1.2 V supply and ground
*   REF            150 MHz reference, 0..VDD
*   EN_BIAS EN_LDO start-up enables from the sequencer
*   SEARCH GATE    band search: detector at REF/2, CK window to the MMD
*   C0 C1 C2       modulus from the MASH 1-1-1 (MMD divides by 8 + C)
*   B0 B1 B2 B3    band code
*   DIV S0 S1 S2   divider edge and the MMD's count, level-shifted to 1.2 V
*   LO HI          control voltage below 25 % / above 75 % of VREG
*   CLKOUT         clock at the far end of the spine
*   VCTRL          control voltage, the loop filter's output (an analog test
*                  point; nothing drives it in use)

.subckt deslo VDD VSS REF EN_BIAS EN_LDO SEARCH GATE C0 C1 C2 B0 B1 B2 B3
+ DIV S0 S1 S2 LO HI CLKOUT VCTRL

* Supplies: reference and bias, then the regulator that feeds the loop.
Xbias  VDD VSS EN_BIAS vref ib1 ib2 bias
Xldo   VDD VSS EN_LDO vref vreg ldo

* Oscillator, its coil, CML /2, output buffer and clock spine (tank parent).
Xtank  VDD vreg VSS VCTRL B0 B1 B2 B3 ib1 ib2 ck ckb CLKOUT tank

* Divider path: clock gate, MMD (3 x /2/3), retime flop and modulus register.
Xdiv   vreg VSS REF ck ckb GATE C0 C1 C2 divr s0r s1r s2r divpath

* Linear Up-only detector, passive filter, window comparator.
Xpfd   vreg VSS REF divr SEARCH up pfd
Xlpf   up VCTRL VSS lpf
Xvwin  VDD VSS REF vreg VCTRL LO HI vwin

* Divider edge and count to the logic, 1.0 V to 1.2 V.
Xls_div VDD vreg VSS divr DIV lshift
Xls_s0  VDD vreg VSS s0r S0 lshift
Xls_s1  VDD vreg VSS s1r S1 lshift
Xls_s2  VDD vreg VSS s2r S2 lshift

* Wire loads on the nets between blocks (kit parasitic capacitor).
* 20 fF: nets that run to or from the logic or across the macro;
* 10 fF: the divider clocks from the /2 to the divider path (the tank parent
*        carries the first 10 fF of CK and CKB);
*  5 fF: short local nets.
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
XCW_up    up      VSS cparasitic c=5f
XCW_vc    VCTRL   VSS cparasitic c=5f

.ends deslo
