* retime - MMD output resampled on CKB (Q) and on CK half a period later (QD)

.subckt retime VREG VSS D CK CKB Q QD
* clock buffers, four inverters each
XBA1 cb1  CKB  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1   $ small first stage: ~2.5 fF on CKB
XBA2 cb1  CKB  VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ 2x n
XBA3 cb2  cb1  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ taper ~1.5x per stage
XBA4 cb2  cb1  VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1   $ 2x n
XBA5 cb3  cb2  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ taper
XBA6 cb3  cb2  VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2     $ 2x n
XBA7 ckbd cb3  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ drives flop A's clock (~9 fF)
XBA8 ckbd cb3  VREG VREG sg13_lv_pmos w=3u l=0.13u ng=3     $ 2x n
XBB1 cc1  CK   VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1   $ same chain on CK: equal delay, equal load
XBB2 cc1  CK   VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ 2x n
XBB3 cc2  cc1  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ taper
XBB4 cc2  cc1  VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1   $ 2x n
XBB5 cc3  cc2  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ taper
XBB6 cc3  cc2  VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2     $ 2x n
XBB7 ckd  cc3  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ drives flop B's clock (~6 fF): same size as XBA7 for equal delay
XBB8 ckd  cc3  VREG VREG sg13_lv_pmos w=3u l=0.13u ng=3     $ 2x n
* flop A on ckbd: D -> Q
XA1  xa   ckbd a1   VREG sg13_lv_pmos w=1u l=0.13u ng=1     $ stage 1 clock p next to xa (no charge sharing while ckbd is high)
XA2  a1   D    VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1     $ stage 1 data p
XA3  xa   D    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ stage 1 data n: single device
XA4  ya   ckbd VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1   $ precharge: half a period to do it
XA5  ya   xa   a2   VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ evaluate stack: 1u each
XA6  a2   ckbd VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ clocked foot
XA7  qab  ya   VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1     $ stage 3 p: drives one small inverter
XA8  qab  ya   a3   VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ stage 3 n stack
XA9  a3   ckbd VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ clocked foot
XA10 qi   qab  VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1   $ qi = Q, early copy: flop B's input and the output chain
XA11 qi   qab  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ balanced
XA12 qib  qi   VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2     $ taper to the DIV driver
XA13 qib  qi   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ balanced
XA14 Q    qib  VREG VREG sg13_lv_pmos w=5u l=0.13u ng=5     $ DIV: pfd, lshift and ~20 fF of wire, ~25 ps edges
XA15 Q    qib  VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=3   $ balanced
* flop B on ckd: qi -> QD
XB1  xb   ckd  b1   VREG sg13_lv_pmos w=0.6u l=0.13u ng=1   $ clock p next to xb; half a period of setup: small
XB2  b1   qi   VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1   $ stage 1 data p
XB3  xb   qi   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ stage 1 data n
XB4  yb   ckd  VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1   $ precharge
XB5  yb   xb   b2   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1   $ evaluate stack
XB6  b2   ckd  VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1   $ clocked foot
XB7  qdb  yb   VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1     $ stage 3 p
XB8  qdb  yb   b3   VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1   $ stage 3 n stack
XB9  b3   ckd  VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1   $ clocked foot
XB10 QD   qdb  VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1   $ clocks rank 2's clock inverter (~4 fF) + 5 fF wire
XB11 QD   qdb  VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1   $ balanced
.ends retime
